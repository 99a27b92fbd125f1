# -----------------------------------------------------------------------------
# supply.py  Supply-sweep predictions against the supply bench
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

BENCH = "supply"
LOG   = "run.log"

# Supplies that the bench prints, by the tag in its figure names, and those
# that the predictions hold
SUPPLIES      = {"1v5": 1.5, "1v56": 1.56, "1v62": 1.62, "1v8": 1.8, "1v98": 1.98}
COMPARED      = ("1v62", "1v8", "1v98")
PAIR_COMPARED = ("1v62", "1v8")
BUFFERS       = {"pairp": "bufp", "pairn": "bufn"}

# Cells of the headroom list and the prefix of their bench figures. The bench
# reads the buffer's devices in bufp.
CELLS    = {"bias": "bias", "buffer": "bufp"}
START_UP = ("bias.Mst1", "bias.Mst2")

# A device's VDS and VDSAT must lie within a fraction of the bench value or
# an absolute floor, whichever is larger, and its margin within the sum of
# both allowances. The floors keep small figures from failing on a few mV.
VDS_TOLERANCE   = (0.15, 0.020)
VDSAT_TOLERANCE = (0.20, 0.010)

# The pair current's change from 1.8 to 1.62 V, in percent, is held the same
# way, with its floor in percentage points
CHANGE_TOLERANCE = (0.25, 0.5)

CURRENT_KEYS  = ("idd_1v62_ma", "idd_1v8_ma", "idd_1v98_ma", "pair_1v62_ma", "pair_1v8_ma",
                 "reference_1v62_ua", "reference_1v8_ua", "reference_1v98_ua")
HEADROOM_KEYS = ("vds", "vdsat", "margin")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
UNITS  = ("_ma", "_ua", "_mv", "_pct")


class SupplyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def read_log(path):
    """Figures of one run, every "name = value" line whose name ends in a unit."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path} not found")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or not match.group(1).endswith(UNITS):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SupplyError(f"{path}:{number}: cannot read {name} from '{text}'") from None
        if not math.isfinite(value):
            raise SupplyError(f"{path}:{number}: {name} reads '{text}', not a finite number")
        if name in found:
            raise SupplyError(f"{path}:{number}: {name} is printed twice")
        found[name] = value
    return found


def read_runs(folder):
    """Figures of every corner that the bench ran, from the signoff sim folder."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise SupplyError(f"{runs}: no runs of the {BENCH} bench found")
    corners = sorted(path.name for path in runs.iterdir() if path.is_dir())
    if not corners:
        raise SupplyError(f"{runs}: holds no corner")
    return {corner: read_log(runs / corner / LOG) for corner in corners}


def figure(figures, name, corner):
    if name not in figures:
        raise SupplyError(f"{corner}: figure {name} missing from the bench's {LOG}")
    return figures[name]


def prefix(device):
    cell, name = device.split(".", 1)
    return f"{CELLS[cell]}_{name.lower()}"


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

