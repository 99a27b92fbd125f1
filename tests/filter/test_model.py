# -----------------------------------------------------------------------------
# test_model.py  Nodal model of the filter
# -----------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from microsizer.filter import measure, model, netlist
from microsizer.filter import sizing as sizing_file

CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"
TONE = 140e6


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.read(CASE)


def test_sense_out1_lags_out0(sizing):
    phasors = model.solve(sizing, TONE)
    step = math.degrees(np.angle(phasors[1] / phasors[0]))
    assert step == pytest.approx(-45.0, abs=0.5)


def test_swapped_sense_reads_large(sizing):
    swapped = copy.deepcopy(sizing)
    for stage in swapped["stages"]:
        if stage["kind"] == "rc":
            stage["capacitor"]["shift"] = -stage["capacitor"]["shift"]
    assert model.figures(swapped, TONE)["err_deg"] > 90.0


def test_wanted_sequence_dominates(sizing):
    orders = model.sequences(sizing, TONE)
    assert orders[1] == pytest.approx(1.0)
    assert max(abs(value) for order, value in orders.items() if order != 1) < 0.02


@pytest.mark.parametrize("port, sign", [("vp", 1.0), ("vn", -1.0)])
def test_gain_imbalance_against_hand_calculation(sizing, port, sign):
    # A gain error e on one input adds (e/2) times the common-mode response,
    # with the sign of that input, to (1 + e/2) times the wanted outputs.
    error = 0.01
    balanced = model.solve(sizing, TONE)
    common = model.solve(sizing, TONE, drive=model.Drive(gain={"vp": 1.0, "vn": -1.0}))
    skewed = model.solve(sizing, TONE, drive=model.Drive(gain={"vp": 1.0, "vn": 1.0, port: 1.0 + error}))

    moved = measure.phase_deviation(skewed) - measure.phase_deviation(balanced)
    ratio = sign * (error / 2.0) * common / (balanced * (1.0 + error / 2.0))
    hand = np.degrees(np.imag(ratio))
    hand = hand - np.degrees(np.angle(np.mean(np.exp(1j * np.radians(hand)))))
    assert np.max(np.abs(moved - hand)) < 0.05 * np.max(np.abs(hand))
    assert 0.3 < np.max(np.abs(moved)) < 2.0


def test_imbalance_on_each_input_moves_outputs_oppositely(sizing):
    balanced = measure.phase_deviation(model.solve(sizing, TONE))
    on_vp = measure.phase_deviation(model.solve(sizing, TONE, drive=model.Drive(gain={"vp": 1.01, "vn": 1.0})))
    on_vn = measure.phase_deviation(model.solve(sizing, TONE, drive=model.Drive(gain={"vp": 1.0, "vn": 1.01})))
    assert np.allclose(on_vp - balanced, -(on_vn - balanced), atol=0.02)


def test_common_mode_gain_is_reported(sizing):
    # Each input carries 0.5 V, and the filter passes 0.6 to 0.8 of it as common mode
    figures = model.figures(sizing, TONE, drive=model.Drive(gain={"vp": 1.0, "vn": -1.0}))
    assert 0.6 < figures["common_gain"] / 0.5 < 0.8
    assert model.figures(sizing, TONE)["common_gain"] < 1e-9


def test_extra_capacitance_on_one_output_costs_phase(sizing):
    clean = model.figures(sizing, TONE)["err_deg"]
    loaded = model.figures(sizing, TONE, extra={"out0": 5e-15})["err_deg"]
    assert loaded > clean + 0.2


def test_corner_figures_keys(sizing):
    corners = [{"name": "low", "resistor_factor": 0.8, "capacitor_factor": 0.9},
               {"name": "high", "resistor_factor": 1.2, "capacitor_factor": 1.1}]
    table = model.corner_figures(sizing, [140e6, 240e6], corners)
    assert set(table) == {("low", 140e6), ("low", 240e6), ("high", 140e6), ("high", 240e6)}


def test_missing_input_fails(sizing):
    broken = copy.deepcopy(sizing)
    broken["stages"][0]["inputs"] = ["vp", "vp", "vp", "vp"]
    broken["stages"][0]["capacitor"]["shift"] = 1
    with pytest.raises(ValueError, match="vn"):
        model.solve(broken, TONE)


# -----------------------------------------------------------------------------
# Against one ngspice AC run of the ideal network
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(sizing, tmp_path_factory):
    from microsizer import ngspice
    folder = tmp_path_factory.mktemp("ideal_ac")
    deck = netlist.phase_deck(sizing, [TONE], "ideal polyphase network against the nodal model",
                              ideal=True)
    found = ngspice.run(deck, folder, figures=netlist.phase_figures(sizing, [TONE]))
    return np.array(netlist.phasors(found, 0))


def test_ngspice_sense_out1_lags_out0(simulated):
    assert math.degrees(np.angle(simulated[1] / simulated[0])) == pytest.approx(-45.0, abs=0.5)


def test_model_equals_ngspice(sizing, simulated):
    # the ideal network has no body capacitance on its resistors
    predicted = model.solve(sizing, TONE, body_farads=0.0)
    assert np.max(np.abs(predicted - simulated)) < 1e-3 * np.max(np.abs(simulated))
    assert measure.phase_error(predicted) == pytest.approx(measure.phase_error(simulated), abs=0.01)
