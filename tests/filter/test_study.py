# -----------------------------------------------------------------------------
# test_study.py  Study of the interpolating and reference filters
# -----------------------------------------------------------------------------

import copy
import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from microsizer import cli, spec
from microsizer.filter import model, netlist, poles, study
from microsizer.filter import search as filter_step
from microsizer.filter import sizing as sizing_file

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "ppf8_filter_sizing.json"
ONE = {"series": 1, "parallel": 1}


@pytest.fixture(scope="module")
def block():
    return spec.load(ROOT / "specs" / "ppf8.toml")


@pytest.fixture(scope="module")
def case():
    return sizing_file.read(CASE)


@pytest.fixture(scope="module")
def studied(block, tmp_path_factory):
    return study.size(block, tmp_path_factory.mktemp("study_kit"))


@pytest.fixture(scope="module")
def result(block, studied):
    return study.summary(block, studied)


def _row(rows, corner, tone):
    return next(row for row in rows if row["corner"] == corner and row["fif"] == tone)


# -----------------------------------------------------------------------------
# Stages of both topologies
# -----------------------------------------------------------------------------

def test_reference_stages_are_four_rc_stages_with_shift_one():
    stages = filter_step.stages("reference", [ONE] * 4, [4, 3, 3, 3], [5, 7])
    assert [stage["kind"] for stage in stages] == ["rc"] * 4
    assert [stage["capacitor"]["shift"] for stage in stages] == [1] * 4
    assert [len(stage["outputs"]) for stage in stages] == [4, 4, 8, 8]


def test_interpolating_stages_match_the_landed_case(case):
    resistors = [case["stages"][index]["resistor"] for index in (0, 1, 3)]
    units = [case["stages"][index]["capacitor"]["units"] for index in (0, 1, 3)]
    assert filter_step.stages("interpolating", resistors, units, [5, 7]) == case["stages"]


def test_study_sizes_both_topologies(studied):
    reference = studied["reference"]
    assert [stage["kind"] for stage in reference["stages"]] == ["rc"] * 4
    assert [stage["capacitor"]["shift"] for stage in reference["stages"]] == [1] * 4
    assert reference["choice"]["topology"] == "reference"
    assert reference["choice"]["meets_budget"] is False
    assert studied["interpolating"]["choice"]["meets_budget"] is True


def test_interpolating_sizing_equals_the_filter_step(block, studied, tmp_path):
    landed = json.loads(json.dumps(filter_step.size(block, tmp_path)))
    study.check_landed(studied["interpolating"], landed, "landed")


def test_unknown_topology_fails(block):
    with pytest.raises(study.StudyError, match="ladder"):
        study.topology_spec(block, "ladder")


# -----------------------------------------------------------------------------
# Landed sizing
# -----------------------------------------------------------------------------

def test_landed_differing_in_units_fails_naming_the_field(case):
    landed = copy.deepcopy(case)
    landed["stages"][1]["capacitor"]["units"] += 1
    with pytest.raises(study.StudyError, match=r"stages\[1\]\.capacitor\.units"):
        study.check_landed(case, landed, "filter.json")


def test_landed_float_just_past_the_tolerance_fails(case):
    landed = copy.deepcopy(case)
    landed["resistor_unit"]["ohms"] *= 1.0 + 2e-9
    with pytest.raises(study.StudyError, match=r"resistor_unit\.ohms"):
        study.check_landed(case, landed, "filter.json")
    landed["resistor_unit"]["ohms"] = case["resistor_unit"]["ohms"] * (1.0 + 0.5e-9)
    study.check_landed(case, landed, "filter.json")


def test_landed_missing_a_field_fails(case):
    landed = copy.deepcopy(case)
    del landed["choice"]["topology"]
    with pytest.raises(study.StudyError, match=r"choice\.topology"):
        study.check_landed(case, landed, "filter.json")


# -----------------------------------------------------------------------------
# Sequence residuals against hand calculations
# -----------------------------------------------------------------------------

