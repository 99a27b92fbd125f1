#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ac_post.py  Gain and -3 dB bandwidth of the ppf8 buffers
# -----------------------------------------------------------------------------

import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wrdata import BenchError, read_table  # noqa: E402

DATA         = "ac_gain.dat"
BUFFERS      = {"bufp": "gainp", "bufn": "gainn"}
REFERENCE_HZ = 20e6
MARGIN_HZ    = 500e6
DROP_DB      = 3.0


# -----------------------------------------------------------------------------
# Gain curve
# -----------------------------------------------------------------------------

def levels_db(frequencies, gains, label):
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError("frequencies do not rise along the sweep")
    if frequencies[0] <= 0:
        raise BenchError(f"sweep starts at {frequencies[0]:g} Hz")
    for frequency, gain in zip(frequencies, gains):
        if gain <= 0:
            raise BenchError(f"{label}: gain {gain:g} at {frequency:g} Hz")
    return [20 * math.log10(gain) for gain in gains]


def _between(start, end, fraction):
    return start + (end - start) * fraction


def level_at(frequencies, levels, frequency):
    """Level in dB at a frequency, interpolated on a log frequency axis."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"sweep {frequencies[0] / 1e6:g} to {frequencies[-1] / 1e6:g} MHz "
                         f"does not hold {frequency / 1e6:g} MHz")
    index = bisect.bisect_left(frequencies, frequency)
    if frequencies[index] == frequency:
        return levels[index]
    low, high = frequencies[index - 1], frequencies[index]
    fraction = math.log(frequency / low) / math.log(high / low)
    return _between(levels[index - 1], levels[index], fraction)


def corner_hz(frequencies, levels, label):
    """First frequency above the reference where the level is 3 dB below it."""
    reference = level_at(frequencies, levels, REFERENCE_HZ)
    target = reference - DROP_DB
    previous = (REFERENCE_HZ, reference)
    for frequency, level in zip(frequencies, levels):
        if frequency <= REFERENCE_HZ:
            continue
        if level <= target:
            fraction = (previous[1] - target) / (previous[1] - level)
            return math.exp(_between(math.log(previous[0]), math.log(frequency), fraction))
        previous = (frequency, level)
    raise BenchError(f"{label}: gain stays within {DROP_DB:g} dB of its "
                     f"{REFERENCE_HZ / 1e6:g} MHz value up to {frequencies[-1] / 1e6:g} MHz, "
                     f"so no bandwidth can be read")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(table):
    """Figures of both buffers from columns frequency, gainp and gainn."""
    frequencies = table["frequency"]
    gains, corners, margins = {}, {}, {}
    for label, column in BUFFERS.items():
        levels = levels_db(frequencies, table[column], label)
        reference = level_at(frequencies, levels, REFERENCE_HZ)
        gains[label] = reference
        corners[label] = corner_hz(frequencies, levels, label)
        margins[label] = level_at(frequencies, levels, MARGIN_HZ) - (reference - DROP_DB)
    return {"bw_mhz":    min(corners.values()) / 1e6,
            "gain_db":   min(gains.values()),
            "bwp_mhz":   corners["bufp"] / 1e6,
            "bwn_mhz":   corners["bufn"] / 1e6,
            "margin_db": min(margins.values())}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ac_post: SIGNOFF_DIR is not set")
    try:
        found = figures(read_table(Path(folder) / DATA, ("frequency", *BUFFERS.values()),
                                      "sweep"))
    except BenchError as problem:
        sys.exit(f"ac_post: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
