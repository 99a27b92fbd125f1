# -----------------------------------------------------------------------------
# test_spread.py  Block current over mismatch samples
# -----------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from microsizer import cli, spec
from microsizer.buffer import spread
from microsizer.buffer.spread import SpreadError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
RUNS = CASES / "buffermc_runs"
SIZING = CASES / "buffermc_sizing.json"
CORNERS = ["tt", "ss_hot_low_passives"]
SAMPLES = 3
TOLERANCE = spec.load(ROOT / "specs" / "ppf8.toml").buffer["sigma_pct"] / 100

# Sample values of the case runs, by corner, and their sample sigma
VALUES = {"tt": [4.0, 4.2, 3.8], "ss_hot_low_passives": [5.6, 6.0, 5.8]}
SIGMA = 0.2


def _copy_runs(folder):
    """The case runs in folder. git ignores *.log, so the logs are kept as run.log.in."""
    shutil.copytree(RUNS, folder)
    for path in folder.rglob("run.log.in"):
        path.rename(path.with_name("run.log"))
    return folder


def _run(folder, corner, sample):
    return folder / "spec" / "dc" / f"{corner}_sample_{sample}"


def _set_values(folder, corner, values):
    for sample, value in enumerate(values, start=1):
        log = _run(folder, corner, sample) / "run.log"
        log.write_text(re.sub(r"^idd_ma = .*$", f"idd_ma = {value}", log.read_text(),
                              flags=re.MULTILINE))


@pytest.fixture
def runs(tmp_path):
    return _copy_runs(tmp_path / "runs")


# -----------------------------------------------------------------------------
# Reader of the runs
# -----------------------------------------------------------------------------

def test_case_runs_are_read_in_sample_order(runs):
    assert spread.read(runs, CORNERS, SAMPLES) == VALUES


def test_nominal_runs_are_passed_over(runs):
    shutil.rmtree(runs / "spec" / "dc" / "tt_vdd_1.8")
    assert spread.read(runs, CORNERS, SAMPLES) == VALUES


def test_missing_sample_fails(runs):
    shutil.rmtree(_run(runs, "tt", 2))
    with pytest.raises(SpreadError, match="tt lacks sample 2 of 3"):
        spread.read(runs, CORNERS, SAMPLES)


def test_extra_sample_fails(runs):
    shutil.copytree(_run(runs, "tt", 3), _run(runs, "tt", 4))
    with pytest.raises(SpreadError, match="tt has sample 4 beyond the 3 of the specification"):
        spread.read(runs, CORNERS, SAMPLES)


def test_sample_zero_fails(runs):
    shutil.copytree(_run(runs, "tt", 3), _run(runs, "tt", 0))
    with pytest.raises(SpreadError, match="tt has sample 0 beyond"):
        spread.read(runs, CORNERS, SAMPLES)


def test_sample_number_with_a_leading_zero_fails(runs):
    shutil.copytree(_run(runs, "tt", 3), runs / "spec" / "dc" / "tt_sample_03")
    with pytest.raises(SpreadError, match="sample number 03"):
        spread.read(runs, CORNERS, SAMPLES)


def test_corner_without_samples_fails(runs):
    with pytest.raises(SpreadError, match="ff_cold lacks sample 1 to 3 of 3"):
        spread.read(runs, CORNERS + ["ff_cold"], SAMPLES)


def test_samples_of_another_corner_fail(runs):
    with pytest.raises(SpreadError, match="samples at ss_hot_low_passives, which is not one of "
                                          "tt"):
        spread.read(runs, ["tt"], SAMPLES)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(SpreadError, match="no runs of the dc bench"):
        spread.read(tmp_path, CORNERS, SAMPLES)


@pytest.mark.parametrize("line, message", [
    ("idd_ma = 4.0x", "cannot read 'idd_ma = 4.0x'"),
    ("idd_ma = nan", "cannot read"),
    ("idd_ma = inf", "cannot read"),
    ("idd_ma =", "cannot read"),
    ("idd_ma = 4.0 mA", "cannot read"),
    ("idd_ma: no such vector", "cannot read"),
    ("idd_ma = 4.0\nidd_ma = 4.0", "idd_ma is printed 2 times"),
    ("", "no idd_ma figure"),
    ("idd_max = 4.0", "no idd_ma figure"),
])
def test_garbled_or_missing_figure_fails(runs, line, message):
    log = _run(runs, "ss_hot_low_passives", 2) / "run.log"
    log.write_text(re.sub(r"^idd_ma = .*$", line, log.read_text(), flags=re.MULTILINE))
    with pytest.raises(SpreadError, match=re.escape(message)):
        spread.read(runs, CORNERS, SAMPLES)


