# -----------------------------------------------------------------------------
# test_parasitics.py  Wiring capacitance of an extracted netlist
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from microsizer import spec
from microsizer.filter import parasitics

NETLIST = """* ppf8_filter, extracted
.subckt ppf8_filter vp vn out0 vss
X0 vp a1_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
C0 a1_0 vss 2.5e-15
C1 vss a1_0 1.5e-15
C2 a1_0 a1_1 3f
C3 vp vn 0.5e-15
C4 a1_0 net_12 1e-15
.ends ppf8_filter
"""


def _write(tmp_path, text):
    path = tmp_path / "ppf8_filter.spice"
    path.write_text(text)
    return path


def test_pairs_are_summed_in_either_order(tmp_path):
    pairs = parasitics.read(_write(tmp_path, NETLIST))
    assert pairs[("a1_0", "vss")] == pytest.approx(4e-15)
    assert pairs[("a1_0", "a1_1")] == pytest.approx(3e-15)


def test_totals(tmp_path):
    pairs = parasitics.read(_write(tmp_path, NETLIST))
    assert parasitics.totals(pairs)["a1_0"] == pytest.approx(8e-15)
    assert parasitics.totals(pairs)["vn"] == pytest.approx(0.5e-15)


def test_capacitors_outside_the_cell_are_not_counted(tmp_path):
    other = ".subckt other a b\nC9 a1_0 vss 100f\n.ends other\n"
    pairs = parasitics.read(_write(tmp_path, other + NETLIST + "C8 a1_0 vss 50f\n"))
    assert pairs[("a1_0", "vss")] == pytest.approx(4e-15)


def test_missing_empty_and_garbled(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="not found"):
        parasitics.read(tmp_path / "none.spice")
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit"):
        parasitics.read(_write(tmp_path, ""))
    with pytest.raises(parasitics.ParasiticsError, match="no wiring"):
        parasitics.read(_write(tmp_path, ".subckt ppf8_filter vp\n.ends\n"))
    with pytest.raises(parasitics.ParasiticsError, match="unreadable value"):
        parasitics.read(_write(tmp_path, NETLIST.replace("3f", "3q")))
    with pytest.raises(parasitics.ParasiticsError, match="unreadable capacitor"):
        parasitics.read(_write(tmp_path, NETLIST.replace("C3 vp vn 0.5e-15", "C3 vp")))


# -----------------------------------------------------------------------------
# Spread within each class
# -----------------------------------------------------------------------------

CASES = Path(__file__).resolve().parents[1] / "cases"
LIMIT = 2e-15


@pytest.fixture(scope="module")
def sizing():
    return json.loads((CASES / "symmetry_sizing.json").read_text())


def _class_netlist(tmp_path, sizing, added=None, skip=()):
    """Every class net with 10 fF to vss, plus added femtofarads on some nets."""
    nets = [net for members in parasitics.classes(sizing).values() for net in members]
    lines = [".subckt ppf8_filter vp vn out0 vss"]
    for index, net in enumerate(net for net in nets if net not in skip):
        lines.append(f"Cw{index} {net} vss 10f")
    for index, (net, femtofarads) in enumerate((added or {}).items()):
        lines.append(f"Cx{index} {net} vss {femtofarads}f")
    lines.append(".ends ppf8_filter")
    return _write(tmp_path, "\n".join(lines) + "\n")


def _check(path, sizing):
    found = parasitics.spreads(parasitics.read(path), sizing)
    return found, parasitics.spread_report(found, LIMIT)[1]


def test_classes_cover_stages_and_ports(sizing):
    found = parasitics.classes(sizing)
    assert list(found) == ["a1", "a2", "b1", "b2", "ports"]
    assert found["ports"] == ["vp", "vn"]
    assert found["b2"] == [f"out{index}" for index in range(8)]


def test_spread_just_within_and_just_past(tmp_path, sizing):
    found, passed = _check(_class_netlist(tmp_path, sizing, {"b1_3": 1.9}), sizing)
    assert passed
    assert found[2]["spread"] == pytest.approx(1.9e-15)
    found, passed = _check(_class_netlist(tmp_path, sizing, {"b1_3": 2.1}), sizing)
    assert not passed
    assert found[2]["spread"] == pytest.approx(2.1e-15)


def test_five_femtofarads_on_out0_fail(tmp_path, sizing):
    found, passed = _check(_class_netlist(tmp_path, sizing, {"out0": 5.0}), sizing)
    assert not passed
    lines, _ = parasitics.spread_report(found, LIMIT)
    assert "class b2    spread   5.00 fF (out0 over out1)  OVER 2 fF" in lines
    assert lines[-1] == "CAPACITANCE FAIL, 1 of 5 classes"


@pytest.mark.parametrize("first, second", [(0.2, 1.7), (1.7, 0.2)])
def test_least_and_greatest_in_both_orders(tmp_path, sizing, first, second):
    added = {"a2_0": 1.0, "a2_1": first, "a2_2": second, "a2_3": 1.0}
    entry = _check(_class_netlist(tmp_path, sizing, added), sizing)[0][1]
    assert entry["greatest"] == ("a2_1" if first > second else "a2_2")
    assert entry["least"] == ("a2_1" if first < second else "a2_2")
    assert entry["spread"] == pytest.approx(1.5e-15)


def test_ports_class_is_judged(tmp_path, sizing):
    assert not _check(_class_netlist(tmp_path, sizing, {"vn": 2.5}), sizing)[1]


def test_missing_class_net_fails(tmp_path, sizing):
    path = _class_netlist(tmp_path, sizing, skip=("b1_5",))
    with pytest.raises(parasitics.ParasiticsError, match="b1_5 has no extracted capacitance"):
        parasitics.spreads(parasitics.read(path), sizing)


def test_cut_or_negative_netlist_fails(tmp_path, sizing):
    text = _class_netlist(tmp_path, sizing).read_text()
    with pytest.raises(parasitics.ParasiticsError, match="no .ends"):
        parasitics.read(_write(tmp_path, text.replace(".ends ppf8_filter", "")))
    with pytest.raises(parasitics.ParasiticsError, match="negative or not finite"):
        parasitics.read(_write(tmp_path, text.replace("Cw0 a1_0 vss 10f", "Cw0 a1_0 vss -1f")))


def test_limit_is_the_class_spread_of_the_specification():
    block = spec.load(Path(__file__).resolve().parents[2] / "specs" / "ppf8.toml")
    assert block.budget["class_spread_ff"] * 1e-15 == pytest.approx(LIMIT)
