# -----------------------------------------------------------------------------
# test_parasitics.py  Wiring capacitance of an extracted netlist
# -----------------------------------------------------------------------------

import pytest

from microsizer import parasitics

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


def test_totals_and_couplings(tmp_path):
    pairs = parasitics.read(_write(tmp_path, NETLIST))
    assert parasitics.totals(pairs)["a1_0"] == pytest.approx(8e-15)
    branches = parasitics.couplings(pairs, ["vp", "vn", "a1_0", "a1_1"])
    assert ("a1_0", "net_12", 1e-15) not in branches
    assert len(branches) == 3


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