def _grid(order, count=8):
    return np.exp(-1j * 2 * np.pi * order * np.arange(count) / count)


def test_plain_doubling_leaves_tan_22p5_at_order_minus_3():
    doubled = np.repeat(_grid(1, 4), 2)
    orders = model.residuals(doubled)
    assert orders[1] == pytest.approx(1.0)
    assert orders[-3] == pytest.approx(math.tan(math.radians(22.5)), rel=1e-12)
    assert all(value < 1e-12 for order, value in orders.items() if order not in (1, -3))


def test_residual_sense_is_not_swapped():
    orders = model.residuals(_grid(1) + 0.1 * _grid(3))
    assert orders[3] == pytest.approx(0.1)
    assert orders[-3] < 1e-12


def test_reversed_set_has_no_wanted_sequence_and_fails():
    with pytest.raises(ValueError, match="wanted"):
        model.residuals(_grid(-1))


def _ideal_reference():
    """Reference network with the reference values, 1 kOhm and 100 to 300 MHz."""
    farads = poles.capacitors([1000.0] * 4, poles.grid(100e6, 300e6, 4))
    return {
        "cell": filter_step.CELL, "ports": filter_step.PORTS,
        "resistor_unit": {"model": filter_step.RESISTOR_MODEL, "w": 1.41, "l": 5.0,
                          "ohms": 1000.0},
        "capacitor_unit": {"model": filter_step.CAPACITOR_MODEL, "w": 2.0, "l": 2.0,
                           "farads": 10e-15},
        "stages": filter_step.stages("reference", [ONE] * 4,
                                     [round(value / 10e-15) for value in farads], [5, 7]),
    }


def test_sequences_of_the_ideal_reference_network_against_ngspice(tmp_path):
    from microsizer import ngspice
    sizing = _ideal_reference()
    tone = 240e6
    deck = netlist.phase_deck(sizing, [tone], "ideal reference network against the nodal model",
                              ideal=True)
    found = ngspice.run(deck, tmp_path, figures=netlist.phase_figures(sizing, [tone]))
    simulated = model.residuals(netlist.phasors(found, 0))
    predicted = model.sequences(sizing, tone, body_farads=0.0)
    assert simulated[-3] > 0.03
    for order, value in predicted.items():
        assert simulated[order] == pytest.approx(value, abs=1e-4)


# -----------------------------------------------------------------------------
# Figures of the study
# -----------------------------------------------------------------------------

def test_doubling_image_of_reference_far_larger_at_240(block, studied):
    interpolating = _row(study.corner_rows(block, studied["interpolating"]), "tt", 240e6)
    reference = _row(study.corner_rows(block, studied["reference"]), "tt", 240e6)
    assert reference["sequences"]["-3"] > 4.0 * interpolating["sequences"]["-3"]
    assert reference["sequences"]["-3"] > 0.03


def test_reference_misses_and_interpolating_meets_the_phase_budget(result):
    topologies = result["topologies"]
    assert topologies["reference"]["worst_err"]["value"] > 2.0
    assert topologies["interpolating"]["worst_err"]["value"] < 1.0


def test_rows_cover_every_locked_corner_and_tone(block, case):
    rows = study.corner_rows(block, case)
    assert [(row["corner"], row["fif"]) for row in rows] == [
        (corner["name"], tone) for corner in block.corners for tone in block.tones]
    assert set(rows[0]["sequences"]) == {str(order) for order in study.ORDERS}


def test_missing_corner_factor_fails(block, case):
    broken = copy.deepcopy(case)
    del broken["choice"]["corner_factors"]["ss_hot"]["body_farads"]
    with pytest.raises(study.StudyError, match="corner_factors.ss_hot"):
        study.corner_rows(block, broken)


