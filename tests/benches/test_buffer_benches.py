# -----------------------------------------------------------------------------
# test_buffer_benches.py  Buffer benches of ppf8 and their post scripts
# -----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from microsizer import ngspice
from microsizer.filter import netlist, sizing

ROOT      = Path(__file__).resolve().parents[2]
CASES     = ROOT / "tests" / "cases"
STANDIN   = CASES / "ppf8_buffers_standin.spice"
RESISTIVE = CASES / "ppf8_filter_resistive.spice"
VDD       = 1.8


def _bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ac_post = _bench("ac_post")
startup_post = _bench("startup_post")


def _post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def _garble(path, line_number):
    lines = path.read_text().splitlines(keepends=True)
    lines[line_number - 1] = lines[line_number - 1].replace("e", "x", 1)
    path.write_text("".join(lines))


# -----------------------------------------------------------------------------
# Hand-made sweeps
# -----------------------------------------------------------------------------
# Both curves are given in dB at the same frequencies. WIDE reads -0.5 dB at
# 20 MHz (halfway between 10 and 40 MHz on a log axis), 1.5 dB of margin at
# 500 MHz and its -3 dB point at 1e9 * 3 ** 0.25 Hz. NARROW is 1 dB higher at
# 20 MHz, has 1.0 dB of margin and its -3 dB point at 500e6 * 2 ** 0.5 Hz.

FREQUENCIES = [1e6, 1e7, 4e7, 2e8, 5e8, 1e9, 3e9]
WIDE        = [0.2, 0.0, -1.0, -1.5, -2.0, -2.5, -6.5]
NARROW      = [1.2, 1.0, 0.0, -0.5, -1.5, -3.5, -9.0]


def _sweep(folder, first, second, frequencies=FREQUENCIES):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" frequency       gainp           gainn"]
    lines += [f" {frequency:.8e}  {10 ** (level_p / 20):.8e}  {10 ** (level_n / 20):.8e}"
              for frequency, level_p, level_n in zip(frequencies, first, second)]
    path = folder / ac_post.DATA
    path.write_text("\n".join(lines) + "\n")
    return path


def _ac_figures(path):
    return ac_post.figures(ac_post.read_table(path, ("frequency", "gainp", "gainn")))


def test_ac_reference_is_interpolated_at_20_mhz(tmp_path):
    found = _ac_figures(_sweep(tmp_path, WIDE, WIDE))
    assert found["gain_db"] == pytest.approx(-0.5, abs=1e-6)
    assert found["bw_mhz"] == pytest.approx(1e3 * 3 ** 0.25, rel=1e-6)
    assert found["margin_db"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("drop, falls", [(2.99, False), (3.01, True)])
def test_ac_drop_just_either_side_of_3_db(tmp_path, drop, falls):
    levels = WIDE[:-1] + [-0.5 - drop]
    path = _sweep(tmp_path, levels, WIDE)
    if falls:
        fraction = 1.0 / (drop - 2.0)
        assert _ac_figures(path)["bwp_mhz"] == pytest.approx(1e3 * 3 ** fraction, rel=1e-6)
    else:
        with pytest.raises(ac_post.BenchError, match="bufp: gain stays within 3 dB"):
            _ac_figures(path)


@pytest.mark.parametrize("swap", [False, True])
def test_ac_picks_the_lower_buffer_in_both_orders(tmp_path, swap):
    first, second = (NARROW, WIDE) if swap else (WIDE, NARROW)
    found = _ac_figures(_sweep(tmp_path, first, second))
    narrow, wide = 500 * 2 ** 0.5, 1e3 * 3 ** 0.25
    assert found["bw_mhz"] == pytest.approx(narrow, rel=1e-6)
    assert found["gain_db"] == pytest.approx(-0.5, abs=1e-6)
    assert found["margin_db"] == pytest.approx(1.0, abs=1e-6)
    assert (found["bwp_mhz"], found["bwn_mhz"]) == pytest.approx(
        (narrow, wide) if swap else (wide, narrow), rel=1e-6)


def test_ac_dip_below_20_mhz_is_not_a_corner(tmp_path):
    found = _ac_figures(_sweep(tmp_path, [-5.0] + WIDE[1:], WIDE))
    assert found["bwp_mhz"] == pytest.approx(1e3 * 3 ** 0.25, rel=1e-6)


def test_ac_sweep_that_never_falls_fails(tmp_path):
    _sweep(tmp_path, WIDE, [0.0] * len(FREQUENCIES))
    result = _post("ac_post", tmp_path)
    assert result.returncode != 0
    assert "bufn: gain stays within 3 dB" in result.stderr
    assert "bw_mhz" not in result.stdout


def test_ac_sweep_starting_above_20_mhz_fails(tmp_path):
    path = _sweep(tmp_path, WIDE[2:], WIDE[2:], FREQUENCIES[2:])
    with pytest.raises(ac_post.BenchError, match="does not hold 20 MHz"):
        _ac_figures(path)


def test_ac_zero_gain_fails(tmp_path):
    path = _sweep(tmp_path, WIDE, WIDE)
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:2] + ["0.0"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ac_post.BenchError, match="bufn: gain 0 at 1e\\+06 Hz"):
        _ac_figures(path)


