# -----------------------------------------------------------------------------
# test_matching.py  Spread of the block current from the kit's mismatch
# -----------------------------------------------------------------------------

import math

import pytest

from microsizer.buffer import bias, circuit, kit, matching
from microsizer.kit import mismatch

VDD = 1.8


@pytest.fixture(scope="module")
def coefficients():
    return mismatch.coefficients()


@pytest.fixture(scope="module")
def spread(parts_kit, stored_sizing, passives, coefficients):
    figures = stored_sizing["figures"]["tt"]
    return matching.spread(parts_kit, stored_sizing, VDD, passives, figures, coefficients)


def test_every_transistor_of_the_bias_and_both_buffers_is_listed(stored_sizing):
    found = {name: (kind, width, length)
             for name, kind, width, length in matching.transistors(stored_sizing)}
    assert found["bias.Mref1"] == ("nfet", circuit.width(4), circuit.REFERENCE["length"])
    assert found["bufp.Mp"] == found["bufn.Mp"] == ("pfet", circuit.width(32), 0.15)
    assert "bias.Mst1" in found and "bufn.Mservo_tail" in found
    assert not any(name.startswith("bias.R") for name in found)
    buffer = sum(item.symbol.endswith("fet_01v8") for item in circuit.buffer_cell(
        stored_sizing).instances)
    own = sum(item.symbol.endswith("fet_01v8") for item in circuit.bias_cell(
        stored_sizing).instances)
    assert len(found) == own + 2 * buffer


def test_spread_is_the_root_sum_of_its_parts(spread):
    total, parts = spread
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    assert 0.01 < total / 3.3e-3 < 0.06
    assert parts["bias.Mst1"] == parts["bias.Mst2"] == 0.0
    assert parts["bias.Rs"] > 0


def test_replica_pfet_part_against_a_hand_result(spread, parts_kit, stored_sizing, passives,
                                                 coefficients):
    # An offset on Mpr moves vbp, so both pair pfets and the vbn feed Mvb
    # carry their gm times the offset more, while the replica current stays.
    # On the 30 mV steps of the test table the central difference is the
    # slope of one step, 4 percent under the tabulated gm here.
    _, parts = spread
    operating = bias.operating_point(parts_kit, stored_sizing, VDD, passives)
    pfet = parts_kit("pfet", 0.15)
    vsg = operating["vsg_pfet"]
    pair = pfet.at(vsg, VDD / 2, circuit.width(32))["gm"]
    feed = pfet.at(vsg, VDD - operating["vbn"], circuit.width(8))["gm"]
    sigma = mismatch.threshold_sigma(coefficients, "pfet", circuit.width(8), 0.15)
    assert parts["bias.Mpr"] == pytest.approx((2 * pair + feed) * sigma, rel=0.06)


def test_offset_on_the_replica_sink_moves_the_pair(parts_kit, stored_sizing, passives):
    clean = bias.operating_point(parts_kit, stored_sizing, VDD, passives)
    for offset in (2e-3, -2e-3):
        shifted = bias.operating_point(parts_kit, stored_sizing, VDD, passives,
                                       {"bias.Mnr": offset})
        assert (shifted["pair_current"] - clean["pair_current"]) * offset < 0
        assert shifted["reference_current"] == pytest.approx(clean["reference_current"])


def test_offset_on_one_buffer_moves_that_buffer_alone(parts_kit, stored_sizing, passives):
    shifted = bias.operating_point(parts_kit, stored_sizing, VDD, passives, {"bufn.Mp": 3e-3})
    currents = shifted["pair_currents"]
    assert currents["bufn"] < currents["bufp"]
    assert currents["bufp"] == pytest.approx(shifted["pair_current"])


# -----------------------------------------------------------------------------
# Resistor head share
# -----------------------------------------------------------------------------

def test_head_share_against_the_two_lengths(stored_sizing):
    figures = stored_sizing["figures"]["tt"]
    short, long = kit.REFERENCE_LENGTHS
    low, high = figures["ohms"]["reference_short"], figures["ohms"]["reference_long"]
    per_um = (high - low) / (long - short)
    head = low - per_um * (short + mismatch.BODY_LENGTH_UM)
    assert matching.head_share(figures, short) == pytest.approx(head / low, rel=1e-9)


@pytest.mark.parametrize("short, long, message", [
    (2500.0, 2500.0, "rising 0 Ohm/um"),
    (900.0, 9900.0, "head share -"),
])
def test_head_share_outside_its_range_fails(short, long, message):
    figures = {"ohms": {"reference_short": short, "reference_long": long}}
    with pytest.raises(matching.MatchingError, match=message):
        matching.head_share(figures, 10.0)


# -----------------------------------------------------------------------------
# Greatest of the samples
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, expected", [(1, 0.0), (2, 1 / math.sqrt(math.pi)),
                                               (40, 2.1608)])
def test_expected_maximum_of_normal_samples(samples, expected):
    assert matching.expected_maximum(samples) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("samples", [0, -3, 2.5, True, "40"])
def test_expected_maximum_of_a_bad_count_fails(samples):
    with pytest.raises(matching.MatchingError, match="not a positive whole number"):
        matching.expected_maximum(samples)
