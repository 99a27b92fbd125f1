# -----------------------------------------------------------------------------
# test_gmid_cost.py  Table comparison of the build-cost bench
# -----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from microsizer.kit import gmid

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "gmid_tt_reduced.csv"


def _bench():
    loader = importlib.util.spec_from_file_location("gmid_cost", ROOT / "benches" / "gmid_cost.py")
    module = importlib.util.module_from_spec(loader)
    sys.modules["gmid_cost"] = module
    loader.loader.exec_module(module)
    return module


bench = _bench()


@pytest.fixture(scope="module")
def case():
    return gmid.read_table(CASE).frame


def _largest_row(frame, name):
    return int(frame[name].abs().idxmax())


def _moved(frame, row, name, relative):
    """A copy whose value at one row lies the given relative difference off."""
    moved = frame.copy()
    moved.loc[row, name] = frame.loc[row, name] / (1.0 - relative)
    return moved


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_equal_tables_differ_nowhere(case):
    found = bench.differences(case, case)
    assert set(found) == set(gmid.QUANTITIES)
    assert all(difference.relative == 0.0 for difference in found.values())
    assert bench.failed(found) == []


def test_row_order_does_not_matter(case):
    shuffled = case.sample(frac=1.0, random_state=7).reset_index(drop=True)
    assert bench.failed(bench.differences(shuffled, case)) == []
    assert all(value.relative == 0.0 for value in bench.differences(shuffled, case).values())


@pytest.mark.parametrize("name", gmid.QUANTITIES)
def test_just_past_each_limit_fails(case, name):
    limit = bench.LIMITS[name]
    found = bench.differences(_moved(case, _largest_row(case, name), name, 1.01 * limit), case)
    assert bench.failed(found) == [name]
    assert found[name].relative == pytest.approx(1.01 * limit, rel=1e-6)


@pytest.mark.parametrize("name", gmid.QUANTITIES)
def test_just_within_each_limit_passes(case, name):
    limit = bench.LIMITS[name]
    found = bench.differences(_moved(case, _largest_row(case, name), name, 0.99 * limit), case)
    assert bench.failed(found) == []
    assert found[name].relative == pytest.approx(0.99 * limit, rel=1e-6)


def test_limits_of_the_bench():
    assert all(bench.LIMITS[name] == 1e-4 for name in ("gm", "gds", "cgg"))
    assert all(bench.LIMITS[name] == 1e-6 for name in gmid.QUANTITIES
               if name not in ("gm", "gds", "cgg"))


def test_sign_flip_is_relative_to_the_larger_magnitude(case):
    row = _largest_row(case, "gm")
    flipped = case.copy()
    flipped.loc[row, "gm"] = -case.loc[row, "gm"]
    found = bench.differences(flipped, case)
    assert found["gm"].relative == pytest.approx(2.0)


# -----------------------------------------------------------------------------
# Rows left out
# -----------------------------------------------------------------------------

def _small_pair(case, name, fraction):
    """Table and reference where one row of a column sits at a fraction of its largest."""
    largest = case[name].abs().max()
    row = int(case[name].abs().idxmin())
    reference = case.copy()
    reference.loc[row, name] = fraction * largest
    table = reference.copy()
    table.loc[row, name] = 0.5 * fraction * largest
    return table, reference, row


def test_row_just_below_the_floor_is_left_out(case):
    table, reference, _ = _small_pair(case, "id", 0.99 * bench.FLOOR)
    plain = bench.differences(reference, reference)["id"]
    found = bench.differences(table, reference)["id"]
    assert found.relative == 0.0
    assert found.left_out >= 1 and found.left_out == plain.left_out
    assert found.compared + found.left_out == len(case)


def test_row_just_above_the_floor_is_compared(case):
    table, reference, row = _small_pair(case, "id", 1.01 * bench.FLOOR)
    found = bench.differences(table, reference)["id"]
    assert found.relative == pytest.approx(0.5)
    assert found.where == tuple(case.loc[row, bench.KEYS].tolist())
    assert bench.failed(bench.differences(table, reference)) == ["id"]


def test_left_out_rows_are_counted_per_quantity(case):
    found = bench.differences(case, case)
    counts = {name: difference.left_out for name, difference in found.items()}
    largest = case["gm"].abs().max()
    assert counts["gm"] == int((case["gm"].abs() < bench.FLOOR * largest).sum())
    assert counts["cgg"] == 0


