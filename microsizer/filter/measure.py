# -----------------------------------------------------------------------------
# measure.py  Phase-grid figures of a polyphase output set
# -----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Grid deviation
# -----------------------------------------------------------------------------

def phase_deviation(phasors):
    """Deviation in degrees of each output from the grid, out(k) lagging out(k-1).

    The grid step is 360/N. The mean offset is removed as the angle of the
    mean unit phasor, so the figure does not depend on the amplitudes. The
    sense is never chosen: a reversed sequence reads as a large deviation.
    """
    values = np.asarray(phasors, dtype=complex)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("need at least three output phasors")
    if not np.all(np.isfinite(values)):
        raise MeasureError("an output phasor is not finite")
    if np.any(np.abs(values) == 0.0):
        raise MeasureError("an output has zero amplitude")
    count = values.size
    rotated = values * np.exp(1j * 2 * np.pi * np.arange(count) / count)
    units = rotated / np.abs(rotated)
    mean = units.mean()
    if abs(mean) < 1e-6:
        # A reversed or scattered set has no mean phase, so output 0 is the reference.
        mean = units[0]
    return np.degrees(np.angle(units / (mean / abs(mean))))


def phase_error(phasors):
    return float(np.max(np.abs(phase_deviation(phasors))))


def amplitude_spread(phasors):
    amplitudes = np.abs(np.asarray(phasors, dtype=complex))
    if amplitudes.size < 2 or np.any(amplitudes == 0.0):
        raise MeasureError("need at least two outputs of nonzero amplitude")
    return float(20.0 * math.log10(amplitudes.max() / amplitudes.min()))


# -----------------------------------------------------------------------------
# Bench log
# -----------------------------------------------------------------------------

def read_outputs(text, count=8):
    """Output phasors from a log with lines 're<k> = x' and 'im<k> = y'."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if not (name.startswith("re") or name.startswith("im")) or not name[2:].isdigit():
            continue
        words = parts[1].split()
        if not words:
            raise MeasureError(f"no value on line '{line.strip()}'")
        try:
            found[name] = float(words[0])
        except ValueError:
            raise MeasureError(f"unreadable value on line '{line.strip()}'") from None
    phasors = []
    for index in range(count):
        missing = [key for key in (f"re{index}", f"im{index}") if key not in found]
        if missing:
            raise MeasureError(f"figure {missing[0]} missing from the bench log")
        phasors.append(complex(found[f"re{index}"], found[f"im{index}"]))
    return phasors
