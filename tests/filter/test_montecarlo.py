# -----------------------------------------------------------------------------
# test_montecarlo.py  Unit mismatch Monte Carlo on the nodal model
# -----------------------------------------------------------------------------

import copy
import statistics
from pathlib import Path

import numpy as np
import pytest

from microsizer.filter import model, montecarlo, netlist
from microsizer.filter import sizing as sizing_file

CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"
TONES = [140e6, 240e6]
RESISTOR_SIGMA = 0.0067
CAPACITOR_SIGMA = 0.00066
WIRING = 6e-15


@pytest.fixture(scope="module")
def sizing():
    return copy.deepcopy(sizing_file.read(CASE, ["tt"]))


def nominal(sizing, tone, **options):
    factors = sizing["choice"]["corner_factors"]["tt"]
    return model.figures(sizing, tone, resistor_factor=factors["resistor"],
                         capacitor_factor=factors["capacitor"],
                         body_farads=factors["body_farads"], **options)


def row(sample, tone, error, spread=0.1):
    return {"sample": sample, "fif": tone, "err_deg": error, "spread_db": spread}


# -----------------------------------------------------------------------------
# Unit names and draws
# -----------------------------------------------------------------------------

def test_every_unit_is_drawn_once(sizing):
    resistors, capacitors = montecarlo.unit_names(sizing)
    expected_resistors = sum(series * parallel for stage in sizing["stages"]
                             for *_, series, parallel in netlist.strings(stage))
    expected_capacitors = sum(units for stage in sizing["stages"]
                              for *_, units in netlist.capacitors(stage))
    assert len(resistors) == len(set(resistors)) == expected_resistors
    assert len(capacitors) == len(set(capacitors)) == expected_capacitors
    assert "Rb1_3m_0_4" in resistors and "Ca1_2_10" in capacitors


def test_every_drawn_name_reaches_the_model(sizing):
    resistors, capacitors = montecarlo.unit_names(sizing)
    clean = model.elements(sizing)
    for name in resistors + capacitors:
        assert model.elements(sizing, deviations={name: 0.5}) != clean, name


def test_draws_repeat_with_the_seed(sizing):
    first = montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 40, seed=5)
    assert first == montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 40, seed=5)
    assert first != montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 40, seed=6)
    assert montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 50, seed=5)[:40] == first


def test_draws_carry_each_kind_its_own_sigma(sizing):
    # 400 samples of every unit put the sampling error of each sigma under 1 percent
    resistors, capacitors = montecarlo.unit_names(sizing)
    draws = montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 400, seed=2)
    resistor = statistics.pstdev(draw[name] for draw in draws for name in resistors)
    capacitor = statistics.pstdev(draw[name] for draw in draws for name in capacitors)
    assert resistor == pytest.approx(RESISTOR_SIGMA, rel=0.03)
    assert capacitor == pytest.approx(CAPACITOR_SIGMA, rel=0.03)


# -----------------------------------------------------------------------------
# Figures against the nodal model
# -----------------------------------------------------------------------------

def test_zero_sigma_gives_the_nominal_figures(sizing):
    rows = montecarlo.run(sizing, TONES, 0.0, 0.0, samples=3, seed=1, unit_wiring=WIRING)
    assert len(rows) == 6
    for found in rows:
        assert found == {"sample": found["sample"], "fif": found["fif"],
                         **nominal(sizing, found["fif"], unit_wiring=WIRING)}


@pytest.mark.parametrize("name", ["Rb1_3m_0_4", "Ca2_1_0", "Cb2_5_0"])
def test_single_unit_deviation_matches_the_model(sizing, name):
    deviations = {name: 0.05}
    rows = montecarlo.evaluate(sizing, TONES, [deviations], unit_wiring=WIRING)
    for found, tone in zip(rows, TONES):
        expected = nominal(sizing, tone, deviations=deviations, unit_wiring=WIRING)
        assert found == {"sample": 1, "fif": tone, **expected}
        assert found["err_deg"] != nominal(sizing, tone, unit_wiring=WIRING)["err_deg"]


def test_model_options_pass_through(sizing):
    couplings = [("out0", "vss", 5e-15), ("a1_0", "a2_1", 2e-15)]
    draws = montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 2, seed=3)
    rows = montecarlo.evaluate(sizing, TONES[:1], draws, couplings=couplings, load=40e-15)
    for found, deviations in zip(rows, draws):
        expected = nominal(sizing, TONES[0], deviations=deviations, couplings=couplings,
                           load=40e-15)
        assert found["err_deg"] == expected["err_deg"]
        assert found["err_deg"] != nominal(sizing, TONES[0], deviations=deviations)["err_deg"]


def test_later_model_options_arrive_unchanged(sizing, monkeypatch):
    seen = []

    def figures(sizing, frequency, **options):
        seen.append(options)
        return {"err_deg": 0.0, "spread_db": 0.0}

    monkeypatch.setattr(model, "figures", figures)
    montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1,
                   later_option="kept")
    assert len(seen) == 4
    assert all(options["later_option"] == "kept" for options in seen)


def test_own_options_are_refused(sizing):
    with pytest.raises(montecarlo.MonteCarloError, match="deviations"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1,
                       deviations={"Ca1_0_0": 0.1})
    with pytest.raises(montecarlo.MonteCarloError, match="resistor_factor"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1,
                       resistor_factor=1.2)


# -----------------------------------------------------------------------------
# Worst, mean and sigma
# -----------------------------------------------------------------------------

