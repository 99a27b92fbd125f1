#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_check.py  Check of every stored gm/ID table
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer.kit import gmid  # noqa: E402

LOCKED = ("tt", "ss_hot", "ff_cold")
DC     = ("id", "gm", "gds")


def corners(folder):
    """Corner names of the tables in a folder, locked corners first."""
    folder = Path(folder)
    names = sorted(path.stem for path in folder.glob("*.csv")) if folder.is_dir() else []
    if not names:
        raise gmid.GmidError(f"no gm/ID table in {folder}")
    return [name for name in LOCKED if name in names] + \
        [name for name in names if name not in LOCKED]


def largest(rows):
    """The row of the largest relative error, the first of equals."""
    if not rows:
        raise gmid.GmidError("no check rows to compare")
    return max(rows, key=lambda row: row[5])


def summary(results):
    """Per corner and check bias the count within, the count and the largest error row.

    results maps a corner to the rows of gmid.check. A check bias without
    rows is a missing section of the check, so it fails.
    """
    found = {}
    for corner, rows in results.items():
        for point in gmid.CHECK_POINTS:
            local = [row for row in rows if row[0] == point.name]
            if not local:
                raise gmid.GmidError(f"{corner}: the check holds no rows at the "
                                     f"{point.name} bias")
            within = sum(1 for row in local if row[6])
            found[(corner, point.name)] = (within, len(local), largest(local))
    return found


def overall(found):
    """Per check bias the corner and row of the largest error over every corner."""
    result = {}
    for point in gmid.CHECK_POINTS:
        entries = [(corner, row) for (corner, name), (_, _, row) in found.items()
                   if name == point.name]
        if not entries:
            raise gmid.GmidError(f"no corner holds the {point.name} bias")
        result[point.name] = max(entries, key=lambda entry: entry[1][5])
    return result


def report(results):
    """Printed lines and the count of figures outside their tolerance."""
    found = summary(results)
    lines, misses = [], 0
    for corner, rows in results.items():
        within = sum(1 for row in rows if row[6])
        misses += len(rows) - within
        lines.append(f"{corner:18s} {within} of {len(rows)} within")
        for point in gmid.CHECK_POINTS:
            count_within, count, row = found[(corner, point.name)]
            lines.append(f"  {point.name:9s} {count_within:2d} of {count:2d} within, largest "
                         f"{100 * row[5]:.3f} % ({row[1]} {row[2]})")
        for where, device, name, stored, separate, error, within in rows:
            if not within:
                lines.append(f"  miss {where} {device} {name}: table {stored:.6g}, separate "
                             f"run {separate:.6g}, {100 * error:.3f} %")
    lines.append("largest over every corner")
    for name, (corner, row) in overall(found).items():
        lines.append(f"  {name:9s} {100 * row[5]:.3f} % ({corner} {row[1]} {row[2]})")
    corner, row = direct(results)
    lines.append(f"  {' '.join(DC)} at every bias {100 * row[5]:.3f} % "
                 f"({corner} {row[0]} {row[1]} {row[2]})")
    return lines, misses


def direct(results):
    """Corner and row of the largest error of the terminal DC figures."""
    entries = [(corner, row) for corner, rows in results.items() for row in rows
               if row[2] in DC]
    if not entries:
        raise gmid.GmidError(f"the check holds no {', '.join(DC)} rows")
    return max(entries, key=lambda entry: entry[1][5])


def main(argv=None):
    parser = argparse.ArgumentParser(description="check of every stored gm/ID table against "
                                     "a separate operating point and AC run")
    parser.add_argument("--tables", default=str(ROOT / gmid.DEFAULT_FOLDER),
                        help="folder of the tables, build/gmid by default")
    parser.add_argument("--scratch", default=str(ROOT / "build" / "gmid_check"),
                        help="folder of the check runs, build/gmid_check by default")
    arguments = parser.parse_args(argv)

    names = corners(arguments.tables)
    print(f"gm/ID check of {', '.join(names)}, {100 * gmid.CHECK_TOLERANCE:g} % against the "
          f"operating point and the AC drain currents, {100 * gmid.AC_TOLERANCE:g} % against "
          f"the AC gate currents")
    for point in gmid.CHECK_POINTS:
        print(f"  {point.name:9s} L {point.length:g} um, VDS {point.vds:g} V, VGS "
              f"{', '.join(f'{device} {value:g} V' for device, value in point.vgs.items())}, "
              f"VSB {point.vsb:g} V")

    results = {}
    for name in names:
        table = gmid.load(name, arguments.tables)
        results[name] = gmid.check(table, Path(arguments.scratch) / name)
    lines, misses = report(results)
    print("\n".join(lines))
    print(f"GMID CHECK {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gmid.GmidError as error:
        print(f"gmid_check: {error}", file=sys.stderr)
        sys.exit(1)
