# -----------------------------------------------------------------------------
# gmid_hump.py  Hump of the pfet in the gm/ID tables
# -----------------------------------------------------------------------------
# Run from the repository root after `make gmid`: python3 benches/gmid_hump.py

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer.kit import gmid  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
VDS = 0.9


def main():
    tops = {}
    print(f"pfet at VSD {VDS:g} V")
    for corner in CORNERS:
        table = gmid.load(corner)
        for length in gmid.LENGTHS:
            rows = gmid.curve(table, "pfet", length)
            rows = rows[rows["vds"] == VDS].reset_index(drop=True)
            branch = gmid.falling_branch(rows)
            top = branch.index[0]
            tops.setdefault(length, []).append((rows.loc[top, "gm_id"], corner))

            # Dip below the branch, where the rule stops
            below = rows.iloc[:top + 1]
            dip = below.loc[below["gm_id"].idxmax():, "gm_id"].idxmin()
            if dip < top:
                print(f"{corner:8s} L {length:4g}  dip {rows.loc[dip, 'gm_id']:5.2f} /V at "
                      f"{rows.loc[dip, 'vgs']:.2f} V, branch top {rows.loc[top, 'gm_id']:5.2f} /V "
                      f"at {rows.loc[top, 'vgs']:.2f} V, highest below {below['gm_id'].max():5.2f} /V")

            # Dips on the branch, which the rule passes over
            ratio = branch["gm_id"].to_numpy()[::-1]
            greatest = np.maximum.accumulate(ratio)
            share = 1.0 - ratio / greatest
            if share.max() > 0:
                at = int(share.argmax())
                print(f"{corner:8s} L {length:4g}  passed over {100 * share[at]:.2f} % "
                      f"({ratio[at]:.3f} /V against {greatest[at]:.3f} /V)")

    for length, found in tops.items():
        value, corner = min(found)
        print(f"L {length:4g}  lowest branch top {value:5.2f} /V ({corner})")


if __name__ == "__main__":
    main()