def test_missing_log_fails(runs):
    (_run(runs, "tt", 1) / "run.log").unlink()
    with pytest.raises(SpreadError, match="log of the run not found"):
        spread.read(runs, CORNERS, SAMPLES)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param vdd=1.8", ".param vdd=1.62"),
     "run at vdd 1.62 V, not 1.8 V"),
    (lambda text: text.replace(".param vdd=1.8", ".param vdd=1.98", 1),
     "the deck sets vdd to 1.98, 1.8"),
    (lambda text: text.replace(".param vdd=1.8", ".param vdd=1.81"),
     "run at vdd 1.81 V, not 1.8 V"),
    (lambda text: text.replace(".param vdd=1.8", ".param vdd={1.8}"), "cannot read vdd"),
    (lambda text: text.replace(".param vdd=1.8", ""), "the deck sets no vdd"),
])
def test_run_at_another_vdd_fails(runs, edit, message):
    deck = _run(runs, "tt", 3) / "run.sp"
    deck.write_text(edit(deck.read_text()))
    with pytest.raises(SpreadError, match=re.escape(message)):
        spread.read(runs, CORNERS, SAMPLES)


def test_vdd_among_other_parameters_is_read(runs):
    deck = _run(runs, "tt", 3) / "run.sp"
    deck.write_text(deck.read_text().replace(".param vdd=1.8", ".PARAM temp_c=27 VDD = 1.8"))
    assert spread.read(runs, CORNERS, SAMPLES) == VALUES


def test_missing_deck_fails(runs):
    (_run(runs, "tt", 2) / "run.sp").unlink()
    with pytest.raises(SpreadError, match="deck of the run not found"):
        spread.read(runs, CORNERS, SAMPLES)


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

def _predicted():
    return json.loads(SIZING.read_text())["predicted"]


def test_predictions_are_read_at_the_named_corners():
    found = spread.predictions(_predicted(), CORNERS, "buffer.json")
    assert found == {"tt": {"idd_1v8_ma": 3.95, "idd_sigma_ma": 0.2, "idd_worst_ma": 4.25},
                     "ss_hot_low_passives": {"idd_1v8_ma": 5.75, "idd_sigma_ma": 0.2,
                                             "idd_worst_ma": 6.2}}


def test_corner_without_a_prediction_fails():
    entries = [entry for entry in _predicted() if entry["corner"] != "ss_hot_low_passives"]
    with pytest.raises(SpreadError, match="buffer.json: no predicted row for ss_hot_low_passives"):
        spread.predictions(entries, CORNERS, "buffer.json")


@pytest.mark.parametrize("key", spread.PREDICTED)
def test_missing_key_is_named_with_file_and_row(key):
    entries = _predicted()
    del entries[2][key]
    with pytest.raises(SpreadError, match=re.escape(f"buffer.json: predicted row 2 "
                                                    f"(ss_hot_low_passives) has no {key}")):
        spread.predictions(entries, CORNERS, "buffer.json")


@pytest.mark.parametrize("value", [0.0, -0.2, "0.2", None, True, float("nan")])
def test_bad_predicted_sigma_fails(value):
    entries = _predicted()
    entries[0]["idd_sigma_ma"] = value
    with pytest.raises(SpreadError, match=r"predicted row 0 \(tt\) idd_sigma_ma is .*, not a "
                                          r"positive number"):
        spread.predictions(entries, CORNERS, "buffer.json")


@pytest.mark.parametrize("entries, message", [
    ({"tt": {}}, "predicted is not a list"),
    ([{"vdd": 1.8}], "predicted row 0 names no corner"),
    (["tt"], "predicted row 0 names no corner"),
    (_predicted() + [_predicted()[0]], "predicted row 3 repeats corner tt"),
])
def test_garbled_predictions_fail(entries, message):
    with pytest.raises(SpreadError, match=re.escape(message)):
        spread.predictions(entries, CORNERS, "buffer.json")


# -----------------------------------------------------------------------------
# Summary and comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst, least", [
    ([3.0, 4.0], (4.0, 2), (3.0, 1)),
    ([4.0, 3.0], (4.0, 1), (3.0, 2)),
    ([3.5, 3.0, 4.0], (4.0, 3), (3.0, 2)),
    ([4.0, 3.0, 3.5], (4.0, 1), (3.0, 2)),
])
def test_worst_is_the_greatest_and_least_the_least_in_either_order(values, worst, least):
    found = spread.summary(values)
    assert (found["worst"], found["worst_sample"]) == worst
    assert (found["least"], found["least_sample"]) == least


def test_sigma_has_one_degree_of_freedom_taken():
    found = spread.summary([3.0, 4.0])
    assert found["mean"] == pytest.approx(3.5)
    assert found["sigma"] == pytest.approx(0.5 ** 0.5)


