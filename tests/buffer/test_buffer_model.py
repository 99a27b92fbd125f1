# -----------------------------------------------------------------------------
# test_buffer_model.py  Small-signal model of one buffer against hand results
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from microsizer.buffer import model
from microsizer.buffer.model import ModelError

# pfet transconductance, output conductance, Rin = Rf and load in S, Ohm, F
GM = 20e-3
GDS = 0.5e-3
OHMS = 1250.0
LOAD = 2e-12
SUMMING = 0.15e-12
SOURCE = 50.0


def ideal_parts(gm=GM, gds=GDS, ohms=OHMS, summing=0.0, feedback=None):
    """No gate or body capacitance, coupling shorted and gate bias open."""
    return {
        "source_ohms": SOURCE,
        "input_ohms": ohms,
        "feedback_ohms": ohms if feedback is None else feedback,
        "input_body_farads": 0.0,
        "feedback_body_farads": 0.0,
        "summing_farads": summing,
        "coupling_farads": 1e-6,
        "gate_ohms": 1e15,
        "servo_gm": 0.0,
        "pfet": {"gm": gm, "gds": gds, "cgg": 0.0, "cgd": 0.0},
        "nfet": {"gm": 0.0, "gds": 0.0, "cgg": 0.0, "cgd": 0.0},
    }


def capacitive(frequency):
    return 2j * math.pi * frequency * LOAD


# -----------------------------------------------------------------------------
# Bandwidth against the hand results
# -----------------------------------------------------------------------------

def single_pole_bandwidth(gm, gds, ohms, farads):
    # a = Rin Rf / (Rin + Rf)
    # H = -(G - 1/Rf) (a/Rin) / (G0 + s C),  G0 = (G - 1/Rf) a/Rf + 1/Rf + g
    # fp = G0 / (2 pi C),  f3 = sqrt(10^0.3 (fp^2 + f20^2) - fp^2)
    parallel = ohms / 2
    loop = gm - 1 / ohms
    pole = (loop * parallel / ohms + 1 / ohms + gds) / (2 * math.pi * farads)
    reference = model.REFERENCE_HERTZ
    return math.sqrt(10 ** 0.3 * (pole ** 2 + reference ** 2) - pole ** 2)


def two_pole_gain(frequency, gm, gds, ohms, farads, summing):
    # H = -((G - 1/Rf)/Rin) / ((G - 1/Rf)/Rf + (s C + 1/Rf + g)(1/Rin + 1/Rf + s Cx))
    s = 2j * math.pi * frequency
    loop = gm - 1 / ohms
    return -(loop / ohms) / (loop / ohms + (s * farads + 1 / ohms + gds)
                             * (2 / ohms + s * summing))


def grid_bandwidth(gain):
    """First -3 dB point above 20 MHz on a fine grid, geometric between points."""
    grid = np.logspace(math.log10(model.REFERENCE_HERTZ), math.log10(model.TOP_HERTZ), 200001)
    magnitudes = np.abs(gain(grid))
    below = np.nonzero(magnitudes < magnitudes[0] * 10 ** (-3 / 20))[0][0]
    return math.sqrt(grid[below - 1] * grid[below])


def test_single_pole_bandwidth_matches_the_hand_result():
    expected = single_pole_bandwidth(GM, GDS, OHMS, LOAD)
    assert expected == pytest.approx(865.3e6, rel=1e-3)
    found = model.figures(ideal_parts(), capacitive)["bw_mhz"] * 1e6
    assert found == pytest.approx(expected, rel=0.005)


def test_gain_matches_the_hand_result():
    for frequency in (1e6, 100e6, 1e9):
        expected = two_pole_gain(frequency, GM, GDS, OHMS, LOAD, 0.0)
        assert model.gain(frequency, ideal_parts(), capacitive) == pytest.approx(expected,
                                                                                 rel=1e-6)


def test_summing_node_capacitance_matches_the_hand_result():
    def gain(frequency):
        return two_pole_gain(frequency, GM, GDS, OHMS, LOAD, SUMMING)

    expected = grid_bandwidth(gain)
    found = model.figures(ideal_parts(summing=SUMMING), capacitive)["bw_mhz"] * 1e6
    assert found == pytest.approx(expected, rel=0.005)


