# -----------------------------------------------------------------------------
# test_bias.py  Operating point of the bias and pair
# -----------------------------------------------------------------------------

import pytest

from microsizer.buffer import bias
from microsizer.buffer.bias import BiasError

VDD = 1.8


@pytest.fixture(scope="module")
def operating(parts_kit, stored_sizing, passives):
    return bias.operating_point(parts_kit, stored_sizing, VDD, passives)


def test_supply_is_the_sum_of_its_branches(operating):
    assert operating["idd"] == pytest.approx(sum(operating["supply"].values()), rel=1e-12)
    assert operating["supply"]["pairs"] == pytest.approx(2 * operating["pair_current"])
    assert all(value > 0 for value in operating["supply"].values())


def test_pair_mirrors_the_replica_by_finger_ratio(operating, stored_sizing):
    ratio = stored_sizing["pair"]["pfet_fingers"] / stored_sizing["bias"]["replica_pfet_fingers"]
    assert operating["pair_current"] == pytest.approx(ratio * operating["replica_current"],
                                                      rel=0.02)


def test_pair_current_is_near_the_build(operating):
    assert operating["pair_current"] == pytest.approx(1.14e-3, rel=0.05)
    assert operating["vbp"] == pytest.approx(VDD - operating["vsg_pfet"])


# -----------------------------------------------------------------------------
# Reference resistor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(4000.0, 8000.0), (8000.0, 4000.0)])
def test_reference_current_falls_as_the_resistor_grows(parts_kit, case_sizing, passives,
                                                       first, second):
    found = {}
    for ohms in (first, second):
        values = dict(passives, reference_ohms=ohms)
        found[ohms] = bias.operating_point(parts_kit, case_sizing, VDD, values)
    low, high = sorted((first, second))
    assert found[high]["reference_current"] < found[low]["reference_current"]
    assert found[high]["pair_current"] < found[low]["pair_current"]


# -----------------------------------------------------------------------------
# No operating point
# -----------------------------------------------------------------------------

def test_low_supply_fails(parts_kit, case_sizing, passives):
    with pytest.raises(BiasError, match="reference at tt: no operating point"):
        bias.operating_point(parts_kit, case_sizing, 0.3, passives)


def test_nfet_current_outside_the_table_fails(parts_kit, case_sizing, passives):
    case_sizing["pair"].update(pfet_fingers=600, nfet_fingers=1)
    with pytest.raises(BiasError, match="tt at 1.8 V: .* lies outside"):
        bias.operating_point(parts_kit, case_sizing, VDD, passives)