def test_ac_missing_file_fails(tmp_path):
    result = _post("ac_post", tmp_path)
    assert result.returncode != 0
    assert "ac_gain.dat not found" in result.stderr


def test_ac_garbled_line_fails(tmp_path):
    path = _sweep(tmp_path, WIDE, NARROW)
    _garble(path, 4)
    result = _post("ac_post", tmp_path)
    assert result.returncode != 0
    assert "line 4: unreadable value" in result.stderr
    assert result.stdout == ""


def test_ac_short_line_fails(tmp_path):
    path = _sweep(tmp_path, WIDE, NARROW)
    path.write_text(path.read_text() + " 4.00000000e+09  1.0\n")
    with pytest.raises(ac_post.BenchError, match="line 9: 2 values, expected 3"):
        _ac_figures(path)


def test_ac_missing_column_fails(tmp_path):
    path = _sweep(tmp_path, WIDE, NARROW)
    path.write_text(path.read_text().replace("gainn", "gain_n", 1))
    with pytest.raises(ac_post.BenchError, match="column gainn missing"):
        _ac_figures(path)


def test_ac_without_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ac_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# -----------------------------------------------------------------------------
# Hand-made transients
# -----------------------------------------------------------------------------
# Each run rises linearly from a dead supply to the deviations of SHAPES at the
# end of its ramp and is sampled every 0.05 us after it. Corners are in us
# after the end of the ramp and in V from the operating point. vbp comes within
# 10 mV last, 2 us after the ramp, and the reference reaches 90 % at 1.6 us.
# The step comes at 50 us and the run ends at 80 us. After the step bufp swings
# 25 mV down and 5 mV past (20 %) and is back within 10 mV at 50.4 us, bufn
# swings 20 mV down and 2.5 mV past (12.5 %) and is back at 50.3 us.

MIDDLE    = VDD / 2
OPERATING = {"v(xbuf.vbp)": 0.91, "v(xbuf.vbn)": 0.94, "v(bufp)": 0.903, "v(bufn)": 0.898,
             "v(xbuf.xbias.ns)": 0.1, "v(vdd)": VDD}
STEP_US   = 50.0
END_US    = 80.0
AFTER     = numpy.round(numpy.arange(0, 1600.5) * 0.05, 6)
SHAPES    = {"v(xbuf.vbp)":      {"start": -0.03, "reach": 3.0},
             "v(xbuf.vbn)":      {"start": 0.02, "reach": 2.0},
             "v(bufp)":          {"start": -0.02, "reach": 1.0,
                                  "swing": 0.025, "past": 0.005, "rise": 0.6},
             "v(bufn)":          {"start": -0.04, "reach": 2.0,
                                  "swing": 0.02, "past": 0.0025, "rise": 0.45},
             "v(xbuf.xbias.ns)": {"start": -0.05, "reach": 2.0}}
STEP      = [(STEP_US, 0.0), (STEP_US + 0.01, 0.05)]
BAND      = startup_post.BIAS + startup_post.OUTPUTS
INSTANTS  = {"before": "before the step", "after": "at the end"}


