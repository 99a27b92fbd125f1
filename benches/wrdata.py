# -----------------------------------------------------------------------------
# wrdata.py  Reader of the data files that the benches write
# -----------------------------------------------------------------------------

import math
from pathlib import Path


class BenchError(Exception):
    pass


def _rows(path, columns):
    """Header and numeric rows of a wrdata file, with the named columns checked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")

    names = lines[0][1]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: column {missing[0]} missing, the header reads "
                         f"'{' '.join(names)}'")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise BenchError(f"{path} line {number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number}: unreadable value in "
                             f"'{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: value is not finite")
        rows.append(values)
    return names, rows


def read_table(path, columns, kind="run"):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    names, rows = _rows(path, columns)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} data rows, a {kind} needs at least 2")
    return {name: [row[names.index(name)] for row in rows] for name in columns}


def read_point(path, columns):
    """Named values of a wrdata file that holds one operating point."""
    names, rows = _rows(path, columns)
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} data rows, an operating point has exactly 1")
    return {name: rows[0][names.index(name)] for name in columns}
