#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_body.py  Threshold and current against body bias
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer.kit import gmid  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
LENGTHS = (0.15, 0.5)
VDS     = 0.9
BIASES  = {"moderate": gmid.CHECK_POINTS[0].vgs, "strong": gmid.CHECK_POINTS[1].vgs}

# Sizing by gm/ID at the typical corner, where every lookup lies on the branch
GM_ID  = 15.0
TYPICAL = "tt"


def bodies(table):
    values = sorted(set(table.frame["vsb"]))
    if len(values) < 2 or values[0] != 0:
        raise gmid.GmidError(f"{table.path}: VSB {', '.join(f'{value:g}' for value in values)} "
                             f"V, a body-bias axis from 0 is needed")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold and current against body bias")
    parser.add_argument("--tables", default=str(ROOT / gmid.DEFAULT_FOLDER))
    arguments = parser.parse_args(argv)
    tables = {corner: gmid.load(corner, arguments.tables) for corner in CORNERS}
    values = bodies(tables[TYPICAL])
    for table in tables.values():
        if bodies(table) != values:
            raise gmid.GmidError(f"{table.path}: another VSB axis than {TYPICAL}")
    columns = " ".join(f"{f'VSB {value:g}':>9s}" for value in values)
    ratios = " ".join(f"{f'ratio {value:g}':>9s}" for value in values[1:])

    # Threshold
    print(f"vth (V) at VDS {VDS:g} V and the moderate bias")
    print(f"  {'corner':8s} {'device':6s} {'L um':>5s} {columns}")
    for corner, table in tables.items():
        for device in gmid.DEVICES:
            for length in LENGTHS:
                vgs = BIASES["moderate"][device]
                found = [gmid.grid_row(table, device, length, VDS, vgs, vsb)["vth"]
                         for vsb in values]
                print(f"  {corner:8s} {device:6s} {length:5g} "
                      f"{' '.join(f'{value:9.3f}' for value in found)}")

    # Current at a fixed gate bias
    print(f"ID/W (uA/um) at VDS {VDS:g} V, and its ratio to VSB {values[0]:g}")
    print(f"  {'corner':8s} {'device':6s} {'L um':>5s} {'bias':8s} {'VGS V':>5s} {columns} "
          f"{ratios}")
    for corner, table in tables.items():
        for device in gmid.DEVICES:
            for length in LENGTHS:
                for bias, vgs in BIASES.items():
                    found = [gmid.grid_row(table, device, length, VDS, vgs[device], vsb)["id"]
                             / table.width for vsb in values]
                    print(f"  {corner:8s} {device:6s} {length:5g} {bias:8s} {vgs[device]:5g} "
                          f"{' '.join(f'{1e6 * value:9.3f}' for value in found)} "
                          f"{' '.join(f'{value / found[0]:9.3f}' for value in found[1:])}")

    # Gate bias and current at a fixed gm/ID
    print(f"VGS (V) and ID/W (uA/um) at gm/ID {GM_ID:g} /V, VDS {VDS:g} V, {TYPICAL}")
    print(f"  {'device':6s} {'L um':>5s} {'figure':6s} {columns}")
    for device in gmid.DEVICES:
        for length in LENGTHS:
            found = [gmid.at_gm_id(gmid.curve(tables[TYPICAL], device, length, vsb), GM_ID, VDS)
                     for vsb in values]
            gates = " ".join(f"{point['vgs']:9.3f}" for point in found)
            currents = " ".join(f"{1e6 * point['id_w']:9.3f}" for point in found)
            print(f"  {device:6s} {length:5g} {'VGS':6s} {gates}")
            print(f"  {device:6s} {length:5g} {'ID/W':6s} {currents}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gmid.GmidError as error:
        print(f"gmid_body: {error}", file=sys.stderr)
        sys.exit(1)
