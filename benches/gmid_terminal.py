#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_terminal.py  Table, kit and AC figures at the terminals
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer import ngspice  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
LENGTHS = (0.15, 0.5)
VDS     = 0.9
BIASES  = {"moderate": gmid.CHECK_POINTS[0].vgs, "strong": gmid.CHECK_POINTS[1].vgs}
HERTZ   = 1e6

# Figure, its kit column, display unit and scale
FIGURES = (("gm", "gm_kit", "mS", 1e3), ("gds", "gds_kit", "uS", 1e6),
           ("cgg", "cgg_kit", "fF", 1e15))


def points():
    return [(device, length, bias, vgs[device]) for device in gmid.DEVICES
            for length in LENGTHS for bias, vgs in BIASES.items()]


def deck(table):
    """Every point alone, one copy driven at the gate and one at the drain, 1 MHz AC."""
    lines = [f"* terminal figures, process {table.process}, {table.temp:g} C",
             gmid.models(table.process, "sky130A"), f".temp {table.temp:g}"]
    control = [f"ac lin 1 {HERTZ:g} {HERTZ:g}"]
    omega = repr(2 * math.pi * HERTZ)
    for index, (device, length, _, vgs) in enumerate(points()):
        polarity = gmid.sign(device)
        shape = gmid.geometry(table.width, length)
        for driven in ("g", "d"):
            tag = f"{index}{driven}"
            lines += [f"vg{tag} g{tag} 0 {polarity * vgs:g}{' ac 1' if driven == 'g' else ''}",
                      f"vd{tag} d{tag} 0 {polarity * VDS:g}{' ac 1' if driven == 'd' else ''}",
                      f"x{tag} d{tag} g{tag} 0 0 {gmid.DEVICES[device]} {shape}"]
        control += [f"let p{index}_gm = -real(i(vd{index}g))",
                    f"let p{index}_gds = -real(i(vd{index}d))",
                    f"let p{index}_cgg = -imag(i(vg{index}g))/{omega}",
                    *(f"print p{index}_{name}" for name in ("gm", "gds", "cgg"))]
    lines += ["", ".control", "option numdgt=12", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def difference(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise gmid.GmidError(f"{value!r} against {reference!r} cannot be compared")
    return 100 * (value / reference - 1)


def measure(table, folder):
    """Rows of (point, stored row, AC figures) for one table."""
    names = [f"p{index}_{name}" for index in range(len(points())) for name in ("gm", "gds", "cgg")]
    try:
        found = ngspice.run(deck(table), folder, names)
    except ngspice.NgspiceError as error:
        raise gmid.GmidError(str(error)) from None
    rows = []
    for index, (device, length, bias, vgs) in enumerate(points()):
        stored = gmid.grid_row(table, device, length, VDS, vgs)
        rows.append(((device, length, bias, vgs), stored,
                     {name: found[f"p{index}_{name}"] for name in ("gm", "gds", "cgg")}))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="table, kit and AC figures at the terminals")
    parser.add_argument("--tables", default=str(ROOT / gmid.DEFAULT_FOLDER))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "gmid_terminal"))
    arguments = parser.parse_args(argv)

    tables = {corner: gmid.load(corner, arguments.tables) for corner in CORNERS}
    measured = {corner: measure(table, Path(arguments.scratch) / corner)
                for corner, table in tables.items()}
    print(f"VDS {VDS:g} V, VSB 0, W {gmid.WIDTH:g} um, AC at {HERTZ / 1e6:g} MHz; differences "
          f"of the table and the kit from the AC run")
    for figure, kit, unit, scale in FIGURES:
        print(f"{figure} ({unit})")
        print(f"  {'corner':8s} {'device':6s} {'L um':>5s} {'bias':8s} {'VGS V':>5s} "
              f"{'ID uA':>8s} {'table':>9s} {'kit':>9s} {'AC':>9s} {'table %':>8s} {'kit %':>7s}")
        for corner, rows in measured.items():
            for (device, length, bias, vgs), stored, ac in rows:
                print(f"  {corner:8s} {device:6s} {length:5g} {bias:8s} {vgs:5g} "
                      f"{1e6 * stored['id']:8.2f} {scale * stored[figure]:9.4f} "
                      f"{scale * stored[kit]:9.4f} {scale * ac[figure]:9.4f} "
                      f"{difference(stored[figure], ac[figure]):8.3f} "
                      f"{difference(stored[kit], ac[figure]):7.3f}")

    # Rows where a terminal figure is not positive
    print("rows of gm or gds not above zero, of every length, VSB and VDS")
    for corner, table in tables.items():
        for device in gmid.DEVICES:
            rows = table.frame[table.frame["device"] == device]
            for name in ("gm", "gds"):
                found = rows[rows[name] <= 0]
                where = (f", VGS up to {found['vgs'].max():g} V, VDS from {found['vds'].min():g} V"
                         if len(found) else "")
                print(f"  {corner:8s} {device} {name:3s} {len(found):6d} of {len(rows)}{where}")

    # Falling branches of gm/ID that reach such a row
    print("falling gm/ID branches that hold a gm not above zero")
    for corner, table in tables.items():
        for device in gmid.DEVICES:
            count, reached = 0, 0
            for length in sorted(set(table.frame["length"])):
                for vsb in sorted(set(table.frame["vsb"])):
                    rows = gmid.curve(table, device, length, vsb)
                    for _, block in rows.groupby("vds"):
                        count += 1
                        reached += bool((gmid.falling_branch(block)["gm"] <= 0).any())
            print(f"  {corner:8s} {device} {reached} of {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gmid.GmidError as error:
        print(f"gmid_terminal: {error}", file=sys.stderr)
        sys.exit(1)
