# -----------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, reader and check
# -----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from microsizer import cli, ngspice, spec
from microsizer.kit import gmid

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "gmid_tt_reduced.csv"
TYPICAL = {"name": "tt", "process": "tt", "temp": 27, "res": "typ", "cap": "typ", "vdd": 1.8}

# Small sweep that holds every check bias of both devices
MODERATE, STRONG, BODY = gmid.CHECK_POINTS
CHECK_SWEEP = gmid.Sweep(lengths=(STRONG.length, MODERATE.length), vgs=(0.6, 1.2, 0.1),
                         vds=(MODERATE.vds, MODERATE.vds, 0.1), vsb=(0.0, BODY.vsb))


@pytest.fixture(scope="module")
def case():
    return gmid.read_table(CASE)


def _rewrite(tmp_path, edit, name="tt.csv"):
    lines = CASE.read_text().splitlines(keepends=True)
    path = tmp_path / name
    path.write_text("".join(edit(lines)))
    return path


def _scaled(table, corner, factor, column="id"):
    frame = table.frame.copy()
    frame[column] = frame[column] * factor
    return gmid.Table(table.path, corner, table.process, table.temp, table.width, frame)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_case_reads(case):
    assert case.corner == "tt" and case.process == "tt" and case.temp == 27
    assert case.width == gmid.WIDTH
    rows = gmid.curve(case, "nfet", 0.5)
    assert set(rows["vds"]) == {0.5, 0.9, 1.3}
    assert set(rows["vsb"]) == {0.0}
    assert set(case.frame["vsb"]) == {0.0, 0.4}
    assert np.allclose(rows["id_w"], rows["id"] / gmid.WIDTH)
    assert np.allclose(rows["ft"], rows["gm"] / (2 * math.pi * rows["cgg"]))


def test_terminal_figures_by_default(case):
    terminal = gmid.curve(case, "nfet", 0.15)
    kit = gmid.curve(case, "nfet", 0.15, figures="kit")
    for name in ("gm", "gds", "cgg"):
        assert np.array_equal(kit[name], kit[f"{name}_kit"])
    assert np.array_equal(terminal["id"], kit["id"])

    # The kit's gm lies above the terminals in strong inversion at the shortest length
    strong = _row(terminal, 0.9, 1.2)
    assert 1.02 < strong["gm_kit"] / strong["gm"] < 1.08
    assert _row(kit, 0.9, 1.2)["ft"] > strong["ft"]


def test_unknown_figure_set_fails(case):
    with pytest.raises(gmid.GmidError, match="figures 'intrinsic' are unknown"):
        gmid.curve(case, "nfet", 0.5, figures="intrinsic")


@pytest.mark.parametrize("device, vgs", [("nfet", 0.8), ("pfet", 1.1)])
def test_body_bias_raises_the_threshold(case, device, vgs):
    zero = gmid.at_vgs(gmid.curve(case, device, 0.5), vgs, 0.9)
    body = gmid.at_vgs(gmid.curve(case, device, 0.5, vsb=0.4), vgs, 0.9)
    assert body["vth"] > zero["vth"] + 0.05
    assert body["id_w"] < 0.6 * zero["id_w"]


def test_body_bias_off_the_table_fails(case):
    with pytest.raises(gmid.GmidError, match="no nfet of VSB=0.2 V, the table holds 0, 0.4"):
        gmid.curve(case, "nfet", 0.5, vsb=0.2)


def test_case_pfet_carries_less_than_nfet(case):
    nfet = gmid.curve(case, "nfet", 0.5)
    pfet = gmid.curve(case, "pfet", 0.5)
    point = {"vds": 0.9, "vgs": 0.9}
    current = [rows[(rows["vds"] == point["vds"]) & (rows["vgs"] == point["vgs"])]["id"].item()
               for rows in (nfet, pfet)]
    # The pfet of the kit carries far less at the same gate drive
    assert current[0] > 10 * current[1]


