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
# Waveforms are piecewise linear, corners in us and V, sampled every 0.1 us up
# to 220 us. The step starts at 150 us. The default bias enters 5 mV of 0.99 V
# at 10 + 20 * 0.085 / 0.09 us. After the step bufp drops 50 mV, swings 5 mV
# past its final value at 160 us (10 %) and comes within 1 mV at 168 us. bufn
# swings 2 mV past (4 %) and comes within 1 mV at 165 us.

MIDDLE = VDD / 2
TIMES  = numpy.round(numpy.arange(0, 2200.5) * 0.1, 6)
BIAS   = [(0, 0), (10, 0.9), (30, 0.99), (220, 0.99)]
STEP   = [(0, 0), (150, 0), (150.01, 0.05), (220, 0.05)]


def _output(offset=0.0, past=0.005, swing=0.05):
    level = MIDDLE + offset
    return [(0, 0), (10, level), (150, level), (150.1, level - swing), (160, level + past),
            (170, level), (220, level)]


def _wave(corners, times=TIMES):
    when, values = zip(*corners)
    return numpy.interp(times, when, values)


def _transient(folder, outp=None, outn=None, bias=BIAS, step=STEP, times=TIMES):
    folder.mkdir(parents=True, exist_ok=True)
    columns = [times * 1e-6,
               _wave(outp or _output(0.002, 0.005), times),
               _wave(outn or _output(-0.003, 0.002), times),
               _wave(bias, times),
               _wave([(0, 0), (10, VDD), (220, VDD)], times),
               _wave(step, times)]
    lines = [" time            outp            outn            bias            supply          step"]
    lines += ["".join(f" {value:.8e}" for value in row) for row in zip(*columns)]
    path = folder / startup_post.DATA
    path.write_text("\n".join(lines) + "\n")
    return path


def _startup_figures(path):
    return startup_post.figures(startup_post.read_table(path, startup_post.COLUMNS))


