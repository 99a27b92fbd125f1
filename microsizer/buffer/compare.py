# -----------------------------------------------------------------------------
# compare.py  Buffer predictions against the schematic benches
# -----------------------------------------------------------------------------

from microsizer import values

# Rows of the specification and the predicted figure each is held to
FIGURES = {
    "buffer_bandwidth": ("bw_mhz", "MHz"),
    "quiescent_current": ("idd_1v8_ma", "mA"),
}


class CompareError(Exception):
    pass


def read_values(path):
    """Bench figures of a values.csv, by (row, corner), for the rows compared here."""
    try:
        lines = values.rows(path, FIGURES)
    except values.ValuesError as error:
        raise CompareError(str(error)) from None
    found = {}
    for number, row, where, value, unit, _ in lines:
        if unit != FIGURES[row][1]:
            raise CompareError(f"{path}:{number}: {row} in {unit}, expected {FIGURES[row][1]}")
        corner = where.split()[0] if where.split() else ""
        if not corner:
            raise CompareError(f"{path}:{number}: no corner in '{where}'")
        if (row, corner) in found:
            raise CompareError(f"{path}:{number}: {row} at {corner} is given twice")
        found[(row, corner)] = value
    if not found:
        raise CompareError(f"{path}: no buffer_bandwidth or quiescent_current figure")
    return found


def predicted_value(entry, figure):
    """The prediction of the schematic: bandwidth without the layout's allowance."""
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