def _corners(ramp, column, shape, operating):
    level = operating[column]
    if "corners" in shape:
        return [(-ramp, 0.0)] + [(when, level + deviation) for when, deviation in shape["corners"]]
    before = level + shape.get("before", 0.0)
    after = level + shape.get("after", 0.0)
    corners = [(-ramp, 0.0), (0.0, level + shape["start"]), (shape["reach"], before),
               (STEP_US, before)]
    if "swing" in shape:
        corners += [(STEP_US + 0.1, before - shape["swing"]),
                    (STEP_US + 0.1 + shape["rise"], after + shape["past"]),
                    (STEP_US + 3.0, after)]
    else:
        corners += [(STEP_US + 1.0, after)]
    return corners + [(END_US, after)]


def _write(path, names, rows):
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _transients(folder, changes=None, operating=OPERATING, ramps=None, end=END_US):
    """Operating point and the three runs; changes maps a ramp to its columns' changes."""
    folder.mkdir(parents=True, exist_ok=True)
    point = startup_post.POINT
    _write(folder / startup_post.OPERATING, ("vdd",) + point,
           [[operating["v(vdd)"]] + [operating[name] for name in point]])
    for name, seconds in startup_post.RAMPS.items():
        ramp = (ramps or {}).get(name, seconds * 1e6)
        run = (changes or {}).get(name, {})
        times = numpy.concatenate([numpy.linspace(-ramp, 0, 101)[:-1], AFTER[AFTER <= end]])
        columns = []
        for column in startup_post.COLUMNS[1:]:
            if column in SHAPES:
                shape = dict(SHAPES[column], **run.get(column, {}))
                corners = _corners(ramp, column, shape, operating)
            else:
                corners = run.get(column, {startup_post.SUPPLY: [(-ramp, 0.0), (0.0, VDD)],
                                           startup_post.STEP: STEP}[column])
            when, values = zip(*corners)
            columns.append(numpy.interp(times, when, values))
        _write(folder / f"startup_{name}.dat", startup_post.COLUMNS,
               zip((times + ramp) * 1e-6, *columns))
    return folder


def _startup(folder):
    return startup_post.figures(*startup_post.read_runs(folder))


def _missed(folder):
    with pytest.raises(startup_post.Missed) as missed:
        _startup(folder)
    return missed.value.lines


def test_startup_figures_of_the_hand_case(tmp_path):
    found = _startup(_transients(tmp_path))
    assert found["op_reference_mv"] == pytest.approx(100.0, rel=1e-9)
    for name, seconds in startup_post.RAMPS.items():
        assert found[f"ramp_{name}_settle_us"] == pytest.approx(seconds * 1e6 + 2.0, rel=1e-6)
        assert found[f"ramp_{name}_offset_mv"] == pytest.approx(3.0, rel=1e-6)
        assert found[f"ramp_{name}_overshoot_pct"] == pytest.approx(20.0, rel=1e-6)
        assert found[f"ramp_{name}_step_settle_us"] == pytest.approx(0.4, abs=1e-6)
    assert len(found) == 1 + 4 * len(startup_post.RAMPS)


def test_startup_figures_are_printed(tmp_path):
    result = _post("startup_post", _transients(tmp_path))
    found = _printed(result)
    assert found["ramp_10us_settle_us"] == pytest.approx(12.0, rel=1e-5)
    assert found["ramp_1ms_step_settle_us"] == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("instant", INSTANTS)
@pytest.mark.parametrize("side", [-1, 1])
def test_startup_just_within_the_band_passes(tmp_path, side, instant):
    changes = {column: {instant: side * 0.0099} for column in BAND}
    _startup(_transients(tmp_path, {"10us": changes}))


@pytest.mark.parametrize("instant", INSTANTS)
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("column", BAND)
def test_startup_just_past_the_band_fails(tmp_path, column, side, instant):
    lines = _missed(_transients(tmp_path, {"10us": {column: {instant: side * 0.0101}}}))
    level = OPERATING[column]
    assert lines == [f"ramp 10us, {INSTANTS[instant]}: {column} at {level + side * 0.0101:.4g} V, "
                     f"{side * 10.1:+.3g} mV from the operating point's {level:.4g} V"]


