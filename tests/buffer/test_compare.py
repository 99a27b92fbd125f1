# -----------------------------------------------------------------------------
# test_compare.py  Buffer predictions against the bench values
# -----------------------------------------------------------------------------

import pytest

from microsizer.buffer import compare
from microsizer.buffer.compare import CompareError

HEADER = "row,where,value,unit,netlist\n"
GOOD = (HEADER
        + "phase_error,tt fif=140000000.0,0.44,deg,layout\n"
        + "buffer_bandwidth,tt,1000.0,MHz,schematic\n"
        + "buffer_bandwidth,ss_hot,800.0,MHz,schematic\n"
        + "quiescent_current,tt vdd=1.8,4.0,mA,schematic\n")


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def _predicted(tt_bw=1000.0, ss_bw=800.0, tt_ma=4.0):
    return [{"corner": "tt", "bw_mhz": 1.0, "idd_1v8_ma": tt_ma, "schematic": {"bw_mhz": tt_bw}},
            {"corner": "ss_hot", "bw_mhz": 1.0, "idd_1v8_ma": 3.0,
             "schematic": {"bw_mhz": ss_bw}}]


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_values_are_read_by_row_and_corner(tmp_path):
    found = compare.read_values(_values(tmp_path, GOOD))
    assert found == {("buffer_bandwidth", "tt"): 1000.0, ("buffer_bandwidth", "ss_hot"): 800.0,
                     ("quiescent_current", "tt"): 4.0}


@pytest.mark.parametrize("text, message", [
    ("", "not a values table"),
    ("row;where;value\n", "not a values table"),
    (HEADER + "buffer_bandwidth,tt,fast,MHz,schematic\n", "cannot read value"),
    (HEADER + "buffer_bandwidth,tt,inf,MHz,schematic\n", "not finite"),
    (HEADER + "buffer_bandwidth,tt,900\n", "expected 5 fields"),
    (HEADER + "buffer_bandwidth,tt,0.9,GHz,schematic\n", "in GHz, expected MHz"),
    (HEADER + "buffer_bandwidth,,900,MHz,schematic\n", "no corner"),
    (HEADER + "buffer_bandwidth,tt,900,MHz,schematic\nbuffer_bandwidth,tt,901,MHz,schematic\n",
     "given twice"),
    (HEADER + "phase_error,tt fif=140000000.0,0.44,deg,layout\n", "no buffer_bandwidth"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(CompareError, match=message):
        compare.read_values(_values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(CompareError, match="not found"):
        compare.read_values(tmp_path / "values.csv")


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_schematic_bandwidth_is_compared(tmp_path):
    rows = compare.compare(_predicted(), compare.read_values(_values(tmp_path, GOOD)), 0.1)
    assert [(row["row"], row["corner"], row["within"]) for row in rows] == [
        ("buffer_bandwidth", "ss_hot", True), ("buffer_bandwidth", "tt", True),
        ("quiescent_current", "tt", True)]
    assert all(row["error"] == pytest.approx(0.0) for row in rows)


@pytest.mark.parametrize("predicted, within", [
    (1099.0, True), (1101.0, False), (901.0, True), (899.0, False)])
def test_tolerance_edges(predicted, within):
    rows = compare.compare(_predicted(tt_bw=predicted), {("buffer_bandwidth", "tt"): 1000.0},
                           0.1)
    assert rows[0]["within"] is within


@pytest.mark.parametrize("predicted, within", [(4.39, True), (4.41, False)])
def test_current_tolerance_edges(predicted, within):
    rows = compare.compare(_predicted(tt_ma=predicted), {("quiescent_current", "tt"): 4.0}, 0.1)
    assert rows[0]["within"] is within


def test_corner_without_prediction_fails():
    with pytest.raises(CompareError, match="no prediction there"):
        compare.compare(_predicted(), {("buffer_bandwidth", "ff_cold"): 1000.0}, 0.1)


def test_bench_value_not_positive_fails():
    with pytest.raises(CompareError, match="not positive"):
        compare.compare(_predicted(), {("quiescent_current", "tt"): 0.0}, 0.1)
