# -----------------------------------------------------------------------------
# test_gmid_benches.py  Benches of the gm/ID datasheet
# -----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from microsizer.kit import gmid

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "gmid_tt_reduced.csv"
LOCKED = ("tt", "ss_hot", "ff_cold")


def _bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check_bench = _bench("gmid_check")
corners_bench = _bench("gmid_corners")
terminal_bench = _bench("gmid_terminal")
body_bench = _bench("gmid_body")
ramp_bench = _bench("gmid_ramp")


def _tables(folder, scales=None, corners=LOCKED, column="id"):
    """Copies of the reduced case under corner names, a column scaled per corner."""
    folder.mkdir(parents=True, exist_ok=True)
    scales = scales or {}
    for corner in corners:
        table = gmid.read_table(CASE)
        frame = table.frame.copy()
        frame[column] = frame[column] * scales.get(corner, 1.0)
        with open(CASE) as handle:
            header = [line.rstrip("\n") for line in handle if line.startswith("#")]
        header = [line.replace("# corner: tt", f"# corner: {corner}") for line in header]
        gmid.write_table(folder / f"{corner}.csv", frame, header)
    return folder


def _garbled(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = CASE.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if line.startswith("pfet"))
    lines[index] = lines[index].replace(",", ",x", 1)
    (folder / "tt.csv").write_text("".join(lines))
    return folder


def _row(point, device, name, error, limit=0.01):
    return (point, device, name, 1.0 + error, 1.0, error, error <= limit)


# -----------------------------------------------------------------------------
# Check of every table
# -----------------------------------------------------------------------------

def test_check_orders_locked_corners_first(tmp_path):
    _tables(tmp_path, corners=("ff_hot_low", "tt", "ss_hot", "ff_cold", "ss_cold_low"))
    assert check_bench.corners(tmp_path) == ["tt", "ss_hot", "ff_cold", "ff_hot_low",
                                             "ss_cold_low"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_check_largest_in_both_orders(order):
    rows = [_row("moderate", "nfet", "id", 0.002), _row("moderate", "pfet", "cgg", 0.005)]
    assert check_bench.largest([rows[index] for index in order])[1:3] == ("pfet", "cgg")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_check_overall_in_both_orders(order):
    names = ("tt", "ss_hot")
    errors = {"tt": 0.001, "ss_hot": 0.004}
    results = {names[index]: [_row(point.name, "nfet", "gm", errors[names[index]])
                              for point in gmid.CHECK_POINTS] for index in order}
    found = check_bench.overall(check_bench.summary(results))
    assert all(corner == "ss_hot" for corner, _ in found.values())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_check_direct_figures_in_both_orders(order):
    rows = {"tt": [_row("strong", "nfet", "gds", 0.0002), _row("strong", "pfet", "cgg", 0.004)],
            "ss_hot": [_row("body", "pfet", "gm", 0.0005)]}
    names = ("tt", "ss_hot")
    corner, row = check_bench.direct({names[index]: rows[names[index]] for index in order})
    assert (corner, row[1], row[2]) == ("ss_hot", "pfet", "gm")


def test_check_without_direct_figures_fails():
    with pytest.raises(gmid.GmidError, match="no id, gm, gds rows"):
        check_bench.direct({"tt": [_row("strong", "pfet", "cgg", 0.004)]})


def test_check_counts_a_miss_just_past_the_limit():
    rows = gmid.compare({"nfet": {"id": 1.0101, "gm": 1.0099}}, {"nfet": {"id": 1.0, "gm": 1.0}})
    results = {"tt": [(point.name, *row) for point in gmid.CHECK_POINTS for row in rows]}
    lines, misses = check_bench.report(results)
    assert misses == len(gmid.CHECK_POINTS)
    assert any("miss moderate nfet id" in line for line in lines)
    assert not any("nfet gm:" in line for line in lines)


def test_check_missing_bias_fails():
    results = {"tt": [_row(gmid.CHECK_POINTS[0].name, "nfet", "id", 0.001)]}
    with pytest.raises(gmid.GmidError, match="no rows at the strong bias"):
        check_bench.summary(results)


def test_check_passes_the_case(tmp_path, capsys):
    assert check_bench.main(["--tables", str(_tables(tmp_path / "tables", corners=("tt",))),
                             "--scratch", str(tmp_path / "scratch")]) == 0
    assert "tt                 70 of 70 within" in capsys.readouterr().out


@pytest.mark.parametrize("scale, status", [(1.0099, 0), (1.0101, 1)])
def test_check_current_at_the_limit(tmp_path, scale, status):
    tables = _tables(tmp_path / "tables", {"tt": scale}, corners=("tt",))
    assert check_bench.main(["--tables", str(tables), "--scratch", str(tmp_path / "s")]) == status


def test_check_garbled_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not a number|columns|fill"):
        check_bench.main(["--tables", str(_garbled(tmp_path)), "--scratch", str(tmp_path / "s")])


@pytest.mark.parametrize("bench", ["gmid_check", "gmid_corners", "gmid_terminal", "gmid_body",
                                   "gmid_ramp"])
def test_bench_without_tables_fails(tmp_path, bench):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py"),
                             "--tables", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{bench}: no ")


# -----------------------------------------------------------------------------
# Slowest corner
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("currents", [{"tt": 2.0, "ss_hot": 1.0, "ff_cold": 3.0},
                                      {"ff_cold": 3.0, "ss_hot": 1.0, "tt": 2.0}])
def test_slowest_in_both_orders(currents):
    assert corners_bench.slowest(currents) == "ss_hot"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_turn_between_grid_points(order):
    currents = {"a": [1.0, 2.0, 3.0, 4.0], "b": [2.0, 2.5, 2.9, 3.5]}
    found = corners_bench.turns([0.0, 1.0, 2.0, 3.0], {name: currents[name] for name in order})
    assert len(found) == 1
    assert found[0][0] == pytest.approx(1.0 + 0.5 / 0.6)
    assert found[0][1:] == ("a", "b")


def test_no_turn():
    assert corners_bench.turns([0.0, 1.0], {"a": [1.0, 2.0], "b": [3.0, 4.0]}) == []


@pytest.mark.parametrize("gates, currents, message", [
    ([0.0, 1.0], {"a": [1.0], "b": [2.0, 3.0]}, "1 currents for 2"),
    ([1.0, 0.0], {"a": [1.0, 2.0]}, "must rise"),
    ([0.0, 1.0], {"a": [1.0, float("nan")]}, "not a number"),
])
def test_turn_refuses(gates, currents, message):
    with pytest.raises(gmid.GmidError, match=message):
        corners_bench.turns(gates, currents)


def test_corners_marks_the_scaled_corner(tmp_path, capsys):
    tables = _tables(tmp_path, {"ss_hot": 0.8, "ff_cold": 1.25})
    assert corners_bench.main(["--tables", str(tables)]) == 0
    out = capsys.readouterr().out
    marked = [line.split()[-1] for line in out.splitlines() if line.strip()[:1].isdigit()]
    assert marked and set(marked) == {"ss_hot"}
    assert out.count("order does not turn") == 4


# -----------------------------------------------------------------------------
# Terminal figures and body bias
# -----------------------------------------------------------------------------

def test_terminal_figures_of_the_case_match_the_ac_run(tmp_path):
    table = gmid.read_table(CASE)
    for (device, length, bias, vgs), stored, ac in terminal_bench.measure(table, tmp_path):
        for name in ("gm", "gds"):
            assert abs(terminal_bench.difference(stored[name], ac[name])) < 0.01
        assert abs(terminal_bench.difference(stored["cgg"], ac["cgg"])) < 0.1


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (float("nan"), 1.0)])
def test_terminal_difference_refuses(value, reference):
    with pytest.raises(gmid.GmidError, match="cannot be compared"):
        terminal_bench.difference(value, reference)


