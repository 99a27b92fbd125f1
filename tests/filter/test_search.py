# -----------------------------------------------------------------------------
# test_search.py  Filter sizing
# -----------------------------------------------------------------------------

import cmath
import copy
import math
from pathlib import Path

import pytest

from microsizer import spec
from microsizer.filter import model, netlist
from microsizer.filter import search as sizing_step
from microsizer.filter import sizing as sizing_file
from microsizer.filter.layout import units as units_layout
from microsizer.kit import passives

ROOT = Path(__file__).resolve().parents[2]


def _candidate(units, error, spread=0.1):
    return {"units": units, "err_deg": error, "spread_db": spread}


# -----------------------------------------------------------------------------
# Choice of candidate
# -----------------------------------------------------------------------------

def test_choose_fewest_units_within_budget_both_orders():
    small, large = _candidate(60, 0.6), _candidate(140, 0.4)
    assert sizing_step.choose([small, large], 0.65, 0.3) == (small, True)
    assert sizing_step.choose([large, small], 0.65, 0.3) == (small, True)


def test_choose_just_past_budget():
    over = _candidate(60, 0.651)
    inside = _candidate(140, 0.649)
    assert sizing_step.choose([over, inside], 0.65, 0.3) == (inside, True)
    wide = _candidate(60, 0.5, spread=0.301)
    assert sizing_step.choose([wide, inside], 0.65, 0.3) == (inside, True)


def test_choose_least_error_when_none_meets_both_orders():
    first, second = _candidate(60, 0.9), _candidate(140, 0.8)
    assert sizing_step.choose([first, second], 0.65, 0.3) == (second, False)
    assert sizing_step.choose([second, first], 0.65, 0.3) == (second, False)


def test_choose_nothing_fails():
    with pytest.raises(sizing_step.SizingError):
        sizing_step.choose([], 0.65, 0.3)


def test_arrangement_both_sides_of_one_unit():
    assert sizing_step.arrangement(1250.0, 2500.0) == {"series": 1, "parallel": 2}
    assert sizing_step.arrangement(5000.0, 2500.0) == {"series": 2, "parallel": 1}
    assert sizing_step.arrangement(2500.0, 2500.0) == {"series": 1, "parallel": 1}


# -----------------------------------------------------------------------------
# Sized filter
# -----------------------------------------------------------------------------

def test_resistor_unit_rules(block, sized):
    unit = sized["resistor_unit"]
    assert unit["w"] >= 1.41
    assert unit["l"] / unit["w"] >= block.filter["min_squares"]
    assert sizing_step.unit_sigma(unit["w"], unit["l"]) <= block.filter["unit_sigma_max"]


def test_resistor_value_against_kit_operating_point(sized, tmp_path):
    unit = sized["resistor_unit"]
    typical = {"name": "tt", "process": "tt", "temp": 27.0, "res": "typ", "cap": "typ", "vdd": 1.8}
    fresh = passives.resistor_ohms([(unit["w"], unit["l"])], typical, folder=tmp_path)[0]
    assert math.isclose(unit["ohms"], fresh, rel_tol=0.01)


def test_first_stage_is_whole_units(block, sized):
    first = sized["stages"][0]["resistor"]
    ohms = sized["resistor_unit"]["ohms"] * first["series"] / first["parallel"]
    assert math.isclose(ohms, block.filter["first_stage_ohms"], rel_tol=0.01)


def test_interpolating_ratio_near_root_two(sized):
    stage = [stage for stage in sized["stages"] if stage["kind"] == "interpolating"][0]
    ratio = stage["neighbour"]["series"] / stage["resistor"]["series"]
    assert abs(ratio / math.sqrt(2) - 1) < 0.011


def test_whole_capacitor_units_of_one_size(sized):
    for stage in sized["stages"]:
        if stage["kind"] == "rc":
            assert isinstance(stage["capacitor"]["units"], int)
            assert stage["capacitor"]["units"] >= 1
    assert sized["capacitor_unit"]["w"] == sized["capacitor_unit"]["l"]


