# -----------------------------------------------------------------------------
# test_circuit.py  Device lists of the buffer, bias and pair
# -----------------------------------------------------------------------------

import re
import shutil

import pytest

from microsizer import xschem
from microsizer.buffer import circuit

KIT_DEVICES = {"nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"}


@pytest.fixture(scope="module")
def cells(stored_sizing):
    return {cell.name: cell for cell in circuit.cells(stored_sizing)}


def _ports(cell):
    return [name for name, _ in cell.ports]


def test_cells_come_children_first(stored_sizing):
    names = [cell.name for cell in circuit.cells(stored_sizing)]
    assert names == [circuit.BUFFER, circuit.BIAS, circuit.PAIR]


def test_port_orders(cells):
    assert _ports(cells[circuit.PAIR]) == ["vdd", "vss", "inp", "inn", "bufp", "bufn"]
    assert _ports(cells[circuit.BUFFER]) == ["vdd", "vss", "in", "out", "vbp", "vbn",
                                             "vtail", "vmid"]
    assert _ports(cells[circuit.BIAS]) == ["vdd", "vss", "vbp", "vbn", "vtail", "vmid"]


def test_pair_places_the_bias_and_two_buffers(cells):
    found = {item.name: item for item in cells[circuit.PAIR].instances}
    assert found["bias"].symbol == circuit.BIAS
    assert (found["bufp"].pins["in"], found["bufp"].pins["out"]) == ("inp", "bufp")
    assert (found["bufn"].pins["in"], found["bufn"].pins["out"]) == ("inn", "bufn")


@pytest.mark.parametrize("name", [circuit.BUFFER, circuit.BIAS])
def test_block_cells_hold_only_kit_devices(cells, name):
    for item in cells[name].instances:
        assert item.symbol in KIT_DEVICES, f"{name}: {item.name} is a {item.symbol}"


@pytest.mark.parametrize("name", [circuit.BUFFER, circuit.BIAS])
def test_table_sized_transistors_are_five_um_fingers(cells, name):
    fingered = 0
    for item in cells[name].instances:
        if not item.symbol.endswith("fet_01v8"):
            continue
        width, count = item.parameters["W"], item.parameters["nf"]
        if abs(width / circuit.FINGER_UM - round(width / circuit.FINGER_UM)) < 1e-9:
            assert count == round(width / circuit.FINGER_UM), f"{name}: {item.name}"
            fingered += 1
    assert fingered >= 2


def test_pair_fingers_follow_the_sizing(cells, stored_sizing):
    found = {item.name: item.parameters for item in cells[circuit.BUFFER].instances}
    assert found["Mp"]["nf"] == stored_sizing["pair"]["pfet_fingers"]
    assert found["Mn"]["nf"] == stored_sizing["pair"]["nfet_fingers"]
    assert found["Mp"]["L"] == found["Mn"]["L"] == stored_sizing["pair"]["length"]


def test_coupling_top_plates_face_the_summing_node(cells):
    found = {item.name: item for item in cells[circuit.BUFFER].instances}
    for name, gate in (("Ccp", "gp"), ("Ccn", "gn")):
        assert found[name].symbol == "cap_mim_m3_1"
        assert (found[name].pins["c0"], found[name].pins["c1"]) == ("sum", gate)


def test_feedback_strings_have_every_unit(cells, stored_sizing):
    units = [item for item in cells[circuit.BUFFER].instances
             if item.symbol == "res_high_po" and re.match(r"R(in|fb)_", item.name)]
    count = stored_sizing["feedback_series"] * stored_sizing["feedback_parallel"]
    assert len(units) == 2 * count
    assert {(item.parameters["W"], item.parameters["L"]) for item in units} == {(1.41, 9.65)}


# -----------------------------------------------------------------------------
# xschem round trip
# -----------------------------------------------------------------------------

def _subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert found, f".subckt {name} is missing"
    return found.group(1).split()


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
def test_xschem_netlists_the_three_cells(tmp_path, stored_sizing):
    for cell in circuit.cells(stored_sizing):
        xschem.write(cell, tmp_path)
    path = xschem.netlist(circuit.PAIR, tmp_path, tmp_path / "netlist" / "ppf8_buffers.spice")
    text = path.read_text()
    assert _subcircuit(text, circuit.PAIR) == _ports(circuit.pair_cell())
    assert _subcircuit(text, circuit.BUFFER) == [name for name, _ in circuit.BUFFER_PORTS]
    assert _subcircuit(text, circuit.BIAS) == [name for name, _ in circuit.BIAS_PORTS]
    for line in ("XCcp sum gp sky130_fd_pr__cap_mim_m3_1 ",
                 "XCcn sum gn sky130_fd_pr__cap_mim_m3_1 ",
                 "XMp out gp vdd vdd sky130_fd_pr__pfet_01v8 "):
        assert re.search(rf"^{line}", text, re.MULTILINE), line
    assert "sky130_fd_pr__res_high_po_1p41 L=9.65" in text