def test_body_needs_a_body_axis(tmp_path):
    table = gmid.read_table(CASE)
    table.frame = table.frame[table.frame["vsb"] == 0]
    with pytest.raises(gmid.GmidError, match="a body-bias axis from 0 is needed"):
        body_bench.bodies(table)


def test_body_runs_on_the_case(tmp_path, capsys):
    assert body_bench.main(["--tables", str(_tables(tmp_path))]) == 0
    assert "VSB 0.4" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Gate ramp
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ramp_largest_magnitude_in_both_orders(order):
    points, found = ["small", "large"], [0.002, -0.005]
    assert ramp_bench.largest([points[index] for index in order],
                              [found[index] for index in order]) == ("large", -0.005)


@pytest.mark.parametrize("stored, separate, message", [
    ([1.0], [1.0, 2.0], "1 stored figures against 2"),
    ([], [], "0 stored"),
    ([1.0], [0.0], "cannot be compared"),
])
def test_ramp_errors_refuse(stored, separate, message):
    with pytest.raises(gmid.GmidError, match=message):
        ramp_bench.errors(stored, separate)


def test_ramp_needs_stored_rows():
    table = gmid.read_table(CASE)
    with pytest.raises(gmid.GmidError, match="no row at"):
        ramp_bench.stored_cgg(table, [("nfet", 0.15, 0.0, 0.9, 0.81)])


@pytest.mark.parametrize("found, count", [([1.0001e-3, 0.9999e-3], 1),
                                          ([-1.0001e-3, -0.9999e-3], 1),
                                          ([1e-3, -1e-3], 0)])
def test_ramp_counts_rows_just_past_the_limit(found, count):
    assert ramp_bench.beyond(found) == count


def test_ramp_count_refuses_a_garbled_error():
    with pytest.raises(gmid.GmidError, match="not a number"):
        ramp_bench.beyond([1e-4, float("nan")])


def test_ramp_tool_deck_loses_only_its_tolerances():
    sweep = gmid.Sweep(lengths=(0.5,), vds=(0.9, 0.9, 0.1), vsb=(0.4,))
    deck = gmid.ramp_deck("tt", 27.0, sweep)
    loose = ramp_bench.default_tolerance(deck)
    assert "abstol" not in loose and "reltol" not in loose
    assert loose.replace(".option method=gear maxord=1\n",
                         ".option method=gear maxord=1 reltol=1e-5 abstol=1e-20\n") == deck


@pytest.mark.parametrize("deck, count", [
    ("* ramp\n.option method=gear maxord=1\n.end\n", 0),
    ("* ramp abstol=1e-20\n.option method=gear maxord=1\n.end\n", 0),
    ("* ramp\n.option abstol=1e-20\n.option method=gear reltol=1e-5\n.end\n", 2),
])
def test_ramp_deck_without_one_tolerance_line_fails(deck, count):
    with pytest.raises(gmid.GmidError, match=f"tolerances on {count} option lines"):
        ramp_bench.default_tolerance(deck)
