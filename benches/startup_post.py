#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# startup_post.py  Supply ramps of ppf8 against its operating point
# -----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wrdata import BenchError, read_point, read_table  # noqa: E402

OPERATING      = "startup_op.dat"
RAMPS          = {"100ns": 100e-9, "10us": 10e-6, "1ms": 1e-3}
BIAS           = ("v(xbuf.vbp)", "v(xbuf.vbn)")
OUTPUTS        = ("v(bufp)", "v(bufn)")
REFERENCE      = "v(xbuf.xbias.ns)"
SUPPLY         = "v(vdd)"
STEP           = "v(cm)"
POINT          = BIAS + OUTPUTS + (REFERENCE, SUPPLY)
COLUMNS        = ("time",) + POINT + (STEP,)
JUDGED         = (REFERENCE,) + BIAS + OUTPUTS
BAND_V         = 10e-3
LEAST_RATIO    = 0.9
SUPPLY_BAND_V  = 1e-3
RAMP_TOLERANCE = 0.05
LEAST_STEP_V   = 10e-3
LEAST_SWING_V  = 5e-3
# The live reference puts 77 mV or more across Rs at every corner and
# crossing on the schematic, and a dead one less than 3 uV. A floor of 20 mV
# lies far from both, so an operating point in the dead state never serves as
# the reference of a ramp.
FLOOR_V        = 20e-3
# A signal that enters its band only in the last quarter of a window may still
# be drifting, so it counts as unsettled.
HOLD           = 0.25


class Missed(BenchError):
    def __init__(self, lines):
        super().__init__("\n".join(lines))
        self.lines = lines


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_runs(folder):
    folder = Path(folder)
    operating = read_point(folder / OPERATING, POINT)
    runs = {name: read_table(folder / f"startup_{name}.dat", COLUMNS, "transient")
            for name in RAMPS}
    return operating, runs


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

def band(label, operating):
    """Lowest and highest value of a judged signal that count as settled."""
    level = operating[label]
    if label == REFERENCE:
        return LEAST_RATIO * level, math.inf
    return level - BAND_V, level + BAND_V


def entry_time(times, values, low, high, first, last):
    """Time from which values stay within low to high, over samples first to last."""
    outside = [index for index in range(first, last + 1) if not low <= values[index] <= high]
    if not outside:
        return times[first]
    index = outside[-1]
    if index == last:
        return times[last]
    value, following = values[index], values[index + 1]
    edge = high if value > high else low
    fraction = (value - edge) / (value - following)
    return times[index] + (times[index + 1] - times[index]) * fraction


def check_ramp(name, table, operating):
    """Stop on a run whose supply does not ramp as its name says."""
    times, supply = table["time"], table[SUPPLY]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"ramp {name}: time does not rise along the run")
    if abs(supply[0]) > SUPPLY_BAND_V:
        raise BenchError(f"ramp {name}: the supply starts at {supply[0]:.4g} V, not from 0")

    ramp, half = RAMPS[name], operating[SUPPLY] / 2
    above = [index for index, value in enumerate(supply) if value >= half]
    if not above or above[0] == 0:
        raise BenchError(f"ramp {name}: the supply never reaches half of "
                         f"{operating[SUPPLY]:.4g} V")
    index = above[0]
    fraction = (half - supply[index - 1]) / (supply[index] - supply[index - 1])
    crossing = times[index - 1] + (times[index] - times[index - 1]) * fraction
    if abs(crossing - times[0] - ramp / 2) > RAMP_TOLERANCE * ramp:
        raise BenchError(f"ramp {name}: the supply passes half of {operating[SUPPLY]:.4g} V "
                         f"at {crossing * 1e6:.4g} us, expected {ramp / 2 * 1e6:.4g} us")


def step_index(name, table):
    """Index of the last sample before the common-mode step leaves zero."""
    times, step = table["time"], table[STEP]
    height = step[-1]
    if abs(height) < LEAST_STEP_V:
        raise BenchError(f"ramp {name}: common-mode step of {height * 1e3:.3g} mV, expected at "
                         f"least {LEAST_STEP_V * 1e3:g} mV")
    quiet = [index for index, value in enumerate(step) if abs(value) <= 1e-3 * abs(height)]
    if not quiet or quiet[0] != 0:
        raise BenchError(f"ramp {name}: the common-mode step is already up at the start")
    index = quiet[-1]
    if index >= len(times) - 2:
        raise BenchError(f"ramp {name}: the run ends at {times[-1] * 1e6:.4g} us, at the step")
    if times[index] <= times[0] + RAMPS[name]:
        raise BenchError(f"ramp {name}: the step at {times[index] * 1e6:.4g} us comes before "
                         f"the ramp ends")
    return index