def _number(table, key, label):
    if key not in table:
        raise SupplyError(f"{label}: key {key} missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise SupplyError(f"{label}: key {key} is {value!r}, not a number")
    return float(value)


def _headroom(row, label):
    if "headroom" not in row:
        raise SupplyError(f"{label}: key headroom missing")
    entries = row["headroom"]
    if not isinstance(entries, list) or not entries:
        raise SupplyError(f"{label}: key headroom is not a list of devices")
    found = {}
    for position, entry in enumerate(entries):
        where = f"{label}: headroom entry {position}"
        if not isinstance(entry, dict):
            raise SupplyError(f"{where} is not a table")
        device = entry.get("device")
        if not isinstance(device, str) or device.split(".")[0] not in CELLS or \
                len(device.split(".")) != 2 or not device.split(".")[1]:
            raise SupplyError(f"{where}: key device is {device!r}, expected "
                              f"{' or '.join(CELLS)}.NAME")
        if device in START_UP:
            raise SupplyError(f"{where}: {device} is a start-up switch, which the headroom "
                              f"leaves out")
        if any(prefix(other) == prefix(device) for other in found):
            raise SupplyError(f"{where}: {device} is given twice")
        found[device] = {key: _number(entry, key, f"{label}: headroom {device}")
                         for key in HEADROOM_KEYS}
    return found


def predictions(sizing, path, corners):
    """Predicted figures of the named corners, each key checked."""
    rows = sizing["predicted"]
    if not isinstance(rows, list):
        raise SupplyError(f"{path}: predicted is not a list")
    by_corner = {}
    for index, row in enumerate(rows):
        if not isinstance(row, dict) or not isinstance(row.get("corner"), str):
            raise SupplyError(f"{path}: predicted row {index}: key corner missing")
        if row["corner"] in by_corner:
            raise SupplyError(f"{path}: predicted row {index}: corner {row['corner']} is "
                              f"given twice")
        by_corner[row["corner"]] = row

    found = {}
    for corner in corners:
        if corner not in by_corner:
            raise SupplyError(f"{corner}: the bench ran there, but {path} holds no "
                              f"prediction there")
        row = by_corner[corner]
        label = f"{path}: predicted row {corner}"
        found[corner] = {key: _number(row, key, label) for key in CURRENT_KEYS}
        found[corner]["headroom"] = _headroom(row, label)
    return found


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def allowance(tolerance, bench):
    fraction, least = tolerance
    return max(fraction * abs(bench), least)


def _current(corner, label, unit, predicted, bench, tolerance):
    if not bench > 0:
        raise SupplyError(f"{corner}: bench {label} of {bench:g} {unit} is not positive")
    error = predicted / bench - 1.0
    return {"corner": corner, "figure": label, "unit": unit, "predicted": predicted,
            "bench": bench, "difference": 100 * error, "allowed": 100 * tolerance,
            "scale": "%", "within": abs(error) <= tolerance}


def _absolute(corner, label, unit, predicted, bench, allowed, scale, note=""):
    difference = predicted - bench
    return {"corner": corner, "figure": label, "unit": unit, "predicted": predicted,
            "bench": bench, "difference": difference, "allowed": allowed, "scale": scale,
            "within": abs(difference) <= allowed, "note": note}


def bench_devices(figures, corner):
    """Bench headroom by figure prefix, vds and vdsat in volts."""
    found = {}
    for name in figures:
        if name.endswith("_vds_mv"):
            stem = name[:-len("_vds_mv")]
            found[stem] = {"vds": figures[name] / 1e3,
                           "vdsat": figure(figures, f"{stem}_vdsat_mv", corner) / 1e3}
    return found


def headroom_rows(corner, figures, predicted):
    """VDS, VDSAT and margin of every predicted device, and the least margins."""
    bench = bench_devices(figures, corner)
    switches = {prefix(device) for device in START_UP}
    for device in START_UP:
        figure(figures, f"{prefix(device)}_vds_mv", corner)
    expected = {prefix(device): device for device in predicted}
    for stem in expected:
        figure(figures, f"{stem}_vds_mv", corner)
    unpredicted = sorted(set(bench) - switches - set(expected))
    if unpredicted:
        raise SupplyError(f"{corner}: the bench prints {', '.join(unpredicted)}, which the "
                          f"headroom does not predict")

    rows, allowed = [], {}
    for device, values in predicted.items():
        measured = bench[prefix(device)]
        vds = allowance(VDS_TOLERANCE, measured["vds"])
        vdsat = allowance(VDSAT_TOLERANCE, measured["vdsat"])
        allowed[device] = vds + vdsat
        margin = measured["vds"] - measured["vdsat"]
        for key, value, limit in (("vds", measured["vds"], vds),
                                  ("vdsat", measured["vdsat"], vdsat),
                                  ("margin", margin, vds + vdsat)):
            rows.append(_absolute(corner, f"{device} {key}", "mV", 1e3 * values[key],
                                  1e3 * value, 1e3 * limit, "mV"))

    least_predicted = min(predicted, key=lambda device: predicted[device]["margin"])
    least_bench = min(predicted, key=lambda device: bench[prefix(device)]["vds"]
                      - bench[prefix(device)]["vdsat"])
    measured = bench[prefix(least_bench)]
    rows.append(_absolute(corner, "least margin", "mV",
                          1e3 * predicted[least_predicted]["margin"],
                          1e3 * (measured["vds"] - measured["vdsat"]),
                          1e3 * allowed[least_bench], "mV",
                          f"predicted {least_predicted}, bench {least_bench}"))
    return rows


def compare(runs, predicted, tolerance):
    """Every compared figure of every corner, currents within tolerance as a fraction."""
    rows = []
    for corner, figures in runs.items():
        expected = predicted[corner]
        for tag in COMPARED:
            volts = f"{SUPPLIES[tag]:g} V"
            rows.append(_current(corner, f"idd at {volts}", "mA", expected[f"idd_{tag}_ma"],
                                 figure(figures, f"idd_{tag}_ma", corner), tolerance))
            rows.append(_current(corner, f"reference at {volts}", "uA",
                                 expected[f"reference_{tag}_ua"],
                                 figure(figures, f"reference_{tag}_ua", corner), tolerance))
        for name, buffer in BUFFERS.items():
            for tag in PAIR_COMPARED:
                rows.append(_current(corner, f"{buffer} pair at {SUPPLIES[tag]:g} V", "mA",
                                     expected[f"pair_{tag}_ma"],
                                     figure(figures, f"{name}_{tag}_ma", corner), tolerance))
        if not expected["pair_1v8_ma"] > 0:
            raise SupplyError(f"{corner}: predicted pair current at 1.8 V is not positive")
        change = 100 * (expected["pair_1v62_ma"] / expected["pair_1v8_ma"] - 1)
        for name, buffer in BUFFERS.items():
            bench = figure(figures, f"{name}_change_pct", corner)
            rows.append(_absolute(corner, f"{buffer} pair change", "%", change, bench,
                                  allowance(CHANGE_TOLERANCE, bench), "pt"))
        rows += headroom_rows(corner, figures, expected["headroom"])
    return rows


def uncompared(runs):
    """Bench figures without a prediction: currents below 1.62 V and the start-up switches."""
    lines = []
    for corner, figures in runs.items():
        low = [tag for tag in SUPPLIES if tag not in COMPARED]
        volts = " and ".join(f"{SUPPLIES[tag]:g}" for tag in low)
        currents = [(label, unit, [figure(figures, f"{name}_{tag}_{unit.lower()}", corner)
                                   for tag in low])
                    for label, name, unit in (("idd", "idd", "mA"),
                                              ("reference", "reference", "uA"),
                                              ("bufp pair", "pairp", "mA"),
                                              ("bufn pair", "pairn", "mA"))]
        text = ", ".join(f"{label} {' and '.join(f'{value:.4g}' for value in values)} {unit}"
                         for label, unit, values in currents)
        lines.append(f"{corner:20s} bench at {volts} V: {text}")
        for device in START_UP:
            stem = prefix(device)
            lines.append(f"{corner:20s} {device} start-up switch: vds "
                         f"{figure(figures, stem + '_vds_mv', corner):.1f} mV, vdsat "
                         f"{figure(figures, stem + '_vdsat_mv', corner):.1f} mV, not compared")
    return lines


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def format_row(row):
    if row["scale"] == "%":
        difference = f"{row['difference']:+7.2f} %"
        allowed = f"{row['allowed']:g} %"
    else:
        difference = f"{row['difference']:+7.2f} {row['scale']}"
        allowed = f"{row['allowed']:.3g} {row['scale']}"
    line = (f"{row['corner']:20s} {row['figure']:28s} predicted {row['predicted']:9.3f} "
            f"bench {row['bench']:9.3f} {row['unit']:3s} {difference:>14s} "
            f"{'within' if row['within'] else 'OUTSIDE'} {allowed}")
    return f"{line}  {row['note']}" if row.get("note") else line


def tolerances(prediction_pct):
    change, vds, vdsat = CHANGE_TOLERANCE, VDS_TOLERANCE, VDSAT_TOLERANCE
    return (f"tolerances: currents {prediction_pct:g} %, pair change {100 * change[0]:g} % or "
            f"{change[1]:g} pt (percentage points), vds {100 * vds[0]:g} % or {1e3 * vds[1]:g} "
            f"mV, vdsat {100 * vdsat[0]:g} % or {1e3 * vdsat[1]:g} mV, whichever is larger, "
            f"margin the sum of both")
