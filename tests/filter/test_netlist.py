# -----------------------------------------------------------------------------
# test_netlist.py  SPICE netlist of the sized filter
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from microsizer.filter import netlist
from microsizer.filter import sizing as sizing_file

CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.read(CASE)


def _devices(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_device_counts(sizing):
    text = netlist.subcircuit(sizing)
    # a1 4x2, a2 4x1, b1 8x(5+7+7), b2 8x2
    assert len(_devices(text, "XR")) == 8 + 4 + 152 + 16
    assert len(_devices(text, "XC")) == 4 * 11 + 4 * 3 + 8 * 1


def test_only_kit_devices(sizing):
    text = netlist.subcircuit(sizing)
    body = [line for line in text.splitlines()[1:-1] if not line.startswith("*")]
    assert all(line.startswith(("XR", "XC")) for line in body)
    assert {line.split()[4] for line in body if line.startswith("XR")} == {
        "sky130_fd_pr__res_high_po_1p41"}


def test_capacitor_bottom_plate_on_next_input(sizing):
    text = netlist.subcircuit(sizing)
    first = [fields for fields in _devices(text, "XCa1_1_")][0]
    assert first[1:3] == ["a1_1", "vn"]
    last = [fields for fields in _devices(text, "XCb2_7_")][0]
    assert last[1:3] == ["out7", "b1_1"]


def test_interpolating_strings(sizing):
    stage = [stage for stage in sizing["stages"] if stage["name"] == "b1"][0]
    found = {label: (start, end, series) for label, start, end, series, _ in netlist.strings(stage)}
    assert found["0"] == ("a2_0", "b1_0", 5)
    assert found["0m"] == ("a2_3", "b1_0", 7)
    assert found["0p"] == ("a2_0", "b1_0", 7)
    assert found["3p"] == ("a2_2", "b1_3", 7)


def test_ideal_netlist_uses_values(sizing):
    text = netlist.subcircuit(sizing, ideal=True)
    assert _devices(text, "Ra1_0_0_0")[0][3] == "2500"
    assert not _devices(text, "X")
