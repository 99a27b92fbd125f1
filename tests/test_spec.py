# -----------------------------------------------------------------------------
# test_spec.py  Block specification reader
# -----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from microsizer import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ppf8.toml"


def _copy(tmp_path, edit=None):
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    text = SPEC.read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "specs" / "ppf8.toml"
    path.write_text(text)
    return path


def test_project_spec_reads():
    block = spec.load(SPEC)
    assert block.kit == "sky130"
    assert block.topology == "interpolating"
    assert block.tones == [140e6, 240e6]
    assert [corner["name"] for corner in block.corners] == ["tt", "ss_hot", "ff_cold"]
    assert len(block.crossings) == 5
    assert block.crossings[-1]["name"] == "ss_hot_low_passives"
    assert block.budget["buffers_area_um2"] == 20000.0
    assert block.budget["current_ma"] == 4.3
    assert block.budget["current_max_ma"] == 6.5
    assert block.buffer["design_corner"] == "ss_hot"
    assert block.buffer["mismatch_samples"] == 40
    assert block.buffer["mismatch_corners"] == ["tt", "ss_hot_low_passives"]
    assert block.buffer["sigma_pct"] == 30.0


@pytest.mark.parametrize("edit, field", [
    (lambda text: text.replace('kit      = "sky130"', 'kit      = "nokit"'), "block.kit"),
    (lambda text: text.replace('topology = "interpolating"', 'topology = "ladder"'), "block.topology"),
    (lambda text: text.replace("capacitance = 50e-15", "capacitanse = 50e-15"), "load.capacitanse"),
    (lambda text: text.replace("vdd     = 1.8\n", "vdd     = 2.5\n", 1), "supply.vdd"),
    (lambda text: text.replace("first_stage_ohms = 1250.0\n", ""), "filter.first_stage_ohms"),
    (lambda text: text.replace("rc_span          = [0.71, 1.40]", "rc_span          = [1.2, 1.40]"),
     "filter.rc_span"),
    (lambda text: text.replace("frequencies = [140e6, 240e6]", "frequencies = [240e6, 140e6]"),
     "tones.frequencies"),
    (lambda text: text.replace("frequencies = [140e6, 240e6]", "frequencies = [140e6, 140e6]"),
     "tones.frequencies"),
    (lambda text: text.replace("frequencies = [140e6, 240e6]", "frequencies = [140e6]"),
     "tones.frequencies"),
    (lambda text: text.replace('source_ohms = 50.0', 'source_ohms = "fifty"'), "load.source_ohms"),
    (lambda text: text.replace("[budget]", "[budgets]"), "budgets"),
    (lambda text: text.replace("buffers_area_um2 = 20000.0\n", ""), "budget.buffers_area_um2"),
    (lambda text: text.replace("buffers_area_um2 = 20000.0", "buffers_area_um2 = -1.0"),
     "budget.buffers_area_um2"),
    (lambda text: text.replace("buffers_area_um2 = 20000.0", 'buffers_area_um2 = "20k"'),
     "budget.buffers_area_um2"),
    (lambda text: text.replace('design_corner  = "ss_hot"', 'design_corner  = "ss_cold"'),
     "buffer.design_corner"),
    (lambda text: text.replace("margin_db      = 0.5\n", ""), "buffer.margin_db"),
    (lambda text: text.replace("current_ma       = 4.3", "current_ma       = 6.6"),
     "budget.current_ma"),
    (lambda text: text.replace("[buffer]", "[buffers]"), "buffers"),
    (lambda text: text.replace("mismatch_samples = 40\n", ""), "buffer.mismatch_samples"),
    (lambda text: text.replace('mismatch_corners = ["tt", "ss_hot_low_passives"]\n', ""),
     "buffer.mismatch_corners"),
    (lambda text: text.replace("sigma_pct        = 30.0\n", ""), "buffer.sigma_pct"),
])
def test_bad_field_is_named(tmp_path, edit, field):
    path = _copy(tmp_path, edit)
    with pytest.raises(spec.SpecError, match=field.replace(".", r"\.")):
        spec.load(path)


