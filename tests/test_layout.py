# -----------------------------------------------------------------------------
# test_layout.py  Tcl writer of the filter layout
# -----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from microsizer import netlist
from microsizer.layout import LayoutError, build, write_script
from microsizer.layout.arrays import ColumnArray
from microsizer.layout.units import Capacitor

CASE = Path(__file__).parent / "cases" / "ppf8_filter_sizing.json"
RES = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    sizing = netlist.read_sizing(CASE)
    path, script, _ = write_script(sizing, tmp_path_factory.mktemp("layout"))
    names = re.findall(r"^magic::gencell sky130::(\S+) (\S+)", path.read_text(), re.M)
    return sizing, script, names


def dummies(names, prefix):
    return [name for _, name in names if name.startswith(prefix)]


# -----------------------------------------------------------------------------
# Device counts
# -----------------------------------------------------------------------------

def test_device_counts_match_netlist(written):
    sizing, script, _ = written
    text = netlist.subcircuit(sizing)
    assert script.devices[(RES, "unit")] == text.count(RES)
    assert script.devices[(CAP, "unit")] == text.count(CAP)


def test_instance_names_are_unique(written):
    _, _, names = written
    assert len({name for _, name in names}) == len(names)


# -----------------------------------------------------------------------------
# Dummies, one case per stage
# -----------------------------------------------------------------------------

def array(sizing, index):
    stage = sizing["stages"][index]
    return ColumnArray(Capacitor(sizing["capacitor_unit"]), stage["name"],
                       netlist.capacitors(stage))


def fill(array):
    return sum(array.rows - count for _, count in array.columns)


def test_a1_dummy_ring_and_row_ends(written):
    sizing, _, names = written
    stage = sizing["stages"][0]
    cells = array(sizing, 0)
    ring = dummies(names, "a1_dummy_")
    caps = [name for model, name in names if model == CAP and name in ring]
    assert len(caps) == 2 * (cells.rows + cells.cols) + 4 + fill(cells)
    columns = 2 + 4 * stage["resistor"]["parallel"] * stage["resistor"]["series"]
    assert {"a1_dummy_0", f"a1_dummy_{columns - 1}"} <= set(ring)


def test_a2_dummy_ring_and_row_ends(written):
    sizing, _, names = written
    cells = array(sizing, 1)
    ring = dummies(names, "a2_dummy_")
    assert len(ring) == 2 * (cells.rows + cells.cols) + 4 + fill(cells) + 2


def test_b1_end_dummies_on_every_row(written):
    _, _, names = written
    assert sorted(dummies(names, "b_dummy_")) == sorted(
        f"b_dummy_{row}_{end}" for row in range(3) for end in "lr")


def test_b2_dummy_ring(written):
    sizing, _, names = written
    stage = sizing["stages"][3]
    phases, units = len(stage["outputs"]), stage["capacitor"]["units"]
    assert len(dummies(names, "b2_dummy_")) == 2 * (phases + 2) + 2 * units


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

@pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not installed")
def test_magic_run_writes_gds_and_mag(tmp_path):
    result = build(CASE, tmp_path)
    assert result["gds"].stat().st_size > 0
    mag = result["mag"].read_text()
    for port in netlist.read_sizing(CASE)["ports"]:
        assert re.search(rf"^rlabel metal\d .* {port}$", mag, re.M), port
