# -----------------------------------------------------------------------------
# test_supply.py  Supply-sweep predictions against the supply bench
# -----------------------------------------------------------------------------

import copy
import json
import re
import shutil
from pathlib import Path

import pytest

from microsizer import cli
from microsizer.buffer import sizing, supply
from microsizer.buffer.supply import SupplyError

ROOT      = Path(__file__).resolve().parents[2]
CASES     = ROOT / "tests" / "cases"
LOG       = (CASES / "supply_run.txt").read_text()
PREDICTED = json.loads((CASES / "supply_buffer.json").read_text())
CORNERS   = ("tt", "ss_low_passives")
TOLERANCE = 0.1

# Figures of the case at tt, in volts
MREF3 = {"vds": 1.25, "vdsat": 0.25}
DEVICES = ("bias.Mref2", "bias.Mref3", "bias.Mservo_tail", "buffer.Mp", "buffer.Mservo_tail")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def _log(**changes):
    """The case log with figures replaced, or removed where the value is None."""
    text = LOG
    for name, value in changes.items():
        pattern = re.compile(rf"^{name}\s*=.*$\n", re.MULTILINE)
        assert pattern.search(text), name
        text = pattern.sub("" if value is None else f"{name} = {value}\n", text)
    return text


def _data():
    return copy.deepcopy(PREDICTED)


def _row(data, corner="tt"):
    return next(row for row in data["predicted"] if row["corner"] == corner)


def _device(data, device, corner="tt"):
    return next(entry for entry in _row(data, corner)["headroom"] if entry["device"] == device)


def _write(folder, data=None, logs=None):
    """A run folder of signoff sim and a buffer sizing file under folder."""
    runs = folder / "build" / "buffer" / "crossings" / "supply" / "spec" / "supply"
    for corner, text in (logs if logs is not None else {name: LOG for name in CORNERS}).items():
        (runs / corner).mkdir(parents=True)
        if text is not None:
            (runs / corner / "run.log").write_text(text)
    path = folder / "build" / "ppf8" / "buffer.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data if data is not None else PREDICTED))
    return runs.parents[1], path


def _compare(tmp_path, data=None, logs=None):
    folder, path = _write(tmp_path, data, logs)
    runs = supply.read_runs(folder)
    return supply.compare(runs, supply.predictions(sizing.read(path), path, list(runs)),
                          TOLERANCE)


def _one(rows, figure, corner="tt"):
    found = [row for row in rows if row["figure"] == figure and row["corner"] == corner]
    assert len(found) == 1, figure
    return found[0]


@pytest.fixture
def step(tmp_path, monkeypatch, capsys):
    """The buffersupply step in a copy of the project with the case's runs and sizing."""
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "specs" / "ppf8.toml", tmp_path / "specs")
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)

    def run(data=None, logs=None, write=True):
        if write:
            _write(tmp_path, data, logs)
        status = cli.main(["buffersupply", "specs/ppf8.toml"])
        return status, capsys.readouterr().out.splitlines()

    return run


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

def test_case_passes(step):
    status, lines = step()
    assert status == 0
    assert lines[-1] == "BUFFER SUPPLY PASS"
    assert lines[1].startswith("tolerances: currents 10 %, pair change 25 % or 0.5 pt "
                               "(percentage points), vds 15 % or 20 mV, vdsat 20 % or 10 mV")
    least = [line for line in lines if " least margin " in line]
    assert len(least) == 2
    assert all("predicted buffer.Mservo_tail, bench buffer.Mservo_tail" in line
               for line in least)
    assert any(line.startswith("ss_low_passives") and "bias.Mst2 start-up switch: vds 369.9 mV"
               in line for line in lines)
    assert not any("OUTSIDE" in line for line in lines)


def test_figure_outside_fails_the_step(step):
    data = _data()
    _row(data, "ss_low_passives")["idd_1v98_ma"] = 3.3 * 1.11
    status, lines = step(data)
    assert status == 1
    outside = [line for line in lines if "OUTSIDE" in line]
    assert len(outside) == 1
    assert outside[0].startswith("ss_low_passives") and "idd at 1.98 V" in outside[0]
    assert re.fullmatch(r"BUFFER SUPPLY FAIL, 1 of \d+ figures outside the tolerance", lines[-1])