def test_one_sample_gives_no_sigma():
    with pytest.raises(SpreadError, match="1 samples give no sigma"):
        spread.summary([4.0])


def _predicted_sigma(sigma):
    return {corner: {"idd_1v8_ma": 4.0, "idd_sigma_ma": sigma, "idd_worst_ma": 4.2}
            for corner in CORNERS}


@pytest.mark.parametrize("predicted, within", [
    (SIGMA / (1 + TOLERANCE) * 0.999, False),
    (SIGMA / (1 + TOLERANCE) * 1.001, True),
    (SIGMA, True),
    (SIGMA / (1 - TOLERANCE) * 0.999, True),
    (SIGMA / (1 - TOLERANCE) * 1.001, False),
])
def test_sigma_tolerance_edges(predicted, within):
    rows = spread.judge(_predicted_sigma(predicted), VALUES, TOLERANCE, 4.3, 6.5)
    sigma = [row for row in rows if row["check"] == "sigma"]
    assert [row["within"] for row in sigma] == [within, within]
    assert all(row["value"] == pytest.approx(SIGMA) for row in sigma)


def test_tolerance_catches_a_factor_of_two():
    for predicted in (SIGMA / 2, 2 * SIGMA):
        rows = spread.judge(_predicted_sigma(predicted), VALUES, TOLERANCE, 4.3, 6.5)
        assert not any(row["within"] for row in rows if row["check"] == "sigma")


@pytest.mark.parametrize("values", [[4.31, 4.0], [4.0, 4.31]])
def test_typical_budget_holds_the_greatest_sample_in_either_order(values):
    simulated = {"tt": values, "ss_hot_low_passives": [5.0, 5.2]}
    rows = spread.judge(_predicted_sigma(0.2), simulated, TOLERANCE, 4.3, 6.5)
    typical = next(row for row in rows if row["check"] == "current_ma")
    assert (typical["value"], typical["sample"], typical["within"]) == (
        4.31, values.index(4.31) + 1, False)


@pytest.mark.parametrize("values", [[6.51, 6.3], [6.3, 6.51]])
def test_corner_budget_holds_the_greatest_sample_in_either_order(values):
    simulated = {"tt": [4.0, 4.2], "ss_hot_low_passives": values}
    rows = spread.judge(_predicted_sigma(0.2), simulated, TOLERANCE, 4.3, 6.5)
    corner = next(row for row in rows if row["corner"] == "ss_hot_low_passives"
                  and row["check"] == "current_max_ma")
    assert (corner["value"], corner["within"]) == (6.51, False)


def test_tt_is_held_to_both_budgets():
    rows = spread.judge(_predicted_sigma(0.15), {"tt": [6.51, 6.3]}, TOLERANCE, 4.3, 6.5)
    assert [(row["check"], row["within"]) for row in rows] == [
        ("sigma", True), ("current_ma", False), ("current_max_ma", False)]