@pytest.mark.parametrize("device, length, message", [
    ("nmos", 0.5, "device 'nmos' is unknown"),
    ("nfet", 0.3, "no nfet of L=0.3 um"),
])
def test_unknown_device_or_length_fails(case, device, length, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.curve(case, device, length)


def test_unknown_corner_fails(tmp_path):
    shutil.copy(CASE, tmp_path / "tt.csv")
    assert gmid.load("tt", tmp_path).corner == "tt"
    with pytest.raises(gmid.GmidError, match="no table for corner 'ss_hot'.*found tt"):
        gmid.load("ss_hot", tmp_path)


def test_corner_named_apart_from_file_fails(tmp_path):
    path = _rewrite(tmp_path, lambda lines: [line.replace("# corner: tt", "# corner: ss_hot")
                                             for line in lines])
    with pytest.raises(gmid.GmidError, match="names corner 'ss_hot'"):
        gmid.load("tt", path.parent)


def _drop_data_row(lines):
    first = next(index for index, line in enumerate(lines) if line.startswith("nfet"))
    return lines[:first + 3] + lines[first + 4:]


def _garble(lines):
    index = next(index for index, line in enumerate(lines) if line.startswith("pfet"))
    fields = lines[index].split(",")
    fields[COLUMN_INDEX["id"]] = "1.2.3e-4"
    return lines[:index] + [",".join(fields)] + lines[index + 1:]


def _cut(lines):
    return lines[:len(lines) // 2] + [lines[len(lines) // 2][:12] + "\n"]


def _negative_current(lines):
    index = next(index for index, line in enumerate(lines) if line.startswith("nfet"))
    fields = lines[index].split(",")
    fields[COLUMN_INDEX["id"]] = "-" + fields[COLUMN_INDEX["id"]]
    return lines[:index] + [",".join(fields)] + lines[index + 1:]


def _drop_body_bias(lines):
    # Every pfet row of L 0.5 um at VSB 0.4 V
    return [line for line in lines if not line.startswith("pfet,0.5,0.4,")]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "first line does not name microsizer gmid"),
    (lambda lines: lines[1:], "first line does not name microsizer gmid"),
    (lambda lines: [line for line in lines if not line.startswith("# width")], "lacks width"),
    (lambda lines: [line.replace("# temp: 27", "# temp: warm") for line in lines],
     "is not a number"),
    (lambda lines: [line for line in lines if line.startswith("#")], "no rows|No columns"),
    (lambda lines: [line.replace(",cgd_kit", ",cdg_kit") if line.startswith("device")
                    else line for line in lines], "columns"),
    (_drop_data_row, "does not fill a VGS by VDS grid"),
    (_garble, "not a number"),
    (_cut, "not a number|does not fill|Error"),
    (_negative_current, "not positive"),
    (_drop_body_bias, "pfet L=0.5 um holds VSB 0 V, the rest 0, 0.4 V"),
    (lambda lines: [line.replace("nfet,", "nmos,", 1) for line in lines], "unknown device"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_table(_rewrite(tmp_path, edit))


def _field(column, text):
    def edit(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith("nfet"))
        fields = lines[index].rstrip("\n").split(",")
        fields[COLUMN_INDEX[column]] = text
        return lines[:index] + [",".join(fields) + "\n"] + lines[index + 1:]
    return edit


COLUMN_INDEX = {name: index for index, name in enumerate(gmid.COLUMNS)}


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line.replace("# width: 5", "# width: inf") for line in lines],
     "width 'inf' is not a number"),
    (lambda lines: [line.replace("# temp: 27", "# temp: inf") for line in lines],
     "temp 'inf' is not a number"),
    (lambda lines: [line.replace("# width: 5", "# width: 0") for line in lines],
     "width 0 is not positive"),
    (_field("length", "0"), "line 9 holds a length"),
    (_field("id", "-1e-3"), "line 9 holds a length"),
    (_field("cgg", "0"), "line 9 holds a length"),
    (_field("cgg_kit", "-1e-15"), "line 9 holds a length"),
    (_field("vsb", "-0.2"), "line 9 holds a negative VSB"),
    (_field("vth", "inf"), "line 9 holds a value that is not a number"),
    (_field("gds", "nan"), "line 9 holds a value that is not a number"),
    (lambda lines: lines[:2] + ["# corner: ss_hot\n"] + lines[2:], "repeats the key 'corner'"),
    (lambda lines: lines[:-1] + [lines[-1].rstrip("\n") + ",1.0\n"], "Expected 16 fields"),
])
def test_bad_values_fail(tmp_path, edit, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_table(_rewrite(tmp_path, edit))


def test_non_utf8_table_fails(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_bytes(CASE.read_bytes().replace(b"# corner: tt", b"# corner: t\xff"))
    with pytest.raises(gmid.GmidError, match="not UTF-8"):
        gmid.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.read_table(tmp_path / "tt.csv")


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def _row(rows, vds, vgs):
    found = rows[(abs(rows["vds"] - vds) < 1e-9) & (abs(rows["vgs"] - vgs) < 1e-9)]
    assert len(found) == 1
    return found.iloc[0]


def test_vgs_between_grid_rows(case):
    rows = gmid.curve(case, "nfet", 0.15)
    low, high = _row(rows, 0.9, 0.8), _row(rows, 0.9, 0.85)
    point = gmid.at_vgs(rows, 0.8125, 0.9)
    for name in ("id_w", "ft", "gm_gds", "cgg_w", "vth"):
        assert point[name] == pytest.approx(0.75 * low[name] + 0.25 * high[name], rel=1e-12)
        assert min(low[name], high[name]) <= point[name] <= max(low[name], high[name])


def test_vds_between_grid_rows(case):
    rows = gmid.curve(case, "pfet", 0.5)
    low, high = _row(rows, 0.5, 1.1), _row(rows, 0.9, 1.1)
    point = gmid.at_vgs(rows, 1.1, 0.6)
    assert point["id_w"] == pytest.approx(0.75 * low["id_w"] + 0.25 * high["id_w"], rel=1e-12)
    assert point["vds"] == 0.6


def test_gm_id_between_grid_rows(case):
    rows = gmid.curve(case, "nfet", 0.5)
    curve = rows[rows["vds"] == 0.9].reset_index(drop=True)
    # Neighbouring rows around gm/ID = 12 on the falling branch
    above = curve[curve["gm_id"] > 12]["vgs"].max()
    low, high = _row(rows, 0.9, above), _row(rows, 0.9, round(above + 0.05, 6))
    assert low["gm_id"] > 12 > high["gm_id"]
    point = gmid.at_gm_id(rows, 12.0, 0.9)
    fraction = (low["gm_id"] - 12.0) / (low["gm_id"] - high["gm_id"])
    assert point["vgs"] == pytest.approx(above + 0.05 * fraction, rel=1e-9)
    assert point["gm_id"] == pytest.approx(12.0, rel=1e-9)
    assert low["id_w"] < point["id_w"] < high["id_w"]


def test_gm_id_between_vds_rows(case):
    rows = gmid.curve(case, "nfet", 0.5)
    low, high = gmid.at_gm_id(rows, 12.0, 0.5), gmid.at_gm_id(rows, 12.0, 0.9)
    point = gmid.at_gm_id(rows, 12.0, 0.7)
    for name in ("vgs", "id_w", "ft"):
        assert point[name] == pytest.approx(0.5 * low[name] + 0.5 * high[name], rel=1e-12)
    assert low["id_w"] != pytest.approx(high["id_w"], rel=1e-3)


def test_width_of_the_table_scales_the_figures(tmp_path):
    path = _rewrite(tmp_path, lambda lines: [line.replace("# width: 5", "# width: 2")
                                             for line in lines])
    narrow = gmid.read_table(path)
    rows = gmid.curve(narrow, "nfet", 0.5)
    assert np.allclose(rows["id_w"], rows["id"] / 2.0)
    assert np.allclose(rows["cgg_w"], rows["cgg"] / 2.0)


def test_grid_row_is_returned_exactly(case):
    rows = gmid.curve(case, "pfet", 0.15)
    exact = _row(rows, 1.3, 1.0)
    point = gmid.at_vgs(rows, 1.0, 1.3)
    assert point["id_w"] == exact["id_w"] and point["ft"] == exact["ft"]


@pytest.mark.parametrize("call, message", [
    (lambda rows: gmid.at_vgs(rows, 1.9, 0.9), "VGS 1.9 V is outside"),
    (lambda rows: gmid.at_vgs(rows, 0.9, 1.4), "VDS 1.4 V is outside"),
    (lambda rows: gmid.at_vgs(rows, 0.9, 0.4), "VDS 0.4 V is outside"),
    (lambda rows: gmid.at_gm_id(rows, 40.0, 0.9), "outside the falling branch"),
    (lambda rows: gmid.at_gm_id(rows, 0.0, 0.9), "not positive"),
])
def test_outside_the_table_fails(case, call, message):
    with pytest.raises(gmid.GmidError, match=message):
        call(gmid.curve(case, "nfet", 0.5))


def test_short_pfet_hump_is_left_out(case):
    # gm/ID of the short pfet rises a second time below the falling branch
    rows = gmid.curve(case, "pfet", 0.15)
    curve = rows[rows["vds"] == 0.9]
    assert curve["gm_id"].max() > 20
    with pytest.raises(gmid.GmidError, match="outside the falling branch"):
        gmid.at_gm_id(rows, 20.0, 0.9)
    assert gmid.at_gm_id(rows, 10.0, 0.9)["vgs"] > 0.7


def _synthetic(ratio):
    return pd.DataFrame({"vgs": [0.1 * index for index in range(len(ratio))],
                         "vds": 0.9, "gm_id": ratio,
                         **{name: 0.0 for name in gmid.FIGURES if name not in ("vgs", "gm_id")}})


def test_branch_starts_after_the_hump():
    # Falls from 20 to 12, rises to 16 (the hump), then falls to 3
    rows = _synthetic([5, 20, 12, 16, 14, 9, 3])
    assert list(gmid.falling_branch(rows)["gm_id"]) == [16, 14, 9, 3]


def test_branch_passes_a_small_wobble():
    # A dip of 0.5 percent below the greatest so far is passed over, 1.5 percent is not
    assert list(gmid.falling_branch(_synthetic([5, 20, 17.91, 18.0, 9, 3]))["gm_id"]) == \
        [20, 17.91, 18.0, 9, 3]
    assert list(gmid.falling_branch(_synthetic([5, 20, 17.73, 18.0, 9, 3]))["gm_id"]) == \
        [18.0, 9, 3]


def test_lookup_in_a_wobble_takes_the_strong_inversion_side():
    rows = _synthetic([5, 20, 17.91, 18.0, 9, 3])
    assert gmid.at_gm_id(rows, 17.95, 0.9)["vgs"] == pytest.approx(0.3 + 0.1 * 0.05 / 9.0)


# -----------------------------------------------------------------------------
# Least and greatest
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"tt": 2.0, "ss_hot": 1.0, "ff_cold": 3.0},
                                     {"ff_cold": 3.0, "ss_hot": 1.0, "tt": 2.0}])
