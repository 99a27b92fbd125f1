# -----------------------------------------------------------------------------
# gmid_terminal.py  Table figures against the terminals of one nfet
# -----------------------------------------------------------------------------
# Run from the repository root after `make gmid`: python3 benches/gmid_terminal.py

import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer import ngspice  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

HERTZ = 1e6
POINTS = ((0.15, 0.9), (0.5, 0.8))
VDS = 0.9
NAMES = ("id", "gm", "cgg", "cgso", "cgdo", "cgbo")


def deck(length, vgs):
    lines = ["* nfet alone, operating point and AC run", gmid.models("tt", "sky130A"), ".temp 27",
             f"vg g 0 {vgs:g} ac 1", f"vd d 0 {VDS:g}",
             f"{gmid.instance('nfet', 0)} d g 0 0 {gmid.DEVICES['nfet']} "
             f"{gmid.geometry(gmid.WIDTH, length)}",
             ".control", "option numdgt=12", "op"]
    lines += [f"let op_{name} = {gmid.parameter('nfet', 0, name)}" for name in NAMES]
    lines += [f"print op_{name}" for name in NAMES]
    lines += [f"ac lin 1 {HERTZ:g} {HERTZ:g}", "let ac_gm = -real(i(vd))",
              f"let ac_cgg = abs(imag(i(vg)))/{2 * math.pi * HERTZ!r}",
              "print ac_gm", "print ac_cgg", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    table = gmid.load("tt")
    print(f"nfet at tt, 27 C, VDS {VDS:g} V, W {gmid.WIDTH:g} um; table rows of build/gmid/tt.csv")
    print(f"{'L um':>5s} {'VGS V':>6s} {'ID uA':>7s} {'gm table mS':>12s} {'gm AC mS':>9s} "
          f"{'diff':>6s} {'cgg intrinsic fF':>17s} {'cgg table fF':>13s} {'cgg AC fF':>10s}")
    with tempfile.TemporaryDirectory() as folder:
        for index, (length, vgs) in enumerate(POINTS):
            names = [f"op_{name}" for name in NAMES] + ["ac_gm", "ac_cgg"]
            found = ngspice.run(deck(length, vgs), Path(folder) / str(index), names)
            row = gmid.grid_row(table, "nfet", length, VDS, vgs)
            print(f"{length:5g} {vgs:6g} {1e6 * row['id']:7.2f} {1e3 * row['gm']:12.4f} "
                  f"{1e3 * found['ac_gm']:9.4f} {100 * (row['gm'] / found['ac_gm'] - 1):5.1f}% "
                  f"{1e15 * found['op_cgg']:17.3f} {1e15 * row['cgg']:13.3f} "
                  f"{1e15 * found['ac_cgg']:10.3f}")


if __name__ == "__main__":
    main()