def test_no_tt_corner_fails():
    with pytest.raises(SpreadError, match="no mismatch corner is tt"):
        spread.judge(_predicted_sigma(0.2), {"ss_hot_low_passives": [5.0, 5.2]}, TOLERANCE,
                     4.3, 6.5)


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with the case runs and predictions, at 3 samples."""
    for folder in ("specs", "signoff", "build/ppf8", "build/buffer"):
        (tmp_path / folder).mkdir(parents=True)
    text = (ROOT / "specs" / "ppf8.toml").read_text()
    text = text.replace("mismatch_samples = 40", f"mismatch_samples = {SAMPLES}")
    (tmp_path / "specs" / "ppf8.toml").write_text(text)
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    shutil.copy(SIZING, tmp_path / "build" / "ppf8" / "buffer.json")
    _copy_runs(tmp_path / "build" / "buffer" / "mismatch")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _step(capsys):
    status = cli.main(["buffermc", "specs/ppf8.toml"])
    return status, capsys.readouterr().out


def test_case_passes(project, capsys):
    status, output = _step(capsys)
    assert status == 0
    lines = output.splitlines()
    assert lines[-1] == "BUFFER MISMATCH PASS"
    assert re.search(r"^tt\s+3\.950\s+0\.200\s+4\.250\s+4\.000\s+0\.200\s+4\.200\s+3\.800"
                     r"\s+2\s+3$", output, flags=re.MULTILINE)
    assert re.search(r"^ss_hot_low_passives\s+5\.750\s+0\.200\s+6\.200\s+5\.800\s+0\.200"
                     r"\s+6\.000\s+5\.600\s+2\s+1$", output, flags=re.MULTILINE)
    assert "worst 4.200 mA (sample 2) against budget.current_ma 4.3 mA, within" in output


def _shift(project, corner, offset):
    runs = project / "build" / "buffer" / "mismatch"
    _set_values(runs, corner, [round(value + offset, 6) for value in VALUES[corner]])


@pytest.mark.parametrize("corner, offset, message", [
    ("tt", 0.101, f"{'tt':20s} worst 4.301 mA (sample 2) against budget.current_ma 4.3 mA, "
                  "OUTSIDE"),
    ("ss_hot_low_passives", 0.501, f"{'ss_hot_low_passives':20s} worst 6.501 mA (sample 2) "
                                   "against budget.current_max_ma 6.5 mA, OUTSIDE"),
])
def test_worst_just_past_a_budget_fails(project, capsys, corner, offset, message):
    _shift(project, corner, offset)
    status, output = _step(capsys)
    assert status == 1
    assert message in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, 1 of 5 checks failed"


@pytest.mark.parametrize("corner, offset", [("tt", 0.099), ("ss_hot_low_passives", 0.499)])
def test_worst_just_within_a_budget_passes(project, capsys, corner, offset):
    _shift(project, corner, offset)
    status, output = _step(capsys)
    assert status == 0
    assert output.splitlines()[-1] == "BUFFER MISMATCH PASS"


def _predict_sigma(project, corner, sigma):
    path = project / "build" / "ppf8" / "buffer.json"
    data = json.loads(path.read_text())
    next(entry for entry in data["predicted"] if entry["corner"] == corner)["idd_sigma_ma"] = sigma
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("sigma, error", [
    (SIGMA / (1 + TOLERANCE) * 0.999, "+30.1 %"),
    (SIGMA / (1 - TOLERANCE) * 1.001, "-30.1 %"),
])
def test_sigma_just_past_the_tolerance_fails(project, capsys, sigma, error):
    _predict_sigma(project, "ss_hot_low_passives", sigma)
    status, output = _step(capsys)
    assert status == 1
    assert re.search(rf"^ss_hot_low_passives\s+sigma 0\.200 mA against \d\.\d+ mA predicted, "
                     rf"{re.escape(error)}, OUTSIDE 30 %$", output, flags=re.MULTILINE)
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, 1 of 5 checks failed"


@pytest.mark.parametrize("sigma", [SIGMA / (1 + TOLERANCE) * 1.001,
                                   SIGMA / (1 - TOLERANCE) * 0.999])
def test_sigma_just_within_the_tolerance_passes(project, capsys, sigma):
    _predict_sigma(project, "tt", sigma)
    status, output = _step(capsys)
    assert status == 0


def _spec_edit(project, old, new):
    path = project / "specs" / "ppf8.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    (f"mismatch_samples = {SAMPLES}", "mismatch_samples = 4", "tt lacks sample 4 of 4"),
    (f"mismatch_samples = {SAMPLES}", "mismatch_samples = 2",
     "tt has sample 3 beyond the 2 of the specification"),
    ('mismatch_corners = ["tt", "ss_hot_low_passives"]', 'mismatch_corners = ["tt"]',
     "samples at ss_hot_low_passives, which is not one of tt"),
    ('mismatch_corners = ["tt", "ss_hot_low_passives"]',
     'mismatch_corners = ["tt", "ss_hot_low_passives", "ss_hot"]', "ss_hot lacks sample 1 to 3"),
])
def test_runs_that_differ_from_the_specification_fail(project, capsys, old, new, message):
    _spec_edit(project, old, new)
    status, output = _step(capsys)
    assert status == 1
    assert message in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, nothing compared"


def test_missing_prediction_key_fails_the_step(project, capsys):
    path = project / "build" / "ppf8" / "buffer.json"
    data = json.loads(path.read_text())
    del data["predicted"][0]["idd_worst_ma"]
    path.write_text(json.dumps(data))
    status, output = _step(capsys)
    assert status == 1
    assert "build/ppf8/buffer.json: predicted row 0 (tt) has no idd_worst_ma" in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, nothing compared"


def test_missing_sizing_fails_the_step(project, capsys):
    (project / "build" / "ppf8" / "buffer.json").unlink()
    status, output = _step(capsys)
    assert status == 1
    assert "buffer sizing not found" in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, nothing compared"


def test_missing_runs_fail_the_step(project, capsys):
    shutil.rmtree(project / "build" / "buffer" / "mismatch")
    status, output = _step(capsys)
    assert status == 1
    assert "no runs of the dc bench" in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, nothing compared"


def test_garbled_figure_fails_the_step(project, capsys):
    _set_values(project / "build" / "buffer" / "mismatch", "tt", [4.0, "4,2", 3.8])
    status, output = _step(capsys)
    assert status == 1
    assert "cannot read 'idd_ma = 4,2'" in output
    assert output.splitlines()[-1] == "BUFFER MISMATCH FAIL, nothing compared"
