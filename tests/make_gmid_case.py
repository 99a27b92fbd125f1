# -----------------------------------------------------------------------------
# make_gmid_case.py  Reduced gm/ID table for the tests
# -----------------------------------------------------------------------------
# Run from the repository root after `make gmid`:
#     python3 tests/make_gmid_case.py

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer.kit import gmid  # noqa: E402

SOURCE = ROOT / "build" / "gmid" / "tt.csv"
TARGET = ROOT / "tests" / "cases" / "gmid_tt_reduced.csv"
LENGTHS = (0.15, 0.5)
VSB = (0.0, 0.4)
VDS = (0.5, 0.9, 1.3)
VGS_EVERY = 5


def main():
    table = gmid.read_table(SOURCE)
    frame = table.frame
    grid = sorted(set(frame["vgs"]))[::VGS_EVERY]
    keep = frame["length"].isin(LENGTHS) & frame["vsb"].isin(VSB) & frame["vds"].isin(VDS) \
        & frame["vgs"].isin(grid)
    reduced = frame[keep].reset_index(drop=True)

    with open(SOURCE) as handle:
        header = [line.rstrip("\n") for line in handle if line.startswith("#")]
    header[0] = (f"# written by {gmid.GENERATOR}, reduced by tests/make_gmid_case.py from "
                 f"build/gmid/tt.csv to L {', '.join(f'{value:g}' for value in LENGTHS)} um, "
                 f"VSB {', '.join(f'{value:g}' for value in VSB)} V, "
                 f"VDS {', '.join(f'{value:g}' for value in VDS)} V and every "
                 f"{VGS_EVERY}th VGS; {header[0][len('# written by ' + gmid.GENERATOR + ' '):]}")
    gmid.write_table(TARGET, reduced, header)
    print(f"{TARGET.relative_to(ROOT)}: {len(reduced)} rows")


if __name__ == "__main__":
    main()