def test_worst_picks_the_greatest_in_both_orders():
    low, high = row(1, 140e6, 0.4), row(2, 240e6, 0.9)
    assert montecarlo.worst([low, high]) is high
    assert montecarlo.worst([high, low]) is high
    assert montecarlo.worst([low, high], "spread_db") is low
    tie = row(3, 140e6, 0.9)
    assert montecarlo.worst([high, tie]) is high
    assert montecarlo.worst([tie, high]) is tie


def test_by_tone_in_both_orders():
    rows = [row(1, 140e6, 0.2), row(1, 240e6, 0.7), row(2, 140e6, 0.6), row(2, 240e6, 0.3)]
    for order in (rows, rows[::-1]):
        found = montecarlo.by_tone(order)
        assert found[140e6]["worst"]["sample"] == 2 and found[140e6]["worst"]["err_deg"] == 0.6
        assert found[240e6]["worst"]["sample"] == 1 and found[240e6]["worst"]["err_deg"] == 0.7
        assert found[140e6]["mean"] == pytest.approx(0.4)
        assert found[240e6]["sigma"] == pytest.approx(statistics.stdev([0.7, 0.3]))


def test_summary_in_both_orders():
    for values in ([0.5, 0.9, 0.7], [0.9, 0.7, 0.5]):
        assert montecarlo.summary(values) == {"median": 0.7, "least": 0.5, "greatest": 0.9}


def test_empty_or_short_inputs_fail():
    with pytest.raises(montecarlo.MonteCarloError, match="no samples"):
        montecarlo.worst([])
    with pytest.raises(montecarlo.MonteCarloError, match="no figure gain"):
        montecarlo.worst([row(1, 140e6, 0.4)], "gain")
    with pytest.raises(montecarlo.MonteCarloError, match="a sigma needs two"):
        montecarlo.by_tone([row(1, 140e6, 0.4), row(1, 240e6, 0.4), row(2, 240e6, 0.5)])
    with pytest.raises(montecarlo.MonteCarloError, match="no values"):
        montecarlo.summary([])


def test_worst_of_sets_uses_further_seeds(sizing):
    sets = montecarlo.worst_of_sets(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=4,
                                    seed=10, sets=3)
    assert [entry["seed"] for entry in sets] == [11, 12, 13]
    for entry in sets:
        rows = montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=4,
                              seed=entry["seed"])
        assert entry["worst"] == montecarlo.worst(rows)
        for tone in TONES:
            assert entry["by_tone"][tone] == max(found["err_deg"] for found in rows
                                                 if found["fif"] == tone)
    assert len({entry["worst"]["err_deg"] for entry in sets}) == 3


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("samples", [0, -3, 2.5, "40", True, None])
def test_bad_sample_count_fails(sizing, samples):
    with pytest.raises(montecarlo.MonteCarloError, match="samples"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=samples, seed=1)


@pytest.mark.parametrize("seed", [-1, 1.5, "seven", True, None])
def test_bad_seed_fails(sizing, seed):
    with pytest.raises(montecarlo.MonteCarloError, match="seed"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=seed)


@pytest.mark.parametrize("sigma", [-0.001, 0.5, float("nan"), "0.001", None])
def test_bad_capacitor_sigma_fails(sizing, sigma):
    with pytest.raises(montecarlo.MonteCarloError, match="capacitor sigma"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, sigma, samples=2, seed=1)


def test_bad_sets_fail(sizing):
    for sets in (1, 0, "50"):
        with pytest.raises(montecarlo.MonteCarloError, match="sets"):
            montecarlo.worst_of_sets(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, 2, 1, sets)


@pytest.mark.parametrize("tones", [[], [0.0], [-140e6], ["140e6"], 140e6, "140e6"])
def test_bad_tones_fail(sizing, tones):
    with pytest.raises(montecarlo.MonteCarloError, match="tone"):
        montecarlo.run(sizing, tones, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1)


@pytest.mark.parametrize("sigma", [-0.001, 0.5, float("nan"), "0.0067", None])
def test_bad_resistor_sigma_fails(sizing, sigma):
    with pytest.raises(montecarlo.MonteCarloError, match="resistor sigma"):
        montecarlo.run(sizing, TONES, sigma, CAPACITOR_SIGMA, samples=2, seed=1)


def test_sizing_without_corner_factors_fails(sizing):
    bare = copy.deepcopy(sizing)
    del bare["choice"]["corner_factors"]["tt"]
    with pytest.raises(montecarlo.MonteCarloError, match="corner_factors.tt"):
        montecarlo.run(bare, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1)
    bare.pop("choice")
    with pytest.raises(montecarlo.MonteCarloError, match="corner_factors.tt"):
        montecarlo.run(bare, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1)
    with pytest.raises(montecarlo.MonteCarloError, match="corner_factors.ss"):
        montecarlo.run(sizing, TONES, RESISTOR_SIGMA, CAPACITOR_SIGMA, samples=2, seed=1,
                       corner="ss")


def test_sizing_without_units_fails(sizing):
    bare = copy.deepcopy(sizing)
    bare["stages"] = [stage for stage in bare["stages"] if stage["kind"] != "rc"]
    with pytest.raises(montecarlo.MonteCarloError, match="no resistor or no capacitor"):
        montecarlo.unit_names(bare)


def test_numpy_integer_seed_is_accepted(sizing):
    assert montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 2, np.int64(4)) == \
        montecarlo.draw(sizing, RESISTOR_SIGMA, CAPACITOR_SIGMA, 2, 4)