@pytest.mark.parametrize("instant", INSTANTS)
@pytest.mark.parametrize("ratio, falls", [(0.899, True), (0.901, False)])
def test_startup_reference_either_side_of_90_percent(tmp_path, ratio, falls, instant):
    changes = {"1ms": {startup_post.REFERENCE: {instant: 0.1 * (ratio - 1)}}}
    folder = _transients(tmp_path, changes)
    if falls:
        assert _missed(folder) == [f"ramp 1ms, {INSTANTS[instant]}: reference current at 89.9 % "
                                   f"of the operating point's, v(xbuf.xbias.ns) 89.9 mV "
                                   f"against 100 mV"]
    else:
        _startup(folder)


@pytest.mark.parametrize("level, dead", [(0.0199, True), (0.0201, False)])
def test_startup_operating_point_either_side_of_the_floor(tmp_path, level, dead):
    folder = _transients(tmp_path, operating=dict(OPERATING, **{startup_post.REFERENCE: level}))
    if dead:
        with pytest.raises(startup_post.BenchError, match="dead state, v\\(xbuf.xbias.ns\\) "
                                                          "19.9 mV below the floor of 20 mV"):
            _startup(folder)
    else:
        assert _startup(folder)["op_reference_mv"] == pytest.approx(20.1, rel=1e-9)


@pytest.mark.parametrize("name", list(startup_post.RAMPS))
def test_startup_each_ramp_is_judged(tmp_path, name):
    lines = _missed(_transients(tmp_path, {name: {"v(xbuf.vbn)": {"before": 0.02}}}))
    assert lines == [f"ramp {name}, before the step: v(xbuf.vbn) at 0.96 V, +20 mV from the "
                     f"operating point's 0.94 V"]


def test_startup_dead_reference_names_the_reference_first(tmp_path):
    dead = {startup_post.REFERENCE: {"corners": [(0.0, -0.1), (END_US, -0.1)]}}
    result = _post("startup_post", _transients(tmp_path, {name: dead for name in
                                                          startup_post.RAMPS}))
    assert result.returncode != 0
    assert result.stdout == ""
    last = result.stderr.strip().splitlines()[-1]
    assert last == ("startup_post: ramp 100ns, before the step: reference current at 0 % of the "
                    "operating point's, v(xbuf.xbias.ns) 0 mV against 100 mV, 5 more misses above")


@pytest.mark.parametrize("column", startup_post.OUTPUTS)
def test_startup_settling_picks_the_slower_output_in_both_orders(tmp_path, column):
    found = _startup(_transients(tmp_path, {"10us": {column: {"start": -0.05, "reach": 4.0}}}))
    assert found["ramp_10us_settle_us"] == pytest.approx(13.2, rel=1e-6)
    assert found["ramp_100ns_settle_us"] == pytest.approx(2.1, rel=1e-6)


@pytest.mark.parametrize("outp, outn, offset", [(0.903, 0.898, 3.0), (0.898, 0.903, 3.0),
                                                (0.902, 0.896, 4.0), (0.896, 0.902, 4.0)])