# -----------------------------------------------------------------------------
# Judgement against the operating point
# -----------------------------------------------------------------------------

def misses_at(name, instant, table, index, operating):
    misses = []
    for label in JUDGED:
        value, level = table[label][index], operating[label]
        low, high = band(label, operating)
        if low <= value <= high:
            continue
        if label == REFERENCE:
            misses.append(f"ramp {name}, {instant}: reference current at "
                          f"{100 * value / level:.4g} % of the operating point's, {label} "
                          f"{value * 1e3:.4g} mV against {level * 1e3:.4g} mV")
        else:
            misses.append(f"ramp {name}, {instant}: {label} at {value:.4g} V, "
                          f"{(value - level) * 1e3:+.3g} mV from the operating point's "
                          f"{level:.4g} V")
    return misses


def entries(table, operating, first, last):
    """Band entry time of every judged signal over samples first to last."""
    times = table["time"]
    return {label: entry_time(times, table[label], *band(label, operating), first, last)
            for label in JUDGED}


def unsettled(name, window, table, operating, first, last, start):
    """Signals within their band at sample last that entered it too late."""
    times = table["time"]
    latest = start + (1 - HOLD) * (times[last] - start)
    misses = []
    for label, entry in entries(table, operating, first, last).items():
        low, high = band(label, operating)
        if low <= table[label][last] <= high and entry > latest:
            misses.append(f"ramp {name}: {label} enters its band only at {entry * 1e6:.4g} us, "
                          f"too close to the {window} at {times[last] * 1e6:.4g} us to count "
                          f"as settled")
    return misses


def misses_of(name, table, index, operating):
    times = table["time"]
    last = len(times) - 1
    misses = misses_at(name, "before the step", table, index, operating)
    misses += misses_at(name, "at the end", table, last, operating)
    misses += unsettled(name, "step", table, operating, 0, index, times[0] + RAMPS[name])
    misses += unsettled(name, "end", table, operating, index, last, times[index])
    return misses


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def overshoot(name, table, index, label):
    """Swing past the final value after the step, in percent of the first excursion."""
    values = table[label]
    final = values[-1]
    deviations = [value - final for value in values[index:]]
    peak = max(range(len(deviations)), key=lambda position: abs(deviations[position]))
    swing = deviations[peak]
    if abs(swing) < LEAST_SWING_V:
        raise BenchError(f"ramp {name}: {label} moves {abs(swing) * 1e3:.3g} mV on the step, "
                         f"expected at least {LEAST_SWING_V * 1e3:g} mV")
    beyond = max(-math.copysign(1, swing) * deviation for deviation in deviations[peak:])
    return 100 * max(beyond, 0.0) / abs(swing)


def ramp_figures(name, table, index, operating):
    times = table["time"]
    last = len(times) - 1
    before = entries(table, operating, 0, index)
    after = entries(table, operating, index, last)
    middle = table[SUPPLY][index] / 2
    return {f"ramp_{name}_settle_us":      (max(before.values()) - times[0]) * 1e6,
            f"ramp_{name}_offset_mv":      max(abs(table[label][index] - middle)
                                               for label in OUTPUTS) * 1e3,
            f"ramp_{name}_overshoot_pct":  max(overshoot(name, table, index, label)
                                               for label in OUTPUTS),
            f"ramp_{name}_step_settle_us": (max(after.values()) - times[index]) * 1e6}


def figures(operating, runs):
    level = operating[REFERENCE]
    if level < FLOOR_V:
        raise BenchError(f"the operating point's reference current is in the dead state, "
                         f"{REFERENCE} {level * 1e3:.4g} mV below the floor of "
                         f"{FLOOR_V * 1e3:g} mV")

    indices = {}
    for name, table in runs.items():
        check_ramp(name, table, operating)
        indices[name] = step_index(name, table)
        supply = table[SUPPLY][indices[name]]
        if abs(supply - operating[SUPPLY]) > SUPPLY_BAND_V:
            raise BenchError(f"ramp {name}: the supply reads {supply:.4g} V before the step, "
                             f"the operating point's {operating[SUPPLY]:.4g} V")

    misses = [miss for name, table in runs.items()
              for miss in misses_of(name, table, indices[name], operating)]
    if misses:
        raise Missed(misses)

    found = {"op_reference_mv": level * 1e3}
    for name, table in runs.items():
        found.update(ramp_figures(name, table, indices[name], operating))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")
    try:
        found = figures(*read_runs(folder))
    except Missed as missed:
        for line in missed.lines:
            print(f"startup_post: {line}", file=sys.stderr)
        more = len(missed.lines) - 1
        tail = f", {more} more misses above" if more else ""
        sys.exit(f"startup_post: {missed.lines[0]}{tail}")
    except BenchError as problem:
        sys.exit(f"startup_post: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