def test_worst_picks_the_greatest_in_both_orders():
    low = {"corner": "tt", "err_deg": 0.2}
    high = {"corner": "ff_cold", "err_deg": 0.9}
    assert study.worst([low, high], "err_deg") is high
    assert study.worst([high, low], "err_deg") is high


def test_worst_of_nothing_or_not_a_number_fails():
    with pytest.raises(study.StudyError, match="no figures"):
        study.worst([], "err_deg")
    with pytest.raises(study.StudyError, match="ss_hot"):
        study.worst([{"corner": "tt", "err_deg": 0.2},
                     {"corner": "ss_hot", "err_deg": float("nan")}], "err_deg")
    with pytest.raises(study.StudyError, match="not a number"):
        study.worst([{"corner": "tt"}], "err_deg")


# -----------------------------------------------------------------------------
# Written files
# -----------------------------------------------------------------------------

def test_signoff_config_runs_the_phase_bench_on_the_study_schematic(block):
    text = study.signoff_config(block, "reference", "build/study/reference/ppf8_filter.spice")
    assert text.splitlines()[0].startswith("# signoff.toml: written by microsizer study")
    config = tomllib.loads(text)
    assert config["include"] == "signoff/ppf8.limits.toml"
    assert config["name"] == "ppf8_study_reference"
    assert config["library"] == {"cells": ["ppf8_filter"],
                                 "schematic": "build/study/reference/{cell}.spice"}
    assert config["bench"] == [{"name": "phase", "deck": "benches/phase.sp",
                                "post": ".venv/bin/python benches/phase_post.py"}]
    assert not any(name.startswith("fault") for name in config)


def test_phase_bench_fits_the_ports_of_the_cell():
    line = next(line for line in (ROOT / "benches" / "phase.sp").read_text().splitlines()
                if line.startswith("xdut"))
    assert line.split()[-1] == filter_step.CELL
    assert len(line.split()) - 2 == len(filter_step.PORTS)


def test_written_files_name_their_generator(block, studied, result, tmp_path):
    written = study.write(block, studied, result, tmp_path)
    names = sorted(path.relative_to(tmp_path).as_posix() for path in written)
    assert names == ["interpolating/filter.json", "interpolating/ppf8_filter.spice",
                     "interpolating/signoff.toml", "reference/filter.json",
                     "reference/ppf8_filter.spice", "reference/signoff.toml", "study.json"]
    for path in written:
        first = path.read_text().splitlines()[0 if path.suffix != ".json" else 1]
        assert "written by microsizer" in first
    schematic = tomllib.loads((tmp_path / "reference" / "signoff.toml").read_text())
    assert schematic["library"]["schematic"] == str(tmp_path.resolve() / "reference"
                                                    / "{cell}.spice")
    assert sizing_file.read(tmp_path / "reference" / "filter.json")["stages"] \
        == studied["reference"]["stages"]
    corners = [corner["name"] for corner in block.corners]
    sizing_file.read(tmp_path / "interpolating" / "filter.json", corners)
    assert not list(tmp_path.rglob(".*.tmp"))
    assert study.read_study(tmp_path / "study.json")["topologies"].keys() == {
        "interpolating", "reference"}


# -----------------------------------------------------------------------------
# Phase bench runs beside the model
# -----------------------------------------------------------------------------

def _logs(block, studied, result, folder):
    study.write(block, studied, result, folder)
    for topology, sizing in studied.items():
        for row in result["topologies"][topology]["figures"]:
            options = study._corner_options(block, sizing, row["corner"])
            phasors = model.solve(sizing, row["fif"], **options)
            log = study.run_log(folder, topology, row["corner"], row["fif"])
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("".join(f"re{index} = {value.real:.10e}\nim{index} = {value.imag:.10e}\n"
                                   for index, value in enumerate(phasors)))