@pytest.mark.parametrize("logs, data, message", [
    ({}, None, "no runs of the supply bench found"),
    ({"tt": LOG, "ss_low_passives": None}, None, "ss_low_passives/run.log not found"),
    ({"tt": LOG, "ss_low_passives": _log(reference_1v98_ua=None)}, None,
     "ss_low_passives: figure reference_1v98_ua missing from the bench's run.log"),
    ({"tt": _log(idd_1v8_ma="3.2x")}, None, "tt/run.log:20: cannot read idd_1v8_ma from '3.2x'"),
    ({"tt": LOG, "ff_cold": LOG}, None,
     "ff_cold: the bench ran there, but build/ppf8/buffer.json holds no prediction there"),
])
def test_unreadable_runs_fail_the_step(step, logs, data, message):
    status, lines = step(data, logs)
    assert status == 1
    assert message in lines[-2]
    assert lines[-1] == "BUFFER SUPPLY FAIL"


def test_missing_sizing_fails_the_step(step, tmp_path):
    _write(tmp_path)
    (tmp_path / "build" / "ppf8" / "buffer.json").unlink()
    status, lines = step(write=False)
    assert status == 1
    assert "buffer sizing not found" in lines[-2]
    assert lines[-1] == "BUFFER SUPPLY FAIL"


def test_missing_key_names_the_file_row_and_key(step):
    data = _data()
    del _row(data, "ss_low_passives")["reference_1v8_ua"]
    status, lines = step(data)
    assert status == 1
    assert lines[-2] == ("buffersupply: build/ppf8/buffer.json: predicted row ss_low_passives: "
                         "key reference_1v8_ua missing")
    assert lines[-1] == "BUFFER SUPPLY FAIL"


# -----------------------------------------------------------------------------
# Currents
# -----------------------------------------------------------------------------

CURRENTS = {"idd_1v62_ma": ("idd at 1.62 V", 3.1), "idd_1v8_ma": ("idd at 1.8 V", 3.2),
            "idd_1v98_ma": ("idd at 1.98 V", 3.3),
            "reference_1v62_ua": ("reference at 1.62 V", 38.5),
            "reference_1v8_ua": ("reference at 1.8 V", 39.0),
            "reference_1v98_ua": ("reference at 1.98 V", 39.5)}
EDGES = [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)]


@pytest.mark.parametrize("key", CURRENTS)
@pytest.mark.parametrize("factor, within", EDGES)
def test_current_just_either_side_of_the_tolerance(tmp_path, key, factor, within):
    figure, bench = CURRENTS[key]
    data = _data()
    _row(data)[key] = bench * factor
    rows = _compare(tmp_path, data)
    assert _one(rows, figure)["within"] is within
    assert _one(rows, figure, "ss_low_passives")["within"]
    assert sum(not row["within"] for row in rows) == (0 if within else 1)


@pytest.mark.parametrize("key, figure, bench", [("pair_1v62_ma", "pair at 1.62 V", 1.2),
                                                ("pair_1v8_ma", "pair at 1.8 V", 1.25)])
@pytest.mark.parametrize("factor, within", EDGES)
def test_pair_current_just_either_side_of_the_tolerance(tmp_path, key, figure, bench, factor,
                                                        within):
    data = _data()
    _row(data)[key] = bench * factor
    rows = _compare(tmp_path, data)
    assert _one(rows, f"bufp {figure}")["within"] is within
    assert _one(rows, f"bufn {figure}")["within"] is within


@pytest.mark.parametrize("name, factor, within", [
    ("pairp", 1.0999, True), ("pairp", 1.1001, False), ("pairn", 0.9001, True),
    ("pairn", 0.8999, False)])
def test_each_buffer_is_held_to_the_pair_prediction(tmp_path, name, factor, within):
    rows = _compare(tmp_path, logs={"tt": _log(**{f"{name}_1v8_ma": 1.25 / factor})})
    label = {"pairp": "bufp", "pairn": "bufn"}[name]
    other = {"pairp": "bufn", "pairn": "bufp"}[name]
    assert _one(rows, f"{label} pair at 1.8 V")["within"] is within
    assert _one(rows, f"{other} pair at 1.8 V")["within"]