def test_sense_and_budget(block, sized):
    assert sized["choice"]["meets_budget"]
    assert sized["choice"]["predicted_err_deg"] <= block.budget["phase_deg"]
    step = model.solve(sized, 140e6)
    assert math.degrees(cmath.phase(step[1] / step[0])) == pytest.approx(-45.0, abs=1.0)


def test_pole_centre_follows_rc_span(block, sized):
    low, high = sized["choice"]["rc_span"]
    assert block.filter["rc_span"][0] <= low < 1.0 < high <= block.filter["rc_span"][1]
    centre = math.sqrt(block.tones[0] * low * block.tones[-1] * high)
    grid = sized["choice"]["poles_hz"]
    assert math.isclose(math.prod(grid) ** (1 / len(grid)), centre, rel_tol=1e-6)


def test_netlist_of_sized_filter_has_kit_devices_only(sized):
    text = netlist.subcircuit(sized)
    body = [line for line in text.splitlines()[1:-1] if not line.startswith("*")]
    assert all(line.startswith(("XR", "XC")) for line in body)


def test_reference_topology_sizes(block, tmp_path):
    reference = spec.load(ROOT / "specs" / "ppf8.toml")
    reference.topology = "reference"
    sized = sizing_step.size(reference, tmp_path, cell=False)
    kinds = [stage["kind"] for stage in sized["stages"]]
    assert kinds == ["rc", "rc", "rc", "rc"]


# -----------------------------------------------------------------------------
# Prediction against the kit netlist at the locked corners
# -----------------------------------------------------------------------------

def test_prediction_against_kit_netlist_at_corners(block, sized, tmp_path):
    from microsizer import ngspice
    from microsizer.filter import measure
    factors = sized["choice"]["corner_factors"]
    tones = (140e6, 240e6)
    for corner in block.corners:
        models = ngspice.header(corner["process"], corner["res"], corner["cap"]) + \
            f".temp {corner['temp']}"
        deck = netlist.phase_deck(sized, tones, f"sized filter at {corner['name']}", models)
        found = ngspice.run(deck, tmp_path / corner["name"],
                            figures=netlist.phase_figures(sized, tones))
        for tone_index, tone in enumerate(tones):
            simulated = netlist.phasors(found, tone_index)
            predicted = model.figures(sized, tone, resistor_factor=factors[corner["name"]]["resistor"],
                                      capacitor_factor=factors[corner["name"]]["capacitor"],
                                      body_farads=factors[corner["name"]]["body_farads"])
            assert measure.phase_error(simulated) == pytest.approx(predicted["err_deg"], abs=0.02)
            assert measure.amplitude_spread(simulated) == pytest.approx(predicted["spread_db"], abs=0.01)


# -----------------------------------------------------------------------------
# RC span of the kit
# -----------------------------------------------------------------------------

def _factors(block, values):
    names = [corner["name"] for corner in block.corners + block.crossings]
    return {name: {"resistor": value, "capacitor": 1.0} for name, value in zip(names, values)}


def test_rc_span_least_and_greatest_both_orders(block):
    count = len(block.corners) + len(block.crossings)
    rising = [0.8 + 0.5 * index / (count - 1) for index in range(count)]
    assert sizing_step.rc_span(block, _factors(block, rising)) == pytest.approx((0.8, 1.3))
    assert sizing_step.rc_span(block, _factors(block, rising[::-1])) == pytest.approx((0.8, 1.3))


def test_rc_span_just_past_the_stated_span(block):
    count = len(block.corners) + len(block.crossings)
    low, high = block.filter["rc_span"]
    inside = [1.0] * count
    inside[0], inside[-1] = low, high
    assert sizing_step.rc_span(block, _factors(block, inside)) == pytest.approx((low, high))
    below = list(inside)
    below[1] = low - 0.001
    with pytest.raises(sizing_step.SizingError, match="below"):
        sizing_step.rc_span(block, _factors(block, below))
    above = list(inside)
    above[2] = high + 0.001
    with pytest.raises(sizing_step.SizingError, match="above"):
        sizing_step.rc_span(block, _factors(block, above))


