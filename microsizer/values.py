# -----------------------------------------------------------------------------
# values.py  Reader of the sign-off's values.csv
# -----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


def rows(path, names):
    """(line, row, where, value, unit, netlist) of every line whose row is named.

    Every line must have its five fields, and a named line a finite value.
    """
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: values of the sign-off run not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split(",") != HEADER:
        raise ValuesError(f"{path}: not a values table of the sign-off")
    found = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: expected {len(HEADER)} fields, found "
                              f"{len(fields)}")
        row, where, value, unit, netlist = fields
        if row not in names:
            continue
        try:
            figure = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{number}: cannot read value '{value}'") from None
        if not math.isfinite(figure):
            raise ValuesError(f"{path}:{number}: value '{value}' is not finite")
        found.append((number, row, where, figure, unit, netlist))
    return found