# -----------------------------------------------------------------------------
# Largest difference
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_largest_difference_in_both_orders(case, order):
    rows = case["id"].abs().sort_values(ascending=False).index[:2]
    small, large = (2e-7, 5e-7) if order == "second larger" else (5e-7, 2e-7)
    table = _moved(_moved(case, rows[0], "id", small), rows[1], "id", large)
    found = bench.differences(table, case)["id"]
    worst = rows[1] if order == "second larger" else rows[0]
    assert found.relative == pytest.approx(5e-7, rel=1e-6)
    assert found.where == tuple(case.loc[worst, bench.KEYS].tolist())


def test_table_and_reference_swapped_give_the_same_figure(case):
    row = _largest_row(case, "cgg")
    table = _moved(case, row, "cgg", 4e-4)
    forward = bench.differences(table, case)["cgg"]
    backward = bench.differences(case, table)["cgg"]
    assert forward.relative == pytest.approx(backward.relative, rel=1e-12)
    assert forward.where == backward.where


# -----------------------------------------------------------------------------
# Missing and mismatched tables
# -----------------------------------------------------------------------------

def test_missing_table_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        bench.compared(tmp_path / "tt.csv", CASE)
    with pytest.raises(gmid.GmidError, match="no such table"):
        bench.compared(CASE, tmp_path / "tt.csv")


def test_garbled_table_file_fails(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    path = tmp_path / "tt.csv"
    path.write_text("".join(lines[:-1]) + "nfet,0.5,0,0.9,x,1,2,3,4,5,6,7,8,9,10\n")
    with pytest.raises(gmid.GmidError):
        bench.compared(path, CASE)


def test_table_file_against_itself_passes():
    assert bench.failed(bench.compared(CASE, CASE)) == []


def test_missing_row_fails(case):
    with pytest.raises(bench.CostError, match="same devices"):
        bench.differences(case.drop(index=3), case)
    with pytest.raises(bench.CostError, match="same devices"):
        bench.differences(case, case.drop(index=3))


def test_other_bias_fails(case):
    moved = case.copy()
    moved.loc[5, "vgs"] = moved.loc[5, "vgs"] + 0.001
    with pytest.raises(bench.CostError, match="same devices"):
        bench.differences(moved, case)


def test_missing_column_fails(case):
    with pytest.raises(bench.CostError, match="lacks the columns cgg"):
        bench.differences(case.drop(columns="cgg"), case)


def test_value_that_is_not_a_number_fails(case):
    garbled = case.copy()
    garbled["gds"] = garbled["gds"].astype(object)
    garbled.loc[2, "gds"] = "n/a"
    with pytest.raises(bench.CostError, match="not a number"):
        bench.differences(garbled, case)
    garbled = case.copy()
    garbled.loc[2, "gds"] = np.nan
    with pytest.raises(bench.CostError, match="not a number"):
        bench.differences(case, garbled)


def test_repeated_row_fails(case):
    repeated = case.copy()
    repeated.loc[1, bench.KEYS] = case.loc[0, bench.KEYS]
    with pytest.raises(bench.CostError, match="repeats"):
        bench.differences(repeated, case)


def test_empty_table_fails(case):
    with pytest.raises(bench.CostError, match="no rows"):
        bench.differences(case.iloc[0:0], case)


def test_column_of_zeros_fails(case):
    zeros = case.copy()
    zeros["gmb_kit"] = 0.0
    with pytest.raises(bench.CostError, match="zero in every row"):
        bench.differences(zeros, zeros)


# -----------------------------------------------------------------------------
# Old set and per-point grid
# -----------------------------------------------------------------------------

def test_old_module_imports_with_the_current_package():
    old = bench.old_module()
    assert old.__name__ == f"gmid_{bench.OLD_COMMIT}"
    assert old is not gmid
    assert "vsb" not in old.COLUMNS
    assert callable(old.build) and old.workers(5, 8) == 5


def test_old_module_of_an_unknown_commit_fails():
    with pytest.raises(bench.CostError, match="git show"):
        bench.old_module("0" * 40)


def test_per_point_grid_of_the_new_set():
    points = bench.points_of(gmid.Sweep())
    assert len(points) == 7 * 4 * 18
    assert len(set(points)) == len(points)
