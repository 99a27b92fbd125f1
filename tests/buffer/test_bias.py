# -----------------------------------------------------------------------------
# test_bias.py  Operating point of the bias and pair
# -----------------------------------------------------------------------------

import pytest

from microsizer.buffer import bias, circuit, sizing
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
    assert operating["pair_current"] == pytest.approx(1.29e-3, rel=0.05)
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


# -----------------------------------------------------------------------------
# Reference loop and low supply
# -----------------------------------------------------------------------------

def test_reference_branches_balance(operating, passives):
    found = operating["reference"]
    assert found["mirrored"] == pytest.approx(found["current"], rel=0.05)
    assert found["source"] == pytest.approx(found["current"] * passives["reference_ohms"])
    assert found["mref2_vds"] == pytest.approx(VDD - found["vsg"] - found["source"])


def test_pair_current_holds_at_the_least_supply(parts_kit, stored_sizing, passives, operating):
    low = bias.operating_point(parts_kit, stored_sizing, 1.62, passives)
    assert 0.9 < low["pair_current"] / operating["pair_current"] < 1.0


# -----------------------------------------------------------------------------
# Headroom
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def headroom(parts_kit, stored_sizing, passives):
    low = bias.operating_point(parts_kit, stored_sizing, 1.62, passives)
    return low, {row["device"]: row for row in bias.headroom(parts_kit, stored_sizing, low)}


def test_headroom_lists_every_device_in_saturation(headroom, stored_sizing):
    _, rows = headroom
    cells = {"ppf8_bias": "bias", "ppf8_buffer": "buffer"}
    expected = {f"{cells[cell.name]}.{item.name}" for cell in circuit.cells(stored_sizing)
                if cell.name in cells for item in cell.instances
                if item.symbol.endswith("fet_01v8")}
    assert set(rows) == expected - {"bias.Mst1", "bias.Mst2"}


def test_headroom_is_vds_less_the_saturation_voltage(headroom):
    _, rows = headroom
    for row in rows.values():
        assert row["margin"] == pytest.approx(row["vds"] - row["vdsat"], abs=1e-12)
        assert row["vdsat"] > 0


def test_headroom_reads_the_nodes_of_the_operating_point(headroom):
    low, rows = headroom
    found = low["reference"]
    assert rows["bias.Mref2"]["vds"] == pytest.approx(found["mref2_vds"])
    assert rows["bias.Mref4"]["vds"] == pytest.approx(1.62 - found["vgs"])
    assert rows["bias.Mnr"]["vds"] == pytest.approx(0.81)
    assert rows["bias.Mvb"]["vds"] == pytest.approx(1.62 - low["vbn"])
    servo = low["replica_servo"]
    assert rows["bias.Mservo_tail"]["vds"] == pytest.approx(servo["tail_node"])
    assert rows["bias.Mservo_inm"]["vds"] == pytest.approx(servo["output"] - servo["tail_node"])
    assert servo["output"] == pytest.approx(low["vbp"])


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_least_headroom_is_found_in_either_order(first, second):
    rows = [{"device": "bias.Mref2", "vds": 0.2, "vdsat": 0.1, "margin": first},
            {"device": "bias.Mservo_tail", "vds": 0.2, "vdsat": 0.1, "margin": second}]
    assert sizing.least_headroom(rows)["margin"] == min(first, second)


def test_least_headroom_of_nothing_fails():
    with pytest.raises(sizing.BufferSizingError, match="no headroom"):
        sizing.least_headroom([])


# -----------------------------------------------------------------------------
# Servo offset
# -----------------------------------------------------------------------------

def test_servo_offset_from_inputs_and_loads():
    servo = {"gm": 20e-6, "load_gm": 5e-6}
    offsets = {"bufp.Mservo_inp": 2e-3, "bufp.Mservo_inm": -1e-3, "bufp.Mservo_lda": 4e-3}
    assert bias.servo_offset(offsets, "bufp", servo) == pytest.approx(3e-3 + 1e-3)
    assert bias.servo_offset(offsets, "bufn", servo) == 0.0


def test_servo_offset_moves_the_output_and_the_pair(parts_kit, stored_sizing, passives,
                                                    operating):
    shifted = bias.operating_point(parts_kit, stored_sizing, VDD, passives,
                                   {"bufp.Mservo_inp": 5e-3})
    assert shifted["pair_currents"]["bufn"] == pytest.approx(operating["pair_current"])
    assert shifted["pair_currents"]["bufp"] != pytest.approx(operating["pair_current"],
                                                             rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_least_headroom_of_each_device_over_the_corners(first, second):
    rows = [{"corner": "tt", "headroom": [{"device": "bias.Mref2", "vds": 0.2, "vdsat": 0.1,
                                           "margin": first}]},
            {"corner": "ss_hot", "headroom": [{"device": "bias.Mref2", "vds": 0.2,
                                               "vdsat": 0.1, "margin": second}]}]
    found = sizing.least_by_device(rows)["bias.Mref2"]
    assert found["margin"] == min(first, second)
    assert found["corner"] == ("tt" if first < second else "ss_hot")
