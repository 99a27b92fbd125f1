#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_corners.py  Slowest corner against gate bias
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer.kit import gmid  # noqa: E402

CORNERS = ("ss_hot", "tt", "ff_cold")
LENGTHS = (0.15, 0.5)
VDS     = 0.9
GATES   = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
VTH_GATE = 1.2


def slowest(currents):
    """Corner of the least drain current in a corner-to-current map."""
    return gmid.extreme(currents, "least")[0]


def turns(gates, currents):
    """Gate voltages where the slowest corner changes, as (VGS, slowest below, slowest above).

    currents maps a corner to its drain currents at the gate voltages, and
    each turn is placed where the two corners carry equal current, linear
    between the grid points that bracket it.
    """
    gates = np.asarray(gates, dtype=float)
    if len(gates) < 2 or np.any(np.diff(gates) <= 0):
        raise gmid.GmidError("the gate voltages must rise, at least two of them")
    for corner, values in currents.items():
        if len(values) != len(gates):
            raise gmid.GmidError(f"{corner}: {len(values)} currents for {len(gates)} gate "
                                 f"voltages")
    order = [slowest({corner: float(values[index]) for corner, values in currents.items()})
             for index in range(len(gates))]
    found = []
    for index in range(1, len(gates)):
        below, above = order[index - 1], order[index]
        if below == above:
            continue
        first = currents[below][index - 1] - currents[above][index - 1]
        second = currents[below][index] - currents[above][index]
        fraction = first / (first - second)
        found.append((gates[index - 1] + fraction * (gates[index] - gates[index - 1]),
                      below, above))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="slowest corner against gate bias")
    parser.add_argument("--tables", default=str(ROOT / gmid.DEFAULT_FOLDER))
    arguments = parser.parse_args(argv)
    tables = {corner: gmid.load(corner, arguments.tables) for corner in CORNERS}
    width = tables[CORNERS[0]].width

    print(f"drain current (uA) of one {width:g} um finger at VDS {VDS:g} V, VSB 0; "
          f"* marks the slowest corner")
    for device in gmid.DEVICES:
        gate = "VGS" if device == "nfet" else "VSG"
        for length in LENGTHS:
            rows = {corner: gmid.curve(table, device, length)
                    for corner, table in tables.items()}
            rows = {corner: block[(block["vds"] - VDS).abs() < 1e-9] for corner, block
                    in rows.items()}
            vth = {corner: gmid.grid_row(tables[corner], device, length, VDS, VTH_GATE)["vth"]
                   for corner in CORNERS}
            print(f"{device} L {length:g} um, vth at {gate} {VTH_GATE:g} V "
                  f"{', '.join(f'{corner} {value:.3f} V' for corner, value in vth.items())}")
            print(f"  {gate + ' V':>6s} {' '.join(f'{corner:>9s}' for corner in CORNERS)}  slowest")
            for vgs in GATES:
                current = {corner: float(block.loc[(block["vgs"] - vgs).abs() < 1e-9, "id"]
                                         .iloc[0]) for corner, block in rows.items()}
                least = slowest(current)
                cells = " ".join(f"{1e6 * value:8.4g}{'*' if corner == least else ' '}"
                                 for corner, value in current.items())
                print(f"  {vgs:6.2f} {cells}  {least}")

            # Turns on the full grid between the first and last gate voltage
            grid = rows[CORNERS[0]]["vgs"].to_numpy()
            keep = (grid >= GATES[0] - 1e-9) & (grid <= GATES[-1] + 1e-9)
            found = turns(grid[keep], {corner: block["id"].to_numpy()[keep]
                                       for corner, block in rows.items()})
            for vgs, below, above in found:
                print(f"  order turns at {gate} {vgs:.3f} V, {below} slowest below, "
                      f"{above} above")
            if not found:
                print(f"  order does not turn between {GATES[0]:g} and {GATES[-1]:g} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gmid.GmidError as error:
        print(f"gmid_corners: {error}", file=sys.stderr)
        sys.exit(1)