def test_extreme_in_both_orders(figures):
    assert gmid.extreme(figures, "least") == ("ss_hot", 1.0)
    assert gmid.extreme(figures, "greatest") == ("ff_cold", 3.0)


@pytest.mark.parametrize("figures, sense, message", [
    ({}, "least", "no figures"),
    ({"tt": float("nan")}, "least", "not a number"),
    ({"tt": "1.0"}, "greatest", "not a number"),
    ({"tt": 1.0}, "worst", "neither least nor greatest"),
])
def test_extreme_refuses(figures, sense, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.extreme(figures, sense)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_best_over_tables(case, order):
    slow, fast = _scaled(case, "slow", 0.8), _scaled(case, "fast", 1.25)
    tables = [[slow, fast][index] for index in order] + [case]
    worst = gmid.worst(tables, "nfet", 0.5, 0.9, "id_w", vgs=0.9)
    best = gmid.best(tables, "nfet", 0.5, 0.9, "id_w", vgs=0.9)
    typical = gmid.at_vgs(gmid.curve(case, "nfet", 0.5), 0.9, 0.9)["id_w"]
    assert worst == ("slow", pytest.approx(0.8 * typical))
    assert best == ("fast", pytest.approx(1.25 * typical))


@pytest.mark.parametrize("figure", ["cgg_w", "vth", "vgs"])
def test_worst_needs_a_figure_wanted_large(case, figure):
    with pytest.raises(gmid.GmidError, match="has no worst or best"):
        gmid.worst([case], "nfet", 0.5, 0.9, figure, vgs=0.9)
    with pytest.raises(gmid.GmidError, match="has no worst or best"):
        gmid.best([case], "nfet", 0.5, 0.9, figure, vgs=0.9)


def test_across_needs_one_bias(case):
    with pytest.raises(gmid.GmidError, match="exactly one"):
        gmid.across([case], "nfet", 0.5, 0.9, "ft")
    with pytest.raises(gmid.GmidError, match="figure 'gm'"):
        gmid.across([case], "nfet", 0.5, 0.9, "gm", vgs=0.9)


# -----------------------------------------------------------------------------
# Comparison with a separate run
# -----------------------------------------------------------------------------

def _pair(table_value, separate_value):
    return {"nfet": {"id": table_value}}, {"nfet": {"id": separate_value}}


@pytest.mark.parametrize("table_value, within", [
    (1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False),
])
def test_compare_at_the_tolerance(table_value, within):
    rows = gmid.compare(*_pair(table_value, 1.0))
    assert rows[0][5] is within


@pytest.mark.parametrize("table_value, within", [
    (1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
])
def test_compare_at_the_ac_tolerance(table_value, within):
    rows = gmid.compare({"pfet": {"cgs_kit": table_value}}, {"pfet": {"cgs_ac": 1.0}})
    assert rows[0][5] is within


@pytest.mark.parametrize("table_value, separate_value", [
    (1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf")),
])
def test_compare_refuses(table_value, separate_value):
    with pytest.raises(gmid.GmidError, match="cannot be compared"):
        gmid.compare(*_pair(table_value, separate_value))


def _write(tmp_path, frame, corner="tt"):
    header = gmid.table_header(corner, "tt", 27.0, CHECK_SWEEP, "sky130A")
    return gmid.read_table(gmid.write_table(tmp_path / f"{corner}.csv", frame, header))


@pytest.fixture(scope="module")
def check_frame(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    return gmid.run_sweep("tt", 27.0, CHECK_SWEEP, folder)


def _missed(rows):
    return {(row[0], row[1], row[2]) for row in rows if not row[6]}


def test_table_meets_separate_run(tmp_path, check_frame):
    rows = gmid.check(_write(tmp_path, check_frame), tmp_path / "check")
    assert len(rows) == 70
    assert {row[0] for row in rows} == {"moderate", "strong", "body"}
    assert not _missed(rows), [row for row in rows if not row[6]]

    # The terminal figures meet the AC run far inside the band
    terminal = [row for row in rows if row[2] in ("id", "gm", "gds", "cgg")]
    assert len(terminal) == 24 and max(row[5] for row in terminal) < 1e-3


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_ft_against_the_current_gain(tmp_path, check_frame, device):
    # Short-circuit current gain at 100 MHz, well below fT, extrapolated at
    # -20 dB per decade.
    sign = gmid.sign(device)
    vgs = MODERATE.vgs[device]
    deck = "\n".join([
        "* current gain of one device", ngspice.header("tt", "typ", "typ"), ".temp 27",
        f"vg g 0 {sign * vgs:g} ac 1", f"vd d 0 {sign * MODERATE.vds:g}",
        f"x1 d g 0 0 {gmid.DEVICES[device]} {gmid.geometry(gmid.WIDTH, MODERATE.length)}",
        ".control", "ac lin 1 1e8 1e8", "let ft = 1e8*abs(i(vd))/abs(i(vg))", "print ft",
        ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path, ["ft"])["ft"]
    table = _write(tmp_path, check_frame)
    stored = gmid.at_vgs(gmid.curve(table, device, MODERATE.length), vgs, MODERATE.vds)
    assert stored["ft"] == pytest.approx(found, rel=0.01)


def test_swapped_devices_are_caught(tmp_path, check_frame):
    swapped = check_frame.copy()
    swapped["device"] = swapped["device"].map({"nfet": "pfet", "pfet": "nfet"})
    rows = gmid.check(_write(tmp_path, swapped), tmp_path / "check")
    missed = _missed(rows)
    for point in gmid.CHECK_POINTS:
        assert (point.name, "nfet", "id") in missed and (point.name, "pfet", "id") in missed


def test_ignored_body_bias_is_caught(tmp_path, check_frame):
    # Every row at VSB 0.4 V holds the figures of VSB 0
    flat = check_frame.copy()
    zero = flat[flat["vsb"] == 0.0].reset_index(drop=True)
    flat.loc[flat["vsb"] == BODY.vsb, list(gmid.QUANTITIES)] = zero[list(gmid.QUANTITIES)].values
    rows = gmid.check(_write(tmp_path, flat), tmp_path / "check")
    missed = _missed(rows)
    assert {("body", device, name) for device in gmid.DEVICES
            for name in ("id", "gm", "vth")} <= missed
    assert not {row for row in missed if row[0] != "body"}


def test_kit_figures_in_the_terminal_columns_are_caught(tmp_path, check_frame):
    kit = check_frame.copy()
    for name in ("gm", "gds", "cgg"):
        kit[name] = kit[f"{name}_kit"]
    missed = _missed(gmid.check(_write(tmp_path, kit), tmp_path / "check"))
    assert {("strong", device, name) for device in gmid.DEVICES
            for name in ("gm", "gds")} <= missed

    # The kit's cgg lies 2.4 percent above the pfet's gate current there, and
    # 1.5 percent above the nfet's, inside the 2 percent band
    assert ("strong", "pfet", "cgg") in missed
    assert ("strong", "nfet", "cgg") not in missed


@pytest.mark.parametrize("column, caught", [
    ("id", {"id"}), ("gm", {"gm"}), ("gds", {"gds"}), ("cgg", {"cgg"}),
    ("cgg_kit", {"cgg_kit"}), ("cgs_kit", {"cgs_kit", "cgs_ac"}),
    ("cgd_kit", {"cgd_kit", "cgd_ac"}),
])
def test_doubled_column_is_caught(tmp_path, check_frame, column, caught):
    doubled = check_frame.copy()
    doubled[column] = 2 * doubled[column]
    rows = gmid.check(_write(tmp_path, doubled), tmp_path / "check")
    assert {row[2] for row in rows if not row[6]} == caught


@pytest.mark.parametrize("spoil, caught", [
    (lambda value: dict(value, cgs=-value["cgs"]), "cgs_ac"),
    (lambda value: dict(value, cgdo=0 * value["cgdo"]), "cgd_ac"),
])
def test_wrong_mapping_is_caught_by_the_gate_currents(tmp_path, monkeypatch, spoil, caught):
    # The table and the operating point share the mapping, the AC run does not
    original = gmid.figures_of
    monkeypatch.setattr(gmid, "figures_of", lambda value: original(spoil(value)))
    frame = gmid.run_sweep("tt", 27.0, CHECK_SWEEP, tmp_path / "sweep")
    rows = gmid.check(_write(tmp_path, frame), tmp_path / "check")
    missed = {row[2] for row in rows if not row[6]}
    assert caught in missed and not missed & {"id", "gm", "cgs_kit", "cgd_kit"}


def test_check_bias_off_the_grid_fails(tmp_path, check_frame):
    table = _write(tmp_path, check_frame[check_frame["length"] == STRONG.length])
    with pytest.raises(gmid.GmidError, match="no single nfet row"):
        gmid.check(table, tmp_path / "check")


# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------

TINY = gmid.Sweep(lengths=(0.5,), vgs=(0.0, 1.8, 0.3), vds=(0.5, 1.0, 0.5), vsb=(0.0, 0.4))


def test_corners_of_one_condition_share_a_run(tmp_path):
    corners = [TYPICAL, dict(TYPICAL, name="tt_low", vdd=1.62, res="low"),
               dict(TYPICAL, name="tt_cold", temp=-40)]
    runs = gmid.build(corners, tmp_path, TINY, jobs=2)
    assert sorted((key, len(paths)) for key, paths, _ in runs) == \
        [(("tt", -40.0), 1), (("tt", 27.0), 2)]
    assert "run shared with tt_low" in (tmp_path / "tt.csv").read_text().splitlines()[0]
    tables = {name: gmid.load(name, tmp_path) for name in ("tt", "tt_low", "tt_cold")}
    assert tables["tt"].frame.equals(tables["tt_low"].frame)
    cold = gmid.at_vgs(gmid.curve(tables["tt_cold"], "nfet", 0.5), 0.3, 1.0)["id_w"]
    warm = gmid.at_vgs(gmid.curve(tables["tt"], "nfet", 0.5), 0.3, 1.0)["id_w"]
    assert cold < warm / 10


def test_sweep_rows_follow_the_bias(tmp_path):
    frame = gmid.run_sweep("tt", 27.0, TINY, tmp_path)
    assert len(frame) == 2 * 1 * 2 * 7 * 2
    assert list(frame.columns) == list(gmid.COLUMNS)
    assert sorted(set(frame["vds"])) == [0.5, 1.0]
    assert sorted(set(frame["vsb"])) == [0.0, 0.4]
    assert sorted(set(frame["vgs"])) == [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]
    for device in gmid.DEVICES:
        rows = frame[frame["device"] == device]
        assert rows.sort_values("vgs").groupby(["vsb", "vds"])["id"].apply(
            lambda current: current.is_monotonic_increasing).all()
        assert (rows["cgg"] > 0).all()
        on = rows[rows["vgs"] == 1.8].set_index(["vsb", "vds"])["id"]
        assert (on.loc[0.4] < on.loc[0.0]).all()


def _ramp_data(tmp_path, ramp):
    sweep = gmid.Sweep(lengths=(0.5,), vgs=(0.0, 0.2, 0.1), vds=(0.9, 0.9, 0.1), vsb=(0.0,))
    names = [f"i(vq{gmid.copy_label(device, 0, 0, 'd0')})" for device in gmid.DEVICES]
    lines = [" ".join(["time", "v(r)"] + names)]
    lines += [f"{index} {value!r} -1e-15 1e-15" for index, value in enumerate(ramp)]
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, sweep


def test_ramp_reads_the_gate_current(tmp_path):
    path, sweep = _ramp_data(tmp_path, [-0.05, 0.0, 0.1, 0.2, 0.3])
    frame = gmid._parse_ramp(path, sweep)
    assert len(frame) == 2 * 3
    assert np.allclose(frame["cgg"], 1e-15)

    # The last step's middle just reaches the top row
    path, sweep = _ramp_data(tmp_path, [-0.05, 0.0, 0.1, 0.19, 0.2102])
    assert len(gmid._parse_ramp(path, sweep)) == 2 * 3


@pytest.mark.parametrize("ramp, message", [
    ([-0.05, 0.1, 0.1, 0.2, 0.3], "does not rise"),
    ([0.05, 0.1, 0.2, 0.3], "does not rise"),
    ([-0.05, 0.0, 0.1, 0.19, 0.2098], "does not rise"),
    ([-0.05], "1 rows, expected at least 3"),
])
def test_bad_ramp_fails(tmp_path, ramp, message):
    path, sweep = _ramp_data(tmp_path, ramp)
    with pytest.raises(gmid.GmidError, match=message):
        gmid._parse_ramp(path, sweep)


def test_missing_ramp_data_fails(tmp_path):
    _, sweep = _ramp_data(tmp_path, [-0.05, 0.0, 0.1, 0.2, 0.3])
    with pytest.raises(gmid.GmidError, match="wrote no data"):
        gmid._parse_ramp(tmp_path / "none.txt", sweep)


def test_rows_without_a_ramp_fail(tmp_path):
    path, sweep = _ramp_data(tmp_path, [-0.05, 0.0, 0.1, 0.2, 0.3])
    ramped = gmid._parse_ramp(path, sweep)
    swept = ramped.drop(columns="cgg").assign(**{name: 1.0 for name in gmid.QUANTITIES
                                                 if name != "cgg"})
    assert len(gmid.merge(swept.copy(), ramped.copy())) == len(swept)
    with pytest.raises(gmid.GmidError, match="no pfet row at L=0.5 um, VSB 0 V, VDS 0.9 V, "
                                             "VGS 0.2 V"):
        gmid.merge(swept, ramped.iloc[:-1].copy())


@pytest.mark.parametrize("allowed, jobs, count, expected", [
    ({0, 1}, None, 10, 2), ({0, 1, 2, 3, 4, 5, 6, 7}, None, 10, 8), ({3}, None, 10, 1),
    ({0, 1}, 5, 10, 5), ({0, 1}, None, 1, 1),
])
def test_workers_follow_the_allowed_cpus(monkeypatch, allowed, jobs, count, expected):
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: allowed, raising=False)
    assert ngspice.cpus() == len(allowed)
    assert gmid.workers(count, jobs) == expected


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="kit nokit"):
        gmid.build([TYPICAL], tmp_path, TINY, kit="nokit")
    assert not list(tmp_path.glob("*.csv"))


@pytest.mark.parametrize("corner, message", [
    (dict(TYPICAL, process="xx"), "process 'xx' is unknown"),
    ({"name": "tt", "process": "tt"}, "field 'temp' is missing"),
    (dict(TYPICAL, temp="hot"), "is not a number"),
    (dict(TYPICAL, name="t t"), "cannot name a run folder"),
])
def test_bad_corner_fails(tmp_path, corner, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.build([corner], tmp_path, TINY)


def test_no_corners_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no corners"):
        gmid.build([], tmp_path, TINY)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _project(tmp_path):
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "specs" / "ppf8.toml", tmp_path / "specs")


@pytest.mark.parametrize("spoil, status, verdict", [
    (None, 0, "GMID CHECK PASS"),
    ("id", 1, "GMID CHECK FAIL"),
])
def test_command_exit_code(tmp_path, monkeypatch, capsys, spoil, status, verdict):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(gmid, "Sweep", lambda: CHECK_SWEEP)
    if spoil:
        original = gmid._parse_sweep

        def spoiled(path, sweep):
            frame = original(path, sweep)
            frame[spoil] = 1.05 * frame[spoil]
            return frame
        monkeypatch.setattr(gmid, "_parse_sweep", spoiled)
    assert cli.main(["gmid", "specs/ppf8.toml", "--jobs", "2"]) == status
    output = capsys.readouterr().out
    assert output.rstrip().splitlines()[-1] == verdict
    placed = list((tmp_path / "build" / "gmid").glob("*.csv"))
    staged = list((tmp_path / "build" / "gmid.staged").glob("*.csv"))
    block = spec.load(tmp_path / "specs" / "ppf8.toml")
    tables = len(block.corners) + len(block.crossings)
    assert tables == 8
    assert (len(placed), len(staged)) == ((tables, 0) if status == 0 else (0, tables))


def test_failed_check_keeps_the_last_good_tables(tmp_path, monkeypatch, capsys):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(gmid, "Sweep", lambda: CHECK_SWEEP)
    assert cli.main(["gmid", "specs/ppf8.toml", "--jobs", "2"]) == 0
    good = (tmp_path / "build" / "gmid" / "tt.csv").read_text()

    original = gmid._parse_sweep

    def spoiled(path, sweep):
        frame = original(path, sweep)
        frame["cgd_kit"] = 2 * frame["cgd_kit"]
        return frame
    monkeypatch.setattr(gmid, "_parse_sweep", spoiled)
    assert cli.main(["gmid", "specs/ppf8.toml", "--jobs", "2"]) == 1
    assert (tmp_path / "build" / "gmid" / "tt.csv").read_text() == good
    assert "cgd_ac" in capsys.readouterr().out


@pytest.mark.parametrize("jobs", ["0", "-3"])
def test_jobs_below_one_fail(tmp_path, monkeypatch, capsys, jobs):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["gmid", "specs/ppf8.toml", "--jobs", jobs]) == 1
    assert "at least one run" in capsys.readouterr().err