# A quarter of the case's -4 % is 1 point. At -1 % the floor of 0.5 points holds.
@pytest.mark.parametrize("bench, allowed", [(-4.0, 1.0), (-1.0, 0.5)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, within", [(-1e-3, True), (1e-3, False)])
def test_pair_change_just_either_side_of_the_tolerance(tmp_path, bench, allowed, sign, past,
                                                       within):
    shift = sign * (allowed + past)
    data = _data()
    _row(data)["pair_1v62_ma"] = 1.25 * (1 + (bench + shift) / 100)
    logs = {"tt": _log(pairp_change_pct=bench, pairn_change_pct=bench), "ss_low_passives": LOG}
    rows = _compare(tmp_path, data, logs)
    for buffer in ("bufp", "bufn"):
        row = _one(rows, f"{buffer} pair change")
        assert row["predicted"] == pytest.approx(bench + shift)
        assert row["allowed"] == pytest.approx(allowed)
        assert row["within"] is within


@pytest.mark.parametrize("change", [-8.0, -2.0, 4.0])
def test_pair_change_doubled_halved_or_swapped_is_caught(tmp_path, change):
    data = _data()
    _row(data)["pair_1v62_ma"] = 1.25 * (1 + change / 100)
    rows = _compare(tmp_path, data)
    assert not _one(rows, "bufp pair change")["within"]


@pytest.mark.parametrize("name", ["pairp", "pairn"])
def test_pair_change_of_each_buffer(tmp_path, name):
    logs = {"tt": _log(**{f"{name}_change_pct": -5.5}), "ss_low_passives": LOG}
    rows = _compare(tmp_path, logs=logs)
    label = {"pairp": "bufp", "pairn": "bufn"}[name]
    other = {"pairp": "bufn", "pairn": "bufp"}[name]
    assert not _one(rows, f"{label} pair change")["within"]
    assert _one(rows, f"{other} pair change")["within"]


def test_bench_current_not_positive_fails(tmp_path):
    with pytest.raises(SupplyError, match="tt: bench idd at 1.8 V of 0 mA is not positive"):
        _compare(tmp_path, logs={"tt": _log(idd_1v8_ma=0.0)})


def test_predicted_pair_current_not_positive_fails(tmp_path):
    data = _data()
    _row(data)["pair_1v8_ma"] = 0.0
    with pytest.raises(SupplyError, match="predicted pair current at 1.8 V is not positive"):
        _compare(tmp_path, data)


# -----------------------------------------------------------------------------
# Headroom
# -----------------------------------------------------------------------------

def test_allowance_takes_the_larger_of_fraction_and_floor():
    assert supply.allowance((0.15, 0.02), 1.0) == pytest.approx(0.15)
    assert supply.allowance((0.15, 0.02), 0.1) == pytest.approx(0.02)
    assert supply.allowance((0.15, 0.02), -1.0) == pytest.approx(0.15)


@pytest.mark.parametrize("key, allowed", [("vds", 0.1875), ("vdsat", 0.05)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, within", [(-1e-4, True), (1e-4, False)])
def test_fraction_just_either_side(tmp_path, key, allowed, sign, past, within):
    data = _data()
    _device(data, "bias.Mref3")[key] = MREF3[key] + sign * (allowed + past)
    rows = _compare(tmp_path, data)
    assert _one(rows, f"bias.Mref3 {key}")["within"] is within
    assert _one(rows, "bias.Mref3 margin")["within"]


@pytest.mark.parametrize("key, figure, bench, floor", [
    ("vds", "bias_mref2_vds_mv", 0.1, 0.02), ("vdsat", "bias_mservo_tail_vdsat_mv", 0.04, 0.01)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, within", [(-1e-4, True), (1e-4, False)])
def test_floor_just_either_side(tmp_path, key, figure, bench, floor, sign, past, within):
    device = {"vds": "bias.Mref2", "vdsat": "bias.Mservo_tail"}[key]
    data = _data()
    entry = _device(data, device)
    entry[key] = bench + sign * (floor + past)
    entry["margin"] = (entry["vds"] - entry["vdsat"]) if key == "vds" else \
        (entry["vds"] - bench)
    rows = _compare(tmp_path, data, {"tt": _log(**{figure: 1e3 * bench}),
                                     "ss_low_passives": LOG})
    assert _one(rows, f"{device} {key}")["within"] is within


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, within", [(-1e-4, True), (1e-4, False)])
def test_margin_just_either_side_of_the_summed_allowance(tmp_path, sign, past, within):
    data = _data()
    _device(data, "bias.Mref3")["margin"] = 1.0 + sign * (0.1875 + 0.05 + past)
    rows = _compare(tmp_path, data)
    assert _one(rows, "bias.Mref3 margin")["within"] is within
    assert _one(rows, "bias.Mref3 vds")["within"]


MISTAKES = {
    "vds doubled":     lambda entry: entry.update(vds=2 * entry["vds"]),
    "vds halved":      lambda entry: entry.update(vds=entry["vds"] / 2),
    "vdsat doubled":   lambda entry: entry.update(vdsat=2 * entry["vdsat"]),
    "vdsat halved":    lambda entry: entry.update(vdsat=entry["vdsat"] / 2),
    "vds sense":       lambda entry: entry.update(vds=-entry["vds"]),
    "margin sense":    lambda entry: entry.update(margin=-entry["margin"]),
}


@pytest.mark.parametrize("mistake", MISTAKES)
@pytest.mark.parametrize("device", DEVICES)
def test_factor_of_two_and_swapped_sense_are_caught(tmp_path, device, mistake):
    data = _data()
    MISTAKES[mistake](_device(data, device, "ss_low_passives"))
    rows = _compare(tmp_path, data)
    key = mistake.split()[0]
    assert not _one(rows, f"{device} {key}", "ss_low_passives")["within"]
    assert all(row["within"] for row in rows if row["corner"] == "tt")


@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_in_both_orders(tmp_path, swap):
    # The case gives bias.Mservo_tail 150 mV and buffer.Mservo_tail 145 mV
    data = _data()
    logs = {"tt": LOG, "ss_low_passives": LOG}
    least, other = "buffer.Mservo_tail", "bias.Mservo_tail"
    if swap:
        _device(data, "buffer.Mservo_tail").update(vdsat=0.085, margin=0.155)
        logs["tt"] = _log(bufp_mservo_tail_vdsat_mv=85.0)
        least, other = other, least
    row = _one(_compare(tmp_path, data, logs), "least margin")
    assert row["note"] == f"predicted {least}, bench {least}"
    assert row["predicted"] == pytest.approx(150.0 if swap else 145.0)
    assert row["bench"] == pytest.approx(150.0 if swap else 145.0)
    assert row["within"]


@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_picked_apart_in_bench_and_prediction(tmp_path, swap):
    data = _data()
    logs = {"tt": LOG, "ss_low_passives": LOG}
    if swap:
        logs["tt"] = _log(bufp_mservo_tail_vdsat_mv=85.0)
    else:
        _device(data, "buffer.Mservo_tail").update(vdsat=0.085, margin=0.155)
    row = _one(_compare(tmp_path, data, logs), "least margin")
    predicted, bench = ("buffer.Mservo_tail", "bias.Mservo_tail") if swap else \
        ("bias.Mservo_tail", "buffer.Mservo_tail")
    assert row["note"] == f"predicted {predicted}, bench {bench}"
    assert row["predicted"] == pytest.approx(145.0 if swap else 150.0)
    assert row["bench"] == pytest.approx(150.0 if swap else 145.0)


@pytest.mark.parametrize("past, within", [(-1e-4, True), (1e-4, False)])
def test_least_margin_just_either_side(tmp_path, past, within):
    # buffer.Mservo_tail: 36 mV on its 240 mV vds and the 10 mV floor on 95 mV
    data = _data()
    _device(data, "buffer.Mservo_tail")["margin"] = 0.145 - (0.036 + 0.019 + past)
    row = _one(_compare(tmp_path, data), "least margin")
    assert row["allowed"] == pytest.approx(55.0)
    assert row["within"] is within


# -----------------------------------------------------------------------------
# Bench log
# -----------------------------------------------------------------------------

def test_log_figures_are_read_past_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    found = supply.read_log(path)
    assert len(found) == 36
    assert found["idd_1v62_ma"] == 3.1
    assert found["bufp_mservo_tail_vdsat_mv"] == 95.0


@pytest.mark.parametrize("changes, message", [
    ({"idd_1v62_ma": "3.1e+0x"}, r"run.log:19: cannot read idd_1v62_ma from '3.1e\+0x'"),
    ({"bias_mref2_vds_mv": "nan"}, "bias_mref2_vds_mv reads 'nan', not a finite number"),
    ({"pairn_change_pct": ""}, "cannot read pairn_change_pct from ''"),
])
def test_garbled_figure_fails(tmp_path, changes, message):
    path = tmp_path / "run.log"
    path.write_text(_log(**changes))
    with pytest.raises(SupplyError, match=message):
        supply.read_log(path)


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG + "idd_1v8_ma = 3.2\n")
    with pytest.raises(SupplyError, match="idd_1v8_ma is printed twice"):
        supply.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SupplyError, match="run.log not found"):
        supply.read_log(tmp_path / "run.log")


def test_run_folder_without_corners_fails(tmp_path):
    (tmp_path / "spec" / "supply").mkdir(parents=True)
    with pytest.raises(SupplyError, match="holds no corner"):
        supply.read_runs(tmp_path)


@pytest.mark.parametrize("name", [
    "idd_1v98_ma", "reference_1v62_ua", "pairp_1v62_ma", "pairn_1v8_ma", "pairp_change_pct",
    "bias_mref2_vds_mv", "bufp_mp_vdsat_mv", "bias_mst1_vds_mv", "bias_mst2_vdsat_mv",
    "idd_1v5_ma", "pairn_1v56_ma"])
def test_missing_figure_fails(tmp_path, name):
    folder, path = _write(tmp_path, logs={"tt": _log(**{name: None})})
    runs = supply.read_runs(folder)
    with pytest.raises(SupplyError, match=f"tt: figure {name} missing"):
        predicted = supply.predictions(sizing.read(path), path, list(runs))
        supply.compare(runs, predicted, TOLERANCE)
        supply.uncompared(runs)


def test_bench_device_without_prediction_fails(tmp_path):
    data = _data()
    _row(data)["headroom"] = [entry for entry in _row(data)["headroom"]
                              if entry["device"] != "bias.Mref3"]
    with pytest.raises(SupplyError, match="the bench prints bias_mref3, which the headroom "
                                          "does not predict"):
        _compare(tmp_path, data)


def test_predicted_device_missing_from_the_bench_fails(tmp_path):
    data = _data()
    _row(data)["headroom"].append({"device": "bias.Mnr", "vds": 0.8, "vdsat": 0.18,
                                   "margin": 0.62})
    with pytest.raises(SupplyError, match="tt: figure bias_mnr_vds_mv missing"):
        _compare(tmp_path, data)


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

def test_device_names_map_to_bench_figures():
    assert supply.prefix("bias.Mref2") == "bias_mref2"
    assert supply.prefix("buffer.Mservo_inp") == "bufp_mservo_inp"


def test_rows_of_corners_not_run_need_no_supply_keys(tmp_path):
    found = supply.predictions(PREDICTED, "buffer.json", ["ss_low_passives"])
    assert list(found) == ["ss_low_passives"]
    with pytest.raises(SupplyError, match="predicted row ss_hot: key idd_1v62_ma missing"):
        supply.predictions(PREDICTED, "buffer.json", ["ss_hot"])


@pytest.mark.parametrize("key", supply.CURRENT_KEYS + ("headroom",))
def test_missing_row_key_fails(key):
    data = _data()
    del _row(data)[key]
    with pytest.raises(SupplyError, match=f"^buffer.json: predicted row tt: key {key} missing$"):
        supply.predictions(data, "buffer.json", CORNERS)


@pytest.mark.parametrize("key", supply.HEADROOM_KEYS)
def test_missing_headroom_key_fails(key):
    data = _data()
    del _device(data, "buffer.Mp")[key]
    with pytest.raises(SupplyError, match=f"^buffer.json: predicted row tt: headroom buffer.Mp: "
                                          f"key {key} missing$"):
        supply.predictions(data, "buffer.json", CORNERS)


@pytest.mark.parametrize("value", ["3.1", True, None, float("inf")])
def test_key_that_is_not_a_number_fails(value):
    data = _data()
    _row(data)["idd_1v8_ma"] = value
    with pytest.raises(SupplyError, match="predicted row tt: key idd_1v8_ma is .*, not a number"):
        supply.predictions(data, "buffer.json", CORNERS)


@pytest.mark.parametrize("change, message", [
    (lambda row: row.update(headroom=[]), "key headroom is not a list of devices"),
    (lambda row: row.update(headroom={"device": "bias.Mref2"}), "not a list of devices"),
    (lambda row: row["headroom"].append("bias.Mref1"), "headroom entry 5 is not a table"),
    (lambda row: row["headroom"][0].update(device="Mref2"), "key device is 'Mref2'"),
    (lambda row: row["headroom"][0].update(device="top.Mref2"), "key device is 'top.Mref2'"),
    (lambda row: row["headroom"][0].update(device="bias."), "key device is 'bias.'"),
    (lambda row: row["headroom"][0].update(device="bias.Mst1"),
     "bias.Mst1 is a start-up switch, which the headroom leaves out"),
    (lambda row: row["headroom"].append(dict(row["headroom"][1], device="bias.MREF3")),
     "bias.MREF3 is given twice"),
])
def test_garbled_headroom_fails(change, message):
    data = _data()
    change(_row(data))
    with pytest.raises(SupplyError, match=re.escape(message)):
        supply.predictions(data, "buffer.json", CORNERS)


def test_corner_given_twice_fails():
    data = _data()
    data["predicted"].append(copy.deepcopy(_row(data)))
    with pytest.raises(SupplyError, match="predicted row 3: corner tt is given twice"):
        supply.predictions(data, "buffer.json", CORNERS)


def test_corner_without_prediction_fails(tmp_path):
    logs = {"tt": LOG, "ss_low_passives": LOG, "ss_cold_low": LOG}
    with pytest.raises(SupplyError, match="ss_cold_low: the bench ran there, but .* holds no "
                                          "prediction there"):
        _compare(tmp_path, logs=logs)
