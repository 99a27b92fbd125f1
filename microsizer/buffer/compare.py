# -----------------------------------------------------------------------------
# compare.py  Buffer predictions against the schematic benches
# -----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

# Rows of the specification and the predicted figure each is held to
FIGURES = {
    "buffer_bandwidth": ("bw_mhz", "MHz"),
    "quiescent_current": ("idd_1v8_ma", "mA"),
}
HEADER = ("row", "where", "value", "unit", "netlist")


class CompareError(Exception):
    pass


def read_values(path):
    """Bench figures of a values.csv, by (row, corner), for the rows compared here."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: bench values not found, run the benches first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != HEADER:
            raise CompareError(f"{path}: expected the header {','.join(HEADER)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise CompareError(f"{path}:{number}: expected {len(HEADER)} fields")
            row, where, value = line[0], line[1], line[2]
            if row not in FIGURES:
                continue
            unit = FIGURES[row][1]
            if line[3] != unit:
                raise CompareError(f"{path}:{number}: {row} in {line[3]}, expected {unit}")
            try:
                number_value = float(value)
            except ValueError:
                raise CompareError(f"{path}:{number}: '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise CompareError(f"{path}:{number}: '{value}' is not finite")
            corner = where.split()[0] if where.split() else ""
            if not corner:
                raise CompareError(f"{path}:{number}: no corner in '{where}'")
            if (row, corner) in found:
                raise CompareError(f"{path}:{number}: {row} at {corner} is given twice")
            found[(row, corner)] = number_value
    if not found:
        raise CompareError(f"{path}: no buffer_bandwidth or quiescent_current figure")
    return found


def predicted_value(entry, figure):
    if figure == "bw_mhz":
        return entry["schematic"]["bw_mhz"]
    return entry[figure]


def compare(predicted, simulated, tolerance):
    """Each simulated figure beside its prediction, within tolerance as a fraction."""
    by_corner = {entry["corner"]: entry for entry in predicted}
    rows = []
    for (row, corner), value in sorted(simulated.items()):
        if corner not in by_corner:
            raise CompareError(f"{row} at {corner}: the sizing holds no prediction there")
        figure, unit = FIGURES[row]
        expected = predicted_value(by_corner[corner], figure)
        if not value > 0:
            raise CompareError(f"{row} at {corner}: bench value {value} is not positive")
        error = expected / value - 1.0
        rows.append({"row": row, "corner": corner, "unit": unit, "predicted": expected,
                     "simulated": value, "error": error, "within": abs(error) <= tolerance})
    return rows
