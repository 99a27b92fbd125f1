# -----------------------------------------------------------------------------
# test_layout.py  Tcl writer of the filter layout
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from microsizer import netlist
from microsizer import sizing as sizing_file
from microsizer.layout import LayoutError, build, write_script
from microsizer.layout.arrays import ColumnArray
from microsizer.layout.filter import band_nodes, sections
from microsizer.layout.units import Capacitor

CASE = Path(__file__).parent / "cases" / "ppf8_filter_sizing.json"
RES = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    sizing = sizing_file.read(CASE)
    path, script, _ = write_script(sizing, tmp_path_factory.mktemp("layout"))
    names = re.findall(r"^magic::gencell sky130::(\S+) (\S+)", path.read_text(), re.M)
    return sizing, script, names, path.read_text()


def dummies(names, prefix):
    return [name for _, name in names if name.startswith(prefix)]


# -----------------------------------------------------------------------------
# Device counts
# -----------------------------------------------------------------------------

def test_device_counts_match_netlist(written):
    sizing, script, *_ = written
    text = netlist.subcircuit(sizing)
    assert script.devices[(RES, "unit")] == text.count(RES)
    assert script.devices[(CAP, "unit")] == text.count(CAP)


def test_instance_names_are_unique(written):
    _, _, names, _ = written
    assert len({name for _, name in names}) == len(names)


# -----------------------------------------------------------------------------
# Dummies, one case per stage
# -----------------------------------------------------------------------------

def section_a(sizing):
    stages = [stage for stage in sizing["stages"] if len(stage["outputs"]) == 4]
    return ColumnArray(Capacitor(sizing["capacitor_unit"]), "a",
                       [(stage["name"], netlist.capacitors(stage)) for stage in stages])


def test_section_a_dummy_ring_and_fill(written):
    sizing, _, names, _ = written
    cells = section_a(sizing)
    fill = sum(cells.rows - count for *_, count in cells.columns)
    ring = [name for model, name in names if model == CAP and name.startswith("a_dummy_")]
    assert len(ring) == 2 * (cells.rows + cells.cols) + 4 + fill


def test_section_a_row_end_dummies(written):
    sizing, _, names, _ = written
    for stage in sizing["stages"][:2]:
        name = stage["name"]
        columns = 2 + 4 * stage["resistor"]["parallel"] * stage["resistor"]["series"]
        assert {f"{name}_dummy_0", f"{name}_dummy_{columns - 1}"} <= set(
            dummies(names, f"{name}_dummy_"))


def test_every_arm_has_the_same_columns(written):
    sizing, *_ = written
    columns = {}
    for stage, (label, *_), count in section_a(sizing).columns:
        columns.setdefault(stage, {}).setdefault(label, []).append(count)
    for stage, arms in columns.items():
        assert len({tuple(counts) for counts in arms.values()}) == 1, stage


def test_every_capacitor_column_holds_one_arm(written):
    *_, text = written
    owners = {}
    for x, name in re.findall(r"^box (\S+)um \S+ \S+ \S+\nmagic::gencell sky130::"
                              rf"{CAP} (a\d_\d+)_\d+ ", text, re.M):
        owners.setdefault(x, set()).add(name)
    assert owners and all(len(arms) == 1 for arms in owners.values())


def test_b1_end_dummies_on_every_row(written):
    _, _, names, _ = written
    assert sorted(dummies(names, "b_dummy_")) == sorted(
        f"b_dummy_{row}_{end}" for row in range(3) for end in "lr")


def test_b2_dummy_ring(written):
    sizing, _, names, _ = written
    stage = sizing["stages"][3]
    phases, units = len(stage["outputs"]), stage["capacitor"]["units"]
    assert len(dummies(names, "b2_dummy_")) == 2 * (phases + 2) + 2 * units


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------

def test_band_shields_every_node(written):
    sizing, *_ = written
    slots = band_nodes(*sections(sizing))
    assert slots[0] == slots[-1] == ("vss", "vss")
    for index in range(1, len(slots) - 1, 2):
        assert slots[index - 1] == slots[index + 1] == ("vss", "vss")
    for side, stages in ((0, sizing["stages"][:2]), (1, sizing["stages"][1:3])):
        nodes = [pair[side] for pair in slots if pair[side] != "vss"]
        wanted = {node for stage in stages for node in stage["outputs"]}
        assert wanted <= set(nodes) and len(nodes) == len(set(nodes))


def test_section_a_outputs_run_the_whole_band(written):
    sizing, *_ = written
    slots = band_nodes(*sections(sizing))
    for node in sizing["stages"][1]["outputs"]:
        assert (node, node) in slots


# -----------------------------------------------------------------------------
# Bad sizing files
# -----------------------------------------------------------------------------

def test_missing_sizing_names_file(tmp_path):
    missing = tmp_path / "absent.json"
    with pytest.raises(LayoutError, match="absent.json"):
        build(missing, tmp_path / "out")


def test_garbled_sizing_names_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "ppf8_filter", "stages": [')
    with pytest.raises(LayoutError, match="garbled.json"):
        build(garbled, tmp_path / "out")


def test_sizing_with_bad_stage_names_file(tmp_path):
    broken = tmp_path / "broken.json"
    text = CASE.read_text().replace('"interpolating"', '"ladder"')
    broken.write_text(text)
    with pytest.raises(LayoutError, match="broken.json"):
        build(broken, tmp_path / "out")


# -----------------------------------------------------------------------------
# The one run of Magic (about 10 s)
# -----------------------------------------------------------------------------

def test_magic_run_writes_gds_and_mag(tmp_path, monkeypatch):
    result = build(CASE, tmp_path)
    assert result["gds"].stat().st_size > 0
    mag = result["mag"].read_text()
    for port in sizing_file.read(CASE)["ports"]:
        assert re.search(rf"^rlabel metal\d .* {port}$", mag, re.M), port

    # a failed run keeps the last good views
    views = sorted(path.name for path in tmp_path.iterdir())
    gds = result["gds"].read_bytes()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="magicrc.*last layout is kept"):
        build(CASE, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == views
    assert result["gds"].read_bytes() == gds and result["mag"].read_text() == mag