def test_startup_offset_picks_the_larger_magnitude_in_both_orders(tmp_path, outp, outn, offset):
    operating = dict(OPERATING, **{"v(bufp)": outp, "v(bufn)": outn})
    found = _startup(_transients(tmp_path, operating=operating))
    assert found["ramp_1ms_offset_mv"] == pytest.approx(offset, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_startup_step_picks_the_worse_output_in_both_orders(tmp_path, swap):
    first, second = SHAPES["v(bufp)"], SHAPES["v(bufn)"]
    if swap:
        first, second = second, first
    found = _startup(_transients(tmp_path, {"10us": {"v(bufp)": first, "v(bufn)": second}}))
    assert found["ramp_10us_overshoot_pct"] == pytest.approx(20.0, rel=1e-6)
    assert found["ramp_10us_step_settle_us"] == pytest.approx(0.4, abs=1e-6)


def test_startup_step_settling_waits_for_every_judged_signal(tmp_path):
    late = {"corners": [(0.0, 0.0), (STEP_US, 0.0), (STEP_US + 1.0, 0.02),
                        (STEP_US + 2.0, 0.0), (END_US, 0.0)]}
    found = _startup(_transients(tmp_path, {"100ns": {"v(xbuf.vbp)": late}}))
    assert found["ramp_100ns_step_settle_us"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("entry, settled", [(37.45, True), (37.55, False)])
def test_startup_bias_just_either_side_of_the_hold(tmp_path, entry, settled):
    slow = {"corners": [(0.0, -0.03), (entry, -0.01), (entry + 1.0, 0.0), (END_US, 0.0)]}
    folder = _transients(tmp_path, {"10us": {"v(xbuf.vbp)": slow}})
    if settled:
        assert _startup(folder)["ramp_10us_settle_us"] == pytest.approx(10 + entry, rel=1e-6)
    else:
        assert _missed(folder) == [f"ramp 10us: v(xbuf.vbp) enters its band only at "
                                   f"{10 + entry:.4g} us, too close to the step at 60 us to "
                                   f"count as settled"]


@pytest.mark.parametrize("entry, settled", [(22.45, True), (22.55, False)])
def test_startup_step_just_either_side_of_the_hold(tmp_path, entry, settled):
    slow = {"corners": [(0.0, -0.04), (2.0, 0.0), (STEP_US, 0.0), (STEP_US + 0.1, -0.03),
                        (STEP_US + entry, -0.01), (STEP_US + entry + 1.0, 0.0), (END_US, 0.0)]}
    folder = _transients(tmp_path, {"10us": {"v(bufn)": slow}})
    if settled:
        assert _startup(folder)["ramp_10us_step_settle_us"] == pytest.approx(entry, abs=1e-6)
    else:
        assert _missed(folder) == [f"ramp 10us: v(bufn) enters its band only at "
                                   f"{60 + entry:.4g} us, too close to the end at 90 us to "
                                   f"count as settled"]


@pytest.mark.parametrize("swing, moves", [(0.0049, False), (0.0051, True)])
def test_startup_swing_just_either_side_of_the_least(tmp_path, swing, moves):
    flat = {"swing": swing, "past": 0.0}
    folder = _transients(tmp_path, {"10us": {"v(bufp)": flat}})
    if moves:
        assert _startup(folder)["ramp_10us_overshoot_pct"] == pytest.approx(12.5, rel=1e-6)
    else:
        with pytest.raises(startup_post.BenchError, match="ramp 10us: v\\(bufp\\) moves 4.9 mV"):
            _startup(folder)


@pytest.mark.parametrize("height, enough", [(0.0099, False), (0.0101, True)])
def test_startup_step_height_just_either_side_of_the_least(tmp_path, height, enough):
    step = [(STEP_US, 0.0), (STEP_US + 0.01, height)]
    folder = _transients(tmp_path, {"1ms": {startup_post.STEP: step}})
    if enough:
        assert _startup(folder)["ramp_1ms_step_settle_us"] == pytest.approx(0.4, abs=1e-6)
    else:
        with pytest.raises(startup_post.BenchError, match="ramp 1ms: common-mode step of 9.9 mV"):
            _startup(folder)


@pytest.mark.parametrize("crossing, right", [(5.4, True), (5.6, False)])
def test_startup_ramp_just_either_side_of_its_tolerance(tmp_path, crossing, right):
    supply = [(-10.0, 0.0), (crossing - 10.0, VDD / 2), (0.0, VDD)]
    folder = _transients(tmp_path, {"10us": {startup_post.SUPPLY: supply}})
    if right:
        _startup(folder)
    else:
        with pytest.raises(startup_post.BenchError, match="ramp 10us: the supply passes half of "
                                                          "1.8 V at 5.6 us, expected 5 us"):
            _startup(folder)


def test_startup_run_with_another_ramp_fails(tmp_path):
    folder = _transients(tmp_path, ramps={"1ms": 10.0})
    with pytest.raises(startup_post.BenchError, match="ramp 1ms: the supply passes half of "
                                                      "1.8 V at 5 us, expected 500 us"):
        _startup(folder)


@pytest.mark.parametrize("start, dead", [(0.0009, True), (0.0011, False)])
def test_startup_supply_start_either_side_of_zero(tmp_path, start, dead):
    supply = [(-1000.0, start), (0.0, VDD)]
    folder = _transients(tmp_path, {"1ms": {startup_post.SUPPLY: supply}})
    if dead:
        _startup(folder)
    else:
        with pytest.raises(startup_post.BenchError, match="ramp 1ms: the supply starts at "
                                                          "0.0011 V, not from 0"):
            _startup(folder)


@pytest.mark.parametrize("change, same", [(0.0009, True), (0.0011, False)])
def test_startup_supply_either_side_of_the_operating_point(tmp_path, change, same):
    folder = _transients(tmp_path, operating=dict(OPERATING, **{"v(vdd)": VDD + change}))
    if same:
        _startup(folder)
    else:
        with pytest.raises(startup_post.BenchError, match="ramp 100ns: the supply reads 1.8 V "
                                                          "before the step, the operating "
                                                          "point's 1.801 V"):
            _startup(folder)


def test_startup_band_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    assert startup_post.entry_time(times, [0.0099, -0.0099, 0.0, 0.0], -0.01, 0.01, 0, 3) == 0.0
    assert startup_post.entry_time(times, [0.0, 0.0101, 0.0, 0.0], -0.01, 0.01, 0, 3) == \
        pytest.approx(1.0 + 0.1 / 10.1)
    assert startup_post.entry_time(times, [0.0, -0.0101, 0.0, 0.0], -0.01, 0.01, 0, 3) == \
        pytest.approx(1.0 + 0.1 / 10.1)
    assert startup_post.entry_time(times, [0.5, 0.95, 0.85, 1.0], 0.9, math.inf, 0, 3) == \
        pytest.approx(2.0 + 0.05 / 0.15)


def test_startup_step_at_the_start_fails(tmp_path):
    folder = _transients(tmp_path, {"10us": {startup_post.STEP: [(0.0, 0.05)]}})
    with pytest.raises(startup_post.BenchError, match="ramp 10us: the common-mode step is "
                                                      "already up at the start"):
        _startup(folder)


def test_startup_step_before_the_end_of_the_ramp_fails(tmp_path):
    step = [(-500.0, 0.0), (-499.99, 0.05)]
    folder = _transients(tmp_path, {"1ms": {startup_post.STEP: step}})
    with pytest.raises(startup_post.BenchError, match="ramp 1ms: the step at 500 us comes "
                                                      "before the ramp ends"):
        _startup(folder)


def test_startup_run_ending_at_the_step_fails(tmp_path):
    result = _post("startup_post", _transients(tmp_path, end=STEP_US + 0.05))
    assert result.returncode != 0
    assert "ramp 100ns: the run ends at 50.15 us, at the step" in result.stderr


def test_startup_time_going_back_fails(tmp_path):
    path = _transients(tmp_path) / "startup_10us.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("".join(lines))
    with pytest.raises(startup_post.BenchError, match="ramp 10us: time does not rise"):
        _startup(tmp_path)


@pytest.mark.parametrize("name", ["startup_op.dat", "startup_100ns.dat", "startup_10us.dat",
                                  "startup_1ms.dat"])
def test_startup_missing_file_fails(tmp_path, name):
    (_transients(tmp_path) / name).unlink()
    result = _post("startup_post", tmp_path)
    assert result.returncode != 0
    assert f"{name} not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, line_number", [("startup_op.dat", 2), ("startup_1ms.dat", 1500)])
def test_startup_garbled_line_fails(tmp_path, name, line_number):
    _garble(_transients(tmp_path) / name, line_number)
    result = _post("startup_post", tmp_path)
    assert result.returncode != 0
    assert f"{name} line {line_number}: unreadable value" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["startup_op.dat", "startup_100ns.dat"])
