#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_ramp.py  Gate-ramp cgg against the AC gate current
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer import ngspice  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
HERTZ   = 1e6

# Rows of the survey
SURVEY_VDS   = (0.1, 0.9, 1.8)
SURVEY_VGS   = (0.2, 0.6, 1.0, 1.4, 1.8)
SURVEY_LIMIT = 1e-3

# Ramp decks around the body check bias of the pfet: the tool's deck alone,
# beside a shorter pfet, and beside it with ngspice's default tolerances
# (reltol 1e-3, abstol 1 pA)
BODY       = gmid.CHECK_POINTS[2]
NEIGHBOUR  = 0.15
CONDITIONS = (("tt", 27.0), ("ss", 125.0))
DECKS      = (("tool's deck alone", (BODY.length,), True),
              ("beside a pfet of L 0.15", (NEIGHBOUR, BODY.length), True),
              ("beside it, default tolerances", (NEIGHBOUR, BODY.length), False))
OPTION     = re.compile(r"^\.option\b.*$", re.MULTILINE)
TOLERANCE  = re.compile(r" (?:reltol|abstol)=\S+")


def rows(table):
    return [(device, length, vsb, vds, vgs) for device in gmid.DEVICES
            for length in gmid.LENGTHS for vsb in gmid.VSB_VALUES
            for vds in SURVEY_VDS for vgs in SURVEY_VGS]


