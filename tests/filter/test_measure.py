# -----------------------------------------------------------------------------
# test_measure.py  Phase-grid figures
# -----------------------------------------------------------------------------

import cmath
import math

import pytest

from microsizer.filter import measure


def _grid(errors=None, amplitudes=None, offset=30.0):
    errors = errors or [0.0] * 8
    amplitudes = amplitudes or [1.0] * 8
    return [amplitudes[index] * cmath.exp(1j * math.radians(offset - 45.0 * index + errors[index]))
            for index in range(8)]


def test_exact_grid_reads_zero():
    assert measure.phase_error(_grid()) == pytest.approx(0.0, abs=1e-9)
    assert measure.amplitude_spread(_grid()) == pytest.approx(0.0, abs=1e-9)


def test_one_output_off_after_mean_removal():
    # 1.6 deg on one output moves the mean by 0.2 deg
    assert measure.phase_error(_grid([0, 0, 1.6, 0, 0, 0, 0, 0])) == pytest.approx(1.4, abs=1e-3)


def test_reversed_sense_reads_large():
    reversed_grid = [cmath.exp(1j * math.radians(45.0 * index)) for index in range(8)]
    assert measure.phase_error(reversed_grid) > 90.0


def test_spread_of_unequal_amplitudes_both_orders():
    low_first = _grid(amplitudes=[0.9, 1, 1, 1, 1, 1, 1, 1.1])
    high_first = _grid(amplitudes=[1.1, 1, 1, 1, 1, 1, 1, 0.9])
    expected = 20 * math.log10(1.1 / 0.9)
    assert measure.amplitude_spread(low_first) == pytest.approx(expected)
    assert measure.amplitude_spread(high_first) == pytest.approx(expected)


def test_bad_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_error([1, 1j])
    with pytest.raises(measure.MeasureError):
        measure.phase_error(_grid()[:7] + [0])


def test_log_reader():
    text = "\n".join(f"re{k} = {math.cos(-k * math.pi / 4):.9e}\nim{k} = {math.sin(-k * math.pi / 4):.9e}"
                     for k in range(8))
    assert measure.phase_error(measure.read_outputs(text)) == pytest.approx(0.0, abs=1e-6)


def test_log_reader_missing_and_garbled():
    text = "\n".join(f"re{k} = 1.0\nim{k} = 0.0" for k in range(7))
    with pytest.raises(measure.MeasureError, match="re7"):
        measure.read_outputs(text)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_outputs(text + "\nre7 = 1.0x\nim7 = 0")
    with pytest.raises(measure.MeasureError):
        measure.read_outputs("")
