#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# startup_post.py  Settling and common-mode step of the ppf8 buffers
# -----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wrdata import BenchError, read_table  # noqa: E402

DATA           = "startup.dat"
COLUMNS        = ("time", "outp", "outn", "bias", "supply", "step")
BUFFERS        = {"bufp": "outp", "bufn": "outn"}
SETTLED        = {"bufp": "outp", "bufn": "outn", "xbuf.vbp": "bias"}
START_BAND_V   = 5e-3
STEP_BAND_V    = 1e-3
LEAST_STEP_V   = 10e-3
LEAST_SWING_V  = 5e-3
# A signal that enters its band only in the last quarter of a window may still
# be drifting, so it counts as unsettled.
HOLD           = 0.25


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

def step_index(times, step):
    """Index of the last sample before the common-mode step leaves zero."""
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time does not rise along the run")
    height = step[-1]
    if abs(height) < LEAST_STEP_V:
        raise BenchError(f"common-mode step of {height * 1e3:.3g} mV, expected at least "
                         f"{LEAST_STEP_V * 1e3:g} mV")
    quiet = [index for index, value in enumerate(step) if abs(value) <= 1e-3 * abs(height)]
    if not quiet or quiet[0] != 0:
        raise BenchError("the common-mode step is already up at the start of the run")
    index = quiet[-1]
    if index >= len(times) - 2:
        raise BenchError(f"the run ends at {times[-1] * 1e6:g} us, at the step")
    return index


def entry_time(times, values, target, band, first, last):
    """Time from which values stay within band of target, over samples first to last."""
    outside = [index for index in range(first, last + 1) if abs(values[index] - target) > band]
    if not outside:
        return times[first]
    index = outside[-1]
    if index == last:
        return times[last]
    deviation = values[index] - target
    following = values[index + 1] - target
    edge = math.copysign(band, deviation)
    fraction = (deviation - edge) / (deviation - following)
    return times[index] + (times[index + 1] - times[index]) * fraction


def held(entry, start, end):
    return entry <= start + (1 - HOLD) * (end - start)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def settling(table, index):
    """Settling time and output offset before the step."""
    times = table["time"]
    start, end = times[0], times[index]
    entries = {}
    for label, column in SETTLED.items():
        values = table[column]
        entries[label] = entry_time(times, values, values[index], START_BAND_V, 0, index)
        if not held(entries[label], start, end):
            raise BenchError(f"{label} enters {START_BAND_V * 1e3:g} mV of its final value only "
                             f"at {entries[label] * 1e6:.4g} us, too close to the step at "
                             f"{end * 1e6:.4g} us to count as settled")
    middle = table["supply"][index] / 2
    offsets = [abs(table[column][index] - middle) for column in BUFFERS.values()]
    return max(entries.values()) - start, max(offsets)


def step_response(table, index, label):
    """Overshoot in percent and settling time after the step of one buffer."""
    times, values = table["time"], table[BUFFERS[label]]
    final = values[-1]
    deviations = [value - final for value in values[index:]]
    peak = max(range(len(deviations)), key=lambda position: abs(deviations[position]))
    swing = deviations[peak]
    if abs(swing) < LEAST_SWING_V:
        raise BenchError(f"{label} moves {abs(swing) * 1e3:.3g} mV on the step, expected at "
                         f"least {LEAST_SWING_V * 1e3:g} mV")

    beyond = max([-math.copysign(1, swing) * deviation for deviation in deviations[peak:]])
    overshoot = 100 * max(beyond, 0.0) / abs(swing)

    entry = entry_time(times, values, final, STEP_BAND_V, index, len(times) - 1)
    if not held(entry, times[index], times[-1]):
        raise BenchError(f"{label} enters {STEP_BAND_V * 1e3:g} mV of its final value only at "
                         f"{entry * 1e6:.4g} us, too close to the end at {times[-1] * 1e6:.4g} us "
                         f"to count as settled")
    return overshoot, entry - times[index]


def figures(table):
    index = step_index(table["time"], table["step"])
    settle, offset = settling(table, index)
    responses = [step_response(table, index, label) for label in BUFFERS]
    return {"settle_us":      settle * 1e6,
            "offset_mv":      offset * 1e3,
            "overshoot_pct":  max(overshoot for overshoot, _ in responses),
            "step_settle_us": max(settle for _, settle in responses) * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")
    try:
        found = figures(read_table(Path(folder) / DATA, COLUMNS, "transient"))
    except BenchError as problem:
        sys.exit(f"startup_post: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