def test_rc_span_missing_corner(block):
    factors = _factors(block, [1.0] * (len(block.corners) + len(block.crossings)))
    del factors["ss_hot"]
    with pytest.raises(sizing_step.SizingError, match="ss_hot"):
        sizing_step.rc_span(block, factors)


def test_worst_over_corners_both_orders(block):
    case = sizing_file.read(ROOT / "tests" / "cases" / "ppf8_filter_sizing.json")
    corners = [{"name": "slow", "resistor_factor": 1.3, "capacitor_factor": 1.1},
               {"name": "fast", "resistor_factor": 0.75, "capacitor_factor": 0.9}]
    forward = sizing_step._worst(case, block, corners)
    backward = sizing_step._worst(case, block, corners[::-1])
    assert forward == backward
    each = [sizing_step._worst(case, block, [corner]) for corner in corners]
    assert forward == (max(item[0] for item in each), max(item[1] for item in each))
    assert each[0] != each[1]


# -----------------------------------------------------------------------------
# Area of the devices and the budget
# -----------------------------------------------------------------------------

def test_device_area_against_hand_count():
    case = sizing_file.read(ROOT / "tests" / "cases" / "ppf8_filter_sizing.json")
    # 180 resistor units of 1.89 by 13.76 um and 64 MiM units of 11.16 by 8.8 um
    hand = 180 * 1.89 * (9.6 - 0.16 + 4.32) + 64 * (7.2 + 3.96) * (7.2 + 1.6)
    area = sizing_step.device_area(case["resistor_unit"], 7.2, case["stages"])
    assert area == pytest.approx(hand, rel=1e-9)


def test_area_row_just_past_the_chosen_filter(block, sized, tmp_path):
    chosen = sized["choice"]["device_area_um2"]
    tight = copy.copy(block)
    tight.area_um2 = chosen
    again = sizing_step.size(tight, tmp_path / "at", cell=False)
    assert again["choice"]["capacitor_units"] == sized["choice"]["capacitor_units"]
    tight.area_um2 = chosen - 0.5
    smaller = sizing_step.size(tight, tmp_path / "below", cell=False)
    assert smaller["choice"]["device_area_um2"] <= chosen - 0.5


def test_area_row_under_the_resistors_alone_stops(block, sized, tmp_path):
    unit = sized["resistor_unit"]
    count = sum(series * parallel for stage in sized["stages"]
                for *_, series, parallel in netlist.strings(stage))
    resistors = count * units_layout.resistor_footprint(unit["w"], unit["l"])
    tight = copy.copy(block)
    tight.area_um2 = resistors
    with pytest.raises(sizing_step.SizingError, match="over the area row"):
        sizing_step.size(tight, tmp_path)


def test_missed_budget_is_refused_with_figures(block, sized):
    missed = copy.deepcopy(sized)
    missed["choice"].update(meets_budget=False, predicted_err_deg=0.7, predicted_spread_db=0.31)
    with pytest.raises(sizing_step.SizingError, match=r"0\.70 deg \(budget 0\.65\) and 0\.31 dB"):
        sizing_step.require_budget(missed, block)
    sizing_step.require_budget(sized, block)


def test_capacitor_factors_are_of_the_chosen_side(sized, tmp_path):
    side = sized["capacitor_unit"]["w"]
    factors = sized["choice"]["corner_factors"]
    corners = {corner["name"]: corner for corner in spec.load(ROOT / "specs" / "ppf8.toml").corners}
    typical = passives.capacitor_farads(side, side, dict(corners["tt"], name="typical"),
                                        folder=tmp_path / "typical")
    for name in ("ss_hot", "ff_cold"):
        direct = passives.capacitor_farads(side, side, corners[name], folder=tmp_path / name)
        assert factors[name]["capacitor"] == pytest.approx(direct / typical, rel=2e-4)