def test_simulated_figures_beside_the_model(block, studied, result, tmp_path):
    _logs(block, studied, result, tmp_path)
    rows = study.simulated(result, tmp_path)
    assert len(rows) == 2 * len(block.corners) * len(block.tones)
    for row in rows:
        assert row["simulated_err_deg"] == pytest.approx(row["predicted_err_deg"], abs=1e-6)
        assert row["simulated_sequences"]["-3"] == pytest.approx(
            row["predicted_sequences"]["-3"], abs=1e-8)
    assert "worst simulated reference" in "\n".join(study.simulated_report(rows))


def test_missing_or_garbled_run_log_fails(block, studied, result, tmp_path):
    _logs(block, studied, result, tmp_path)
    log = study.run_log(tmp_path, "reference", "ss_hot", 240e6)
    log.write_text(log.read_text().replace("im3 =", "im 3 ="))
    with pytest.raises(study.StudyError, match="im3"):
        study.simulated(result, tmp_path)
    log.unlink()
    with pytest.raises(study.StudyError, match="not found"):
        study.simulated(result, tmp_path)


def test_missing_or_garbled_study_summary_fails(result, tmp_path):
    path = tmp_path / "study.json"
    with pytest.raises(study.StudyError, match="not found"):
        study.read_study(path)
    path.write_text("{ not json")
    with pytest.raises(study.StudyError, match="not valid JSON"):
        study.read_study(path)
    broken = copy.deepcopy(result)
    del broken["topologies"]["reference"]["figures"][2]["spread_db"]
    path.write_text(json.dumps(broken))
    with pytest.raises(study.StudyError, match=r"reference\.figures\[2\]\.spread_db"):
        study.read_study(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _project(tmp_path, text=None):
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    (tmp_path / "specs" / "ppf8.toml").write_text(
        (ROOT / "specs" / "ppf8.toml").read_text() if text is None else text)


def test_missing_specification_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "specs/nothing.toml"]) == 1
    assert "specification not found" in capsys.readouterr().err


def test_garbled_specification_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path, "[block\nname = ")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "specs/ppf8.toml"]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_landed_sizing_fails_before_any_kit_run(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "specs/ppf8.toml"]) == 1
    assert "filter.json: sizing file not found" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_garbled_landed_sizing_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    landed = tmp_path / "build" / "ppf8" / "filter.json"
    landed.parent.mkdir(parents=True)
    landed.write_text(CASE.read_text()[:200])
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "specs/ppf8.toml"]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert not (tmp_path / "build" / "study").exists()


def test_simulated_without_study_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "specs/ppf8.toml", "--simulated"]) == 1
    assert "run microsizer study first" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Model against bench
# -----------------------------------------------------------------------------

def _pair(model_deg, bench_deg, model_db, bench_db):
    return {"topology": "reference", "corner": "tt", "fif": 240e6,
            "predicted_err_deg": model_deg, "simulated_err_deg": bench_deg,
            "predicted_spread_db": model_db, "simulated_spread_db": bench_db}


@pytest.mark.parametrize("model_deg, bench_deg", [(2.279, 2.298), (2.298, 2.279)])
def test_model_just_within_the_bench_agrees(model_deg, bench_deg):
    tolerance = {"err_deg": 0.02, "spread_db": 0.01}
    assert study.disagreements([_pair(model_deg, bench_deg, 0.220, 0.229)], tolerance) == []


@pytest.mark.parametrize("model_deg, bench_deg", [(2.279, 2.300), (2.300, 2.279)])
def test_model_just_past_the_bench_disagrees(model_deg, bench_deg):
    tolerance = {"err_deg": 0.02, "spread_db": 0.01}
    found = study.disagreements([_pair(model_deg, bench_deg, 0.220, 0.231)], tolerance)
    assert [item[3] for item in found] == ["err_deg", "spread_db"]


def test_unreadable_figure_disagrees():
    tolerance = {"err_deg": 0.02, "spread_db": 0.01}
    found = study.disagreements([_pair(float("nan"), 2.279, 0.220, 0.220)], tolerance)
    assert [item[3] for item in found] == ["err_deg"]