def test_tones_just_apart_read(tmp_path):
    path = _copy(tmp_path, lambda text: text.replace("frequencies = [140e6, 240e6]",
                                                     "frequencies = [140e6, 140000001.0]"))
    assert spec.load(path).tones == [140e6, 140000001.0]


def test_limits_file_is_found_from_the_folder_above_the_specification(tmp_path):
    path = _copy(tmp_path)
    block = spec.load(path)
    assert block.root == tmp_path
    assert (block.root / block.limits).is_file()


def test_buffers_just_under_the_area_row(tmp_path):
    path = _copy(tmp_path, lambda text: text.replace("buffers_area_um2 = 20000.0",
                                                     "buffers_area_um2 = 59999.0"))
    assert spec.load(path).budget["buffers_area_um2"] == 59999.0
    path.write_text(path.read_text().replace("buffers_area_um2 = 59999.0",
                                             "buffers_area_um2 = 60000.0"))
    with pytest.raises(spec.SpecError, match=r"budget\.buffers_area_um2: 60,000 um2 leaves "
                                             r"nothing of the area row of 60,000 um2"):
        spec.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = _copy(tmp_path, lambda text: text + "\n[filter\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


def test_missing_limits_fails(tmp_path):
    path = _copy(tmp_path)
    (tmp_path / "signoff" / "ppf8.limits.toml").unlink()
    with pytest.raises(spec.SpecError, match="limits file not found"):
        spec.load(path)


# -----------------------------------------------------------------------------
# Mismatch runs of the buffers
# -----------------------------------------------------------------------------

def _samples(value):
    return lambda text: text.replace("mismatch_samples = 40", f"mismatch_samples = {value}")


def _mismatch_corners(value):
    return lambda text: text.replace('mismatch_corners = ["tt", "ss_hot_low_passives"]',
                                     f"mismatch_corners = {value}")


def _sigma(value):
    return lambda text: text.replace("sigma_pct        = 30.0", f"sigma_pct        = {value}")


@pytest.mark.parametrize("edit, message", [
    (_samples("40.0"), "buffer.mismatch_samples: expected a whole number, got 40.0"),
    (_samples('"40"'), "buffer.mismatch_samples: expected a whole number, got '40'"),
    (_samples("true"), "buffer.mismatch_samples: expected a whole number, got True"),
    (_samples("1"), "buffer.mismatch_samples: 1 is outside 2 to 1000"),
    (_samples("1001"), "buffer.mismatch_samples: 1001 is outside 2 to 1000"),
    (_mismatch_corners('"tt"'), "buffer.mismatch_corners: expected a list of names"),
    (_mismatch_corners("[]"), "buffer.mismatch_corners: expected a list of names"),
    (_mismatch_corners('["tt", 1]'), "buffer.mismatch_corners[1]: expected a word, got 1"),
    (_mismatch_corners('["tt", ""]'), "buffer.mismatch_corners[1]: expected a word"),
    (_mismatch_corners('["tt", "ss_cold"]'),
     "buffer.mismatch_corners[1]: 'ss_cold' is neither a corner of the limits file nor a "
     "crossing"),
    (_mismatch_corners('["tt", "tt"]'), "buffer.mismatch_corners[1]: 'tt' is named twice"),
    (_sigma('"30"'), "buffer.sigma_pct: expected a number, got '30'"),
    (_sigma("0.0"), "buffer.sigma_pct: the tolerance must be above zero"),
    (_sigma("-1.0"), "buffer.sigma_pct: -1.0 is outside 0.0 to 100.0"),
    (_sigma("100.1"), "buffer.sigma_pct: 100.1 is outside 0.0 to 100.0"),
])
def test_bad_mismatch_field_fails(tmp_path, edit, message):
    path = _copy(tmp_path, edit)
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.load(path)


@pytest.mark.parametrize("edit, key, value", [
    (_samples("2"), "mismatch_samples", 2),
    (_samples("1000"), "mismatch_samples", 1000),
    (_mismatch_corners('["ff_cold"]'), "mismatch_corners", ["ff_cold"]),
    (_sigma("0.01"), "sigma_pct", 0.01),
    (_sigma("100.0"), "sigma_pct", 100.0),
])
def test_mismatch_fields_just_within_read(tmp_path, edit, key, value):
    assert spec.load(_copy(tmp_path, edit)).buffer[key] == value