def test_startup_figures_of_the_hand_case(tmp_path):
    found = _startup_figures(_transient(tmp_path))
    assert found["settle_us"] == pytest.approx(10 + 20 * 0.085 / 0.09, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found["step_settle_us"] == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_startup_picks_the_worse_buffer_in_both_orders(tmp_path, swap):
    worse, better = _output(0.004, 0.005), _output(-0.001, 0.002)
    first, second = (better, worse) if swap else (worse, better)
    found = _startup_figures(_transient(tmp_path, first, second))
    assert found["offset_mv"] == pytest.approx(4.0, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found["step_settle_us"] == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_startup_larger_offset_magnitude_in_both_orders(tmp_path, swap):
    first, second = (_output(0.002), _output(-0.003))
    if swap:
        first, second = second, first
    assert _startup_figures(_transient(tmp_path, first, second))["offset_mv"] == \
        pytest.approx(3.0, rel=1e-6)


def test_startup_without_overshoot(tmp_path):
    flat = _output(0.0, 0.0)
    found = _startup_figures(_transient(tmp_path, flat, flat))
    assert found["overshoot_pct"] == 0.0
    assert found["step_settle_us"] == pytest.approx(10 - 9.9 * 0.001 / 0.05, rel=1e-6)


@pytest.mark.parametrize("entry, settled", [(112.4, True), (112.6, False)])
def test_startup_bias_just_either_side_of_the_hold(tmp_path, entry, settled):
    bias = [(0, 0), (10, 0.9), (entry, 0.985), (entry + 10, 0.99), (220, 0.99)]
    path = _transient(tmp_path, bias=bias)
    if settled:
        assert _startup_figures(path)["settle_us"] == pytest.approx(entry, rel=1e-6)
    else:
        with pytest.raises(startup_post.BenchError, match="xbuf.vbp enters 5 mV"):
            _startup_figures(path)


@pytest.mark.parametrize("entry, settled", [(202.4, True), (202.6, False)])
def test_startup_step_just_either_side_of_the_hold(tmp_path, entry, settled):
    slow = [(0, 0), (10, MIDDLE), (150, MIDDLE), (150.1, MIDDLE - 0.05),
            (entry, MIDDLE - 0.001), (entry + 10, MIDDLE), (220, MIDDLE)]
    path = _transient(tmp_path, outn=slow)
    if settled:
        assert _startup_figures(path)["step_settle_us"] == pytest.approx(entry - 150, rel=1e-6)
    else:
        with pytest.raises(startup_post.BenchError, match="bufn enters 1 mV"):
            _startup_figures(path)


@pytest.mark.parametrize("swing, moves", [(0.0049, False), (0.0051, True)])
def test_startup_swing_just_either_side_of_the_least(tmp_path, swing, moves):
    path = _transient(tmp_path, outp=_output(0.0, 0.0, swing), outn=_output(0.0, 0.0))
    if moves:
        assert _startup_figures(path)["overshoot_pct"] == 0.0
    else:
        with pytest.raises(startup_post.BenchError, match="bufp moves 4.9 mV"):
            _startup_figures(path)


@pytest.mark.parametrize("height, enough", [(0.0099, False), (0.0101, True)])
def test_startup_step_height_just_either_side_of_the_least(tmp_path, height, enough):
    path = _transient(tmp_path, step=[(0, 0), (150, 0), (150.01, height), (220, height)])
    if enough:
        assert _startup_figures(path)["step_settle_us"] == pytest.approx(18.0, rel=1e-6)
    else:
        with pytest.raises(startup_post.BenchError, match="step of 9.9 mV"):
            _startup_figures(path)


def test_startup_band_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    assert startup_post.entry_time(times, [0.0049, -0.0049, 0.0, 0.0], 0.0, 0.005, 0, 3) == 0.0
    assert startup_post.entry_time(times, [0.0, 0.0051, 0.0, 0.0], 0.0, 0.005, 0, 3) == \
        pytest.approx(1.0 + 0.1 / 5.1)


def test_startup_step_at_the_start_fails(tmp_path):
    path = _transient(tmp_path, step=[(0, 0.05), (220, 0.05)])
    with pytest.raises(startup_post.BenchError, match="already up at the start"):
        _startup_figures(path)


def test_startup_run_ending_at_the_step_fails(tmp_path):
    _transient(tmp_path, times=TIMES[TIMES <= 150.1])
    result = _post("startup_post", tmp_path)
    assert result.returncode != 0
    assert "ends at 150.1 us, at the step" in result.stderr


def test_startup_time_going_back_fails(tmp_path):
    path = _transient(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("".join(lines))
    with pytest.raises(startup_post.BenchError, match="time does not rise"):
        _startup_figures(path)


def test_startup_missing_file_fails(tmp_path):
    result = _post("startup_post", tmp_path)
    assert result.returncode != 0
    assert "startup.dat not found" in result.stderr


def test_startup_garbled_line_fails(tmp_path):
    _garble(_transient(tmp_path), 1500)
    result = _post("startup_post", tmp_path)
    assert result.returncode != 0
    assert "line 1500: unreadable value" in result.stderr
    assert result.stdout == ""


def test_startup_missing_column_fails(tmp_path):
    path = _transient(tmp_path)
    path.write_text(path.read_text().replace("bias", "vbp", 1))
    with pytest.raises(startup_post.BenchError, match="column bias missing"):
        _startup_figures(path)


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


def test_startup_bench_with_the_standin(tmp_path):
    _run("startup", tmp_path)
    found = _printed(_post("startup_post", tmp_path))
    assert found["settle_us"] < 0.75 * 150
    assert found["offset_mv"] < 0.1
    assert found["overshoot_pct"] < 1.0
    assert found["step_settle_us"] == pytest.approx(3 * math.log(50), rel=0.05)
