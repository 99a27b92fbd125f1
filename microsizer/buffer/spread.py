# -----------------------------------------------------------------------------
# spread.py  Block current over mismatch samples of the dc bench
# -----------------------------------------------------------------------------

import math
import re
import statistics
from pathlib import Path

FIGURE = "idd_ma"
VDD = 1.8
VDD_TOLERANCE = 1e-9
PREDICTED = ("idd_1v8_ma", "idd_sigma_ma", "idd_worst_ma")

SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<number>[0-9]+)")
FIGURE_LINE = re.compile(rf"^[ \t]*{FIGURE}\b(?P<rest>.*)$", re.MULTILINE)
VALUE = re.compile(r"[ \t]*=[ \t]*(?P<value>\S+)[ \t]*")
PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SpreadError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Runs of signoff sim
# -----------------------------------------------------------------------------

def figure(path):
    """The one idd_ma that a run printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: log of the run not found")
    lines = FIGURE_LINE.findall(path.read_text(errors="replace"))
    if not lines:
        raise SpreadError(f"{path}: no {FIGURE} figure")
    if len(lines) > 1:
        raise SpreadError(f"{path}: {FIGURE} is printed {len(lines)} times")
    match = VALUE.fullmatch(lines[0])
    try:
        value = float(match["value"]) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpreadError(f"{path}: cannot read '{FIGURE}{lines[0]}'")
    return value


def deck_vdd(path):
    """Supply of a run, from the vdd parameter of its deck."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: deck of the run not found")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split(maxsplit=1)
        if not words or words[0].lower() != ".param" or len(words) < 2:
            continue
        for name, value in PARAMETER.findall(words[1]):
            if name.lower() != "vdd":
                continue
            try:
                found.append(float(value))
            except ValueError:
                raise SpreadError(f"{path}:{number}: cannot read vdd '{value}'") from None
    if not found:
        raise SpreadError(f"{path}: the deck sets no vdd")
    if max(found) - min(found) > VDD_TOLERANCE:
        listed = ", ".join(f"{value:g}" for value in found)
        raise SpreadError(f"{path}: the deck sets vdd to {listed}")
    return found[0]


def _ranges(numbers):
    numbers = sorted(numbers)
    spans = []
    for number in numbers:
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in spans)


def read(folder, corners, samples):
    """idd_ma of samples 1 to N at each named corner, in sample order.

    folder is the --out folder of `signoff sim ... dc --samples N`. Runs
    without a sample number (the nominal ones) are passed over.
    """
    runs = Path(folder) / "spec" / "dc"
    if not runs.is_dir():
        raise SpreadError(f"{runs}: no runs of the dc bench, run `signoff sim ... dc "
                          f"--schematic --samples {samples}` first")
    found = {corner: {} for corner in corners}
    others = set()
    for entry in sorted(runs.iterdir()):
        match = SAMPLE.fullmatch(entry.name)
        if not match:
            continue
        corner, number = match["corner"], match["number"]
        if corner not in found:
            others.add(corner)
            continue
        if str(int(number)) != number:
            raise SpreadError(f"{entry}: sample number {number} is not in the form of signoff")
        found[corner][int(number)] = entry
    if others:
        raise SpreadError(f"{runs}: samples at {', '.join(sorted(others))}, which is not one of "
                          f"{', '.join(corners)}")

    values = {}
    for corner, entries in found.items():
        wanted = set(range(1, samples + 1))
        missing = wanted - set(entries)
        extra = set(entries) - wanted
        if missing:
            raise SpreadError(f"{runs}: {corner} lacks sample {_ranges(missing)} of {samples}")
        if extra:
            raise SpreadError(f"{runs}: {corner} has sample {_ranges(extra)} beyond the "
                              f"{samples} of the specification")
        values[corner] = []
        for number in range(1, samples + 1):
            vdd = deck_vdd(entries[number] / "run.sp")
            if abs(vdd - VDD) > VDD_TOLERANCE:
                raise SpreadError(f"{entries[number] / 'run.sp'}: run at vdd {vdd:g} V, "
                                  f"not {VDD:g} V")
            values[corner].append(figure(entries[number] / "run.log"))
    return values


# -----------------------------------------------------------------------------
# Predictions of the buffer step
# -----------------------------------------------------------------------------

def predictions(entries, corners, path):
    """Predicted nominal, sigma and worst current at each named corner."""
    if not isinstance(entries, list):
        raise SpreadError(f"{path}: predicted is not a list of rows")
    rows = {}
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str):
            raise SpreadError(f"{path}: predicted row {index} names no corner")
        if entry["corner"] in rows:
            raise SpreadError(f"{path}: predicted row {index} repeats corner {entry['corner']}")
        rows[entry["corner"]] = (index, entry)
    found = {}
    for corner in corners:
        if corner not in rows:
            raise SpreadError(f"{path}: no predicted row for {corner}")
        index, entry = rows[corner]
        found[corner] = {}
        for key in PREDICTED:
            value = entry.get(key)
            if key not in entry:
                raise SpreadError(f"{path}: predicted row {index} ({corner}) has no {key}")
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or not value > 0):
                raise SpreadError(f"{path}: predicted row {index} ({corner}) {key} is "
                                  f"{value!r}, not a positive number")
            found[corner][key] = float(value)
    return found


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def summary(values):
    """Mean, sample sigma, worst (greatest) and least, with their sample numbers."""
    if len(values) < 2:
        raise SpreadError(f"{len(values)} samples give no sigma")
    worst = max(range(len(values)), key=lambda index: values[index])
    least = min(range(len(values)), key=lambda index: values[index])
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "worst": values[worst], "worst_sample": worst + 1,
            "least": values[least], "least_sample": least + 1}


def judge(predicted, simulated, tolerance, current_ma, current_max_ma):
    """Sigma against its prediction and the worst sample against the budgets.

    The sigma's error is taken relative to the prediction, which does not
    depend on the draw. The worst sample is held to current_max_ma at every
    corner and to current_ma at tt.
    """
    if "tt" not in simulated:
        raise SpreadError("no mismatch corner is tt, so the typical budget cannot be checked")
    rows = []
    for corner, values in simulated.items():
        found = summary(values)
        expected = predicted[corner]["idd_sigma_ma"]
        error = found["sigma"] / expected - 1.0
        rows.append({"corner": corner, "check": "sigma", "value": found["sigma"],
                     "limit": expected, "error": error, "within": abs(error) <= tolerance})
        budgets = [("current_ma", current_ma)] if corner == "tt" else []
        for name, limit in budgets + [("current_max_ma", current_max_ma)]:
            rows.append({"corner": corner, "check": name, "value": found["worst"],
                         "sample": found["worst_sample"], "limit": limit,
                         "within": found["worst"] <= limit})
    return rows