# The summing node's capacitance makes a complex pole pair with the load
# (Q about 0.67 here), which holds the gain up past the single pole, so the
# bandwidth rises from 865 MHz to about 1150 MHz in the hand result.
def test_summing_node_capacitance_widens_the_bandwidth():
    single = model.figures(ideal_parts(), capacitive)["bw_mhz"]
    loaded = model.figures(ideal_parts(summing=SUMMING), capacitive)["bw_mhz"]
    assert loaded > 1.2 * single


def test_doubled_transconductance_is_caught():
    single = model.figures(ideal_parts(), capacitive)["bw_mhz"]
    double = model.figures(ideal_parts(gm=2 * GM), capacitive)["bw_mhz"]
    expected = single_pole_bandwidth(2 * GM, GDS, OHMS, LOAD) / 1e6
    assert double == pytest.approx(expected, rel=0.005)
    assert double > 1.5 * single


# -----------------------------------------------------------------------------
# Bandwidth reader
# -----------------------------------------------------------------------------

def falling(drop_db, knee=40e6, floor=1e9):
    """Flat up to the knee, then down by drop_db linearly in log frequency to the floor."""
    grid = model.frequencies()
    share = np.clip(np.log10(grid / knee) / math.log10(floor / knee), 0.0, 1.0)
    return grid, 10 ** (-drop_db * share / 20)


def test_fall_just_short_of_three_db_has_no_bandwidth():
    grid, magnitudes = falling(2.99)
    with pytest.raises(ModelError, match="never falls 3 dB below its 20 MHz value"):
        model.bandwidth(grid, magnitudes)


def test_fall_just_past_three_db_has_a_bandwidth():
    grid, magnitudes = falling(3.01)
    expected = 40e6 * (1e9 / 40e6) ** (3.0 / 3.01)
    assert model.bandwidth(grid, magnitudes) == pytest.approx(expected, rel=1e-6)


def test_bandwidth_is_read_from_the_reference():
    grid, magnitudes = falling(6.0)
    assert model.bandwidth(grid, 0.5 * magnitudes) == pytest.approx(
        model.bandwidth(grid, magnitudes), rel=1e-9)


def test_first_fall_gives_the_bandwidth():
    grid, magnitudes = falling(6.0, knee=100e6, floor=200e6)
    magnitudes = np.where(grid > 400e6, 1.0, magnitudes)
    expected = 100e6 * 2 ** 0.5
    assert model.bandwidth(grid, magnitudes) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(30e6, 3e9), (1e6, 15e6)])
def test_grid_without_the_reference_fails(low, high):
    grid = model.frequencies(low, high)
    with pytest.raises(ModelError, match="reference 20 MHz lies outside the grid"):
        model.bandwidth(grid, np.ones(len(grid)))


# -----------------------------------------------------------------------------
# Output impedance
# -----------------------------------------------------------------------------

def closed_output_impedance(gm, gds, ohms, feedback):
    # Zout = (Rf + Rin + Rs) / (1 + G (Rin + Rs) + g (Rf + Rin + Rs))
    around = feedback + ohms + SOURCE
    return around / (1 + gm * (ohms + SOURCE) + gds * around)


@pytest.mark.parametrize("gm", [GM, 2 * GM])
def test_output_impedance_matches_the_hand_result(gm):
    found = model.output_impedance(10e6, ideal_parts(gm=gm))
    assert found.real == pytest.approx(closed_output_impedance(gm, GDS, OHMS, OHMS), rel=1e-6)
    assert abs(found.imag) < 1e-6 * found.real


def test_output_impedance_falls_with_transconductance():
    single = abs(model.output_impedance(10e6, ideal_parts()))
    double = abs(model.output_impedance(10e6, ideal_parts(gm=2 * GM)))
    assert double < 0.6 * single


def test_output_impedance_without_gain_is_the_output_resistance():
    found = model.output_impedance(10e6, ideal_parts(gm=0.0, feedback=1e15))
    assert abs(found) == pytest.approx(1 / GDS, rel=1e-6)