def test_startup_missing_column_fails(tmp_path, name):
    path = _transients(tmp_path) / name
    path.write_text(path.read_text().replace("v(xbuf.vbn)", "v(xbuf.vbn2)", 1))
    with pytest.raises(startup_post.BenchError, match="column v\\(xbuf.vbn\\) missing"):
        _startup(tmp_path)


def test_startup_operating_point_of_two_rows_fails(tmp_path):
    path = _transients(tmp_path) / startup_post.OPERATING
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    with pytest.raises(startup_post.BenchError, match="2 data rows, an operating point has "
                                                      "exactly 1"):
        _startup(tmp_path)


def test_startup_short_operating_point_fails(tmp_path):
    path = _transients(tmp_path) / startup_post.OPERATING
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(startup_post.BenchError, match="line 2: 6 values, expected 7"):
        _startup(tmp_path)


def test_startup_without_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# -----------------------------------------------------------------------------
# ngspice runs with the stand-in
# -----------------------------------------------------------------------------

def _filter_cell():
    return netlist.subcircuit(sizing.read(CASES / "ppf8_filter_sizing.json"))


def _run(name, folder, buffers=None, load=None, figures=()):
    """Run a bench as the sign-off would, with models, cells and vdd put after its title."""
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines(keepends=True)
    cells = (buffers or STANDIN.read_text()) + (load or _filter_cell())
    deck = title + f".param vdd={VDD}\n" + ngspice.header("tt", "typ", "typ") + cells + "".join(body)
    return ngspice.run(deck, folder, figures)


