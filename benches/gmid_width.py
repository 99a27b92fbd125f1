# -----------------------------------------------------------------------------
# gmid_width.py  Finger width against the gm/ID table's own
# -----------------------------------------------------------------------------
# Run from the repository root: python3 benches/gmid_width.py

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer.kit import gmid  # noqa: E402

WIDTHS = (1.0, 2.0, 5.0, 10.0)
LENGTHS = (0.18, 0.5)
VDS = 0.9
VGS = {"nfet": 0.9, "pfet": 1.1}


def main():
    rows = {}
    with tempfile.TemporaryDirectory() as folder:
        for index, width in enumerate(WIDTHS):
            sweep = gmid.Sweep(lengths=LENGTHS, vgs=(0.9, 1.1, 0.2), vds=(VDS, VDS, 0.1),
                               vsb=(0.0,), width=width)
            frame = gmid.run_sweep("tt", 27.0, sweep, Path(folder) / str(index))
            for device, vgs in VGS.items():
                for length in LENGTHS:
                    row = frame[(frame["device"] == device) & (frame["length"] == length)
                                & ((frame["vgs"] - vgs).abs() < 1e-9)].iloc[0]
                    rows[(device, length, width)] = (row["id"] / width, row["gm"] / row["id"],
                                                     row["cgg"] / width)

    print(f"tt, 27 C, VDS {VDS:g} V, VGS nfet {VGS['nfet']:g} V, pfet {VGS['pfet']:g} V; "
          f"ratio to the table's {gmid.WIDTH:g} um finger")
    print(f"{'device':6s} {'L um':>5s} {'W um':>5s} {'ID/W uA/um':>11s} {'ratio':>6s} "
          f"{'gm/ID /V':>9s} {'Cgg/W fF/um':>12s}")
    for device in VGS:
        for length in LENGTHS:
            reference = rows[(device, length, gmid.WIDTH)][0]
            for width in WIDTHS:
                current, ratio, capacitance = rows[(device, length, width)]
                print(f"{device:6s} {length:5g} {width:5g} {1e6 * current:11.2f} "
                      f"{current / reference:6.3f} {ratio:9.2f} {1e15 * capacitance:12.3f}")


if __name__ == "__main__":
    main()
