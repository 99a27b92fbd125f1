# -----------------------------------------------------------------------------
# test_mismatch.py  Threshold and resistor mismatch of the kit
# -----------------------------------------------------------------------------

import math
import shutil
import statistics

import pytest

from microsizer import ngspice
from microsizer.kit import mismatch
from microsizer.kit.passives import KitError


@pytest.fixture(scope="module")
def found():
    return mismatch.coefficients()


@pytest.fixture
def models(tmp_path):
    """Copies of the two model files that the reader takes, to be garbled."""
    source = ngspice.library() / "continuous"
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


def _replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Coefficients of the kit
# -----------------------------------------------------------------------------

def test_coefficients_of_the_kit(found):
    assert found["nfet"] == pytest.approx(3.356e-3)
    assert found["pfet"] == pytest.approx(5.856e-3)
    assert found["body"] == pytest.approx(2.06e-2)
    assert found["head"] == pytest.approx(6.3e-2)
    assert found["geometry"]["nfet"] == [(0.008, 8.0, 0.992), (0.035, 7.0, 0.965),
                                         (0.001, 56.0, 0.999)]
    assert found["geometry"]["pfet"] is None


def test_threshold_sigma_against_hand_values(found):
    # One 5 by 0.15 um nfet finger, the kit's expression written out term by term
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 0.75 + 0.999)
    assert mismatch.threshold_sigma(found, "nfet", 5.0, 0.15) == pytest.approx(
        3.356e-3 / math.sqrt(0.75) * factor, rel=1e-12)
    assert mismatch.threshold_sigma(found, "nfet", 5.0, 0.15) == pytest.approx(5.985e-3,
                                                                              rel=1e-3)
    assert mismatch.threshold_sigma(found, "pfet", 40.0, 0.15) == pytest.approx(
        5.856e-3 / math.sqrt(6.0), rel=1e-12)


def test_resistor_sigma_against_hand_values(found):
    body = 2.06e-2 / math.sqrt(1.41 * (9.0 + 0.247))
    head = 6.3e-2 / math.sqrt(1.41 + 0.1558)
    assert mismatch.resistor_sigma(found, 1.41, 9.0, 0.1) == pytest.approx(
        math.hypot(0.9 * body, 0.1 * head), rel=1e-12)
    assert mismatch.resistor_sigma(found, 1.41, 9.0, 0.0) == pytest.approx(body, rel=1e-12)


@pytest.mark.parametrize("share", [-1e-6, 1.0])
def test_head_share_outside_the_range_fails(found, share):
    with pytest.raises(KitError, match="head share"):
        mismatch.resistor_sigma(found, 1.41, 9.0, share)


@pytest.mark.parametrize("kind, width, length, message", [
    ("nfet", 0.0, 0.15, "must be positive"),
    ("pfet", 5.0, -0.15, "must be positive"),
    ("nmos", 5.0, 0.15, "device kind 'nmos' is unknown"),
])
def test_bad_device_fails(found, kind, width, length, message):
    with pytest.raises(KitError, match=message):
        mismatch.threshold_sigma(found, kind, width, length)


def test_unknown_kit_fails():
    with pytest.raises(ngspice.NgspiceError, match="kit nokit"):
        mismatch.coefficients("nokit")


# -----------------------------------------------------------------------------
# Garbled model files
# -----------------------------------------------------------------------------

def test_missing_model_file_fails(models):
    (models / "models_global.spice").unlink()
    with pytest.raises(KitError, match="models_global.spice not found"):
        mismatch.coefficients(folder=models)


def test_missing_coefficient_fails(models):
    _replace(models / "models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = ",
             "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_old = ")
    with pytest.raises(KitError, match="sw_mm_vth0_sky130_fd_pr__pfet_01v8 is given 0 times"):
        mismatch.coefficients(folder=models)


def test_garbled_coefficient_fails(models):
    _replace(models / "models_global.spice", "sw_mm_sky130_fd_pr__res_high_po = 2.060e-02",
             "sw_mm_sky130_fd_pr__res_high_po = two")
    with pytest.raises(KitError, match="sw_mm_sky130_fd_pr__res_high_po is given 0 times"):
        mismatch.coefficients(folder=models)


def test_nfet_geometry_in_another_form_fails(models):
    _replace(models / "models_fet.spice", "+ delvto = {swx_vth*(0.008*8/l+0.992)",
             "+ delvto = {swx_vth*(0.008*8/w+0.992)")
    with pytest.raises(KitError, match="threshold mismatch of sky130_fd_pr__nfet_01v8 is not"):
        mismatch.coefficients(folder=models)


def test_pfet_draw_moved_inside_the_factor_fails(models):
    text = (models / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__pfet_01v8 ")
    line = text.index("+ delvto = {", start)
    end = text.index("\n", line)
    garbled = "+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8)*(0.0230*8/l+0.9770)}"
    (models / "models_fet.spice").write_text(text[:line] + garbled + text[end:])
    with pytest.raises(KitError, match="threshold mismatch of sky130_fd_pr__pfet_01v8 is not"):
        mismatch.coefficients(folder=models)


# -----------------------------------------------------------------------------
# Against the kit's own draw
# -----------------------------------------------------------------------------

SAMPLES = 200
SEED = 11


def _instances(kind, width, length, fingers):
    lines = []
    for index in range(SAMPLES):
        lines.append(f"X{kind}{index} d g 0 0 sky130_fd_pr__{kind}_01v8 L={length} W={width} "
                     f"nf={fingers} mult=1 m=1")
    probes = [f"print @m.x{kind}{index}.msky130_fd_pr__{kind}_01v8[vth]" for index in
              range(SAMPLES)]
    return lines, probes


@pytest.mark.parametrize("kind, width, length, fingers", [("nfet", 5.0, 0.15, 1),
                                                          ("pfet", 40.0, 0.15, 8)])
def test_sigma_against_a_mismatch_run_of_the_kit(found, tmp_path, kind, width, length,
                                                 fingers):
    # 200 instances hold the sampling error of their sigma near 5 percent
    lines, probes = _instances(kind, width, length, fingers)
    deck = "\n".join(["* threshold mismatch", ngspice.header("tt", "typ", "typ", True, SEED),
                      ".temp 27", "vd d 0 0.9", "vg g 0 0.9", *lines, ".control", "op",
                      *probes, ".endc", ".end"])
    values = [value for name, value in ngspice.run(deck, tmp_path / kind).items()
              if name.startswith(f"@m.x{kind}")]
    assert len(values) == SAMPLES
    expected = mismatch.threshold_sigma(found, kind, width, length)
    assert statistics.stdev(values) == pytest.approx(expected, rel=0.15)