def _printed(result):
    assert result.returncode == 0, result.stderr
    return ngspice.figures_of(result.stdout)


def test_dc_bench_with_the_standin(tmp_path):
    found = _run("dc", tmp_path, figures=("idd_ma", "bufp_v", "bufn_v"))
    assert found["idd_ma"] == pytest.approx(1e3 * VDD / 900, rel=1e-6)
    assert found["bufp_v"] == pytest.approx(MIDDLE, abs=1e-4)
    assert found["bufn_v"] == pytest.approx(MIDDLE, abs=1e-4)


def test_ac_bench_with_the_standin(tmp_path):
    _run("ac", tmp_path)
    found = _printed(_post("ac_post", tmp_path))
    assert set(found) == {"bw_mhz", "gain_db", "bwp_mhz", "bwn_mhz", "margin_db"}
    assert found["bwp_mhz"] == pytest.approx(found["bwn_mhz"], rel=1e-6)
    assert 300 < found["bw_mhz"] < 700
    assert abs(found["gain_db"]) < 0.5


# A single pole at 100 MHz into a resistor falls 3 dB below its 20 MHz gain at
# 100 * sqrt(10 ** 0.3 * (1 + 0.2 ** 2) - 1) MHz, 103.69 MHz. A reference at DC
# would read 99.76 MHz, and half power at 20 MHz 103.92 MHz.
def test_ac_bench_single_pole_against_closed_form(tmp_path):
    buffers = STANDIN.read_text()
    assert "pole=700meg" in buffers
    buffers = buffers.replace("pole=700meg", "pole=100meg")
    _run("ac", tmp_path, buffers=buffers, load=RESISTIVE.read_text())
    found = _printed(_post("ac_post", tmp_path))
    expected = 100 * math.sqrt(10 ** 0.3 * (1 + (20 / 100) ** 2) - 1)
    assert found["bw_mhz"] == pytest.approx(expected, rel=0.01)
    divider = 20 * math.log10(1000 / 1030)
    assert found["gain_db"] == pytest.approx(divider - 10 * math.log10(1.04), abs=0.01)


# The stand-in's servos pull each output to mid-supply with a time constant of
# 3 us, so a dead start settles within 10 mV after 3 * ln(90) us, and the
# 10 us ramp ends 0.27 * (1 - exp(-10 / 3)) V behind and settles 3 us times the
# log of a hundred times that later. The 50 mV step comes back within 10 mV
# after 3 * ln(5) us.
def test_startup_bench_with_the_standin(tmp_path):
    _run("startup", tmp_path)
    found = _printed(_post("startup_post", tmp_path))
    lag = 0.27 * (1 - math.exp(-10 / 3))
    assert found["op_reference_mv"] == pytest.approx(0.06 * VDD * 1e3, rel=1e-6)
    assert found["ramp_100ns_settle_us"] == pytest.approx(0.1 + 3 * math.log(90), rel=0.05)
    assert found["ramp_10us_settle_us"] == pytest.approx(10 + 3 * math.log(100 * lag), rel=0.05)
    assert 990 < found["ramp_1ms_settle_us"] < 1000
    for name in startup_post.RAMPS:
        assert found[f"ramp_{name}_offset_mv"] < 0.1
        assert found[f"ramp_{name}_overshoot_pct"] < 1.0
        assert found[f"ramp_{name}_step_settle_us"] == pytest.approx(3 * math.log(5), rel=0.05)