def ac_deck(process, temp, width, points):
    """Every point alone with its gate driven, 1 MHz AC."""
    lines = [f"* gate currents, process {process}, {temp:g} C", gmid.models(process, "sky130A"),
             f".temp {temp:g}"]
    control = [f"ac lin 1 {HERTZ:g} {HERTZ:g}"]
    omega = repr(2 * math.pi * HERTZ)
    for index, (device, length, vsb, vds, vgs) in enumerate(points):
        polarity = gmid.sign(device)
        lines += [f"vg{index} g{index} 0 {polarity * vgs:g} ac 1",
                  f"vd{index} d{index} 0 {polarity * vds:g}",
                  f"vb{index} b{index} 0 {-polarity * vsb:g}",
                  f"x{index} d{index} g{index} 0 b{index} {gmid.DEVICES[device]} "
                  f"{gmid.geometry(width, length)}"]
        control += [f"let c{index} = -imag(i(vg{index}))/{omega}", f"print c{index}"]
    lines += ["", ".control", "option numdgt=12", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def gate_capacitances(process, temp, width, points, folder):
    names = [f"c{index}" for index in range(len(points))]
    try:
        found = ngspice.run(ac_deck(process, temp, width, points), folder, names)
    except ngspice.NgspiceError as error:
        raise gmid.GmidError(str(error)) from None
    return [found[name] for name in names]


def stored_cgg(table, points):
    """The table's cgg at every point, which must be a stored row."""
    frame = table.frame
    keys = zip(frame["device"], *(frame[name].round(6) for name in gmid.KEYS[1:]))
    found = dict(zip(keys, frame["cgg"]))
    missing = [point for point in points if point not in found]
    if missing:
        raise gmid.GmidError(f"{table.path}: no row at {missing[0]}")
    return [found[point] for point in points]


def errors(stored, separate):
    """Relative errors of the stored figures against the separate run, in the same order."""
    if len(stored) != len(separate) or not stored:
        raise gmid.GmidError(f"{len(stored)} stored figures against {len(separate)} separate")
    found = []
    for table_value, value in zip(stored, separate):
        if not (math.isfinite(table_value) and math.isfinite(value)) or value == 0:
            raise gmid.GmidError(f"{table_value!r} against {value!r} cannot be compared")
        found.append(table_value / value - 1.0)
    return found


def beyond(found, limit=SURVEY_LIMIT):
    """Count of errors whose magnitude exceeds the limit."""
    for value in found:
        if not math.isfinite(value):
            raise gmid.GmidError(f"error {value!r} is not a number")
    return sum(1 for value in found if abs(value) > limit)


def default_tolerance(deck):
    """The ramp deck with its tolerance options removed, so ngspice takes its defaults."""
    found = [line for line in OPTION.findall(deck) if TOLERANCE.search(line)]
    if len(found) != 1:
        raise gmid.GmidError(f"the ramp deck sets tolerances on {len(found)} option lines, "
                             f"expected 1")
    return deck.replace(found[0], TOLERANCE.sub("", found[0]))


def largest(points, found):
    """Point and error of the largest magnitude, the first of equals."""
    if not found or len(points) != len(found):
        raise gmid.GmidError("no errors to compare")
    index = max(range(len(found)), key=lambda index: abs(found[index]))
    return points[index], found[index]


def survey(tables, scratch):
    print(f"table cgg against the AC gate current, {len(rows(None))} rows a corner: VDS "
          f"{', '.join(f'{value:g}' for value in SURVEY_VDS)} V, VGS "
          f"{', '.join(f'{value:g}' for value in SURVEY_VGS)} V, every length and VSB")
    for corner, table in tables.items():
        points = rows(table)
        separate = gate_capacitances(table.process, table.temp, table.width, points,
                                     Path(scratch) / "survey" / corner)
        stored = stored_cgg(table, points)
        found = errors(stored, separate)
        for device in gmid.DEVICES:
            local = [index for index, point in enumerate(points) if point[0] == device]
            point, error = largest([points[index] for index in local],
                                   [found[index] for index in local])
            over = beyond([found[index] for index in local])
            _, length, vsb, vds, vgs = point
            print(f"  {corner:8s} {device}  largest {100 * error:+.3f} % at L {length:g} um, "
                  f"VSB {vsb:g} V, VDS {vds:g} V, VGS {vgs:g} V; {over} of {len(local)} "
                  f"rows beyond {100 * SURVEY_LIMIT:g} %")


def neighbours(scratch):
    vgs = BODY.vgs["pfet"]
    print(f"pfet L {BODY.length:g} um, VSB {BODY.vsb:g} V, VSD {BODY.vds:g} V, VSG {vgs:g} V "
          f"in ramp decks of one VSB and VSD, against the AC gate current")
    for process, temp in CONDITIONS:
        reference = gmid.reference(process, temp, gmid.WIDTH,
                                   Path(scratch) / "reference" / process)[BODY.name]["pfet"]
        for index, (label, lengths, tool) in enumerate(DECKS):
            sweep = gmid.Sweep(lengths=lengths, vds=(BODY.vds, BODY.vds, 0.1), vsb=(BODY.vsb,))
            deck = gmid.ramp_deck(process, temp, sweep)
            deck = deck if tool else default_tolerance(deck)
            folder = Path(scratch) / "decks" / f"{process}_{index}"
            try:
                ngspice.run(deck, folder)
            except ngspice.NgspiceError as error:
                raise gmid.GmidError(str(error)) from None
            frame = gmid._parse_ramp(folder / "ramp.txt", sweep)
            row = frame[(frame["device"] == "pfet") & (frame["length"] == BODY.length)
                        & ((frame["vgs"] - vgs).abs() < 1e-9)]
            if len(row) != 1:
                raise gmid.GmidError(f"{folder}: no single pfet row at VSG {vgs:g} V")
            error = errors([row["cgg"].iloc[0]], [reference["cgg"]])[0]
            print(f"  {process} {temp:g} C  {label:28s} {100 * error:+.4f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-ramp cgg against the AC gate current")
    parser.add_argument("--tables", default=str(ROOT / gmid.DEFAULT_FOLDER))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "gmid_ramp"))
    arguments = parser.parse_args(argv)
    tables = {corner: gmid.load(corner, arguments.tables) for corner in CORNERS}
    survey(tables, arguments.scratch)
    neighbours(arguments.scratch)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gmid.GmidError as error:
        print(f"gmid_ramp: {error}", file=sys.stderr)
        sys.exit(1)
