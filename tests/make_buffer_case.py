# -----------------------------------------------------------------------------
# make_buffer_case.py  Reduced gm/ID table for the buffer tests
# -----------------------------------------------------------------------------
# Run from the repository root after `make gmid`:
#     python3 tests/make_buffer_case.py [TABLE]

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer.kit import gmid  # noqa: E402

SOURCE = ROOT / "build" / "gmid" / "tt.csv"
TARGET = ROOT / "tests" / "cases" / "gmid_tt_buffer.csv"
LENGTHS = (0.15, 0.5, 1.0, 2.0)
VSB = (0.0,)
VDS = (0.1, 0.5, 0.9, 1.3, 1.7)

# The case is committed, so it is kept under about 500 kB. Every second VGS
# point gave 690 kB, hence every third.
VGS_EVERY = 3
LARGEST_BYTES = 500_000


def _name(path):
    """Path within the checkout that holds the table."""
    path = Path(path).resolve()
    for folder in path.parents:
        if (folder / "pyproject.toml").is_file():
            return str(path.relative_to(folder))
    return str(path)


def _ordinal(number):
    suffix = {1: "st", 2: "nd", 3: "rd"}.get(number, "th")
    return f"{number}{suffix}"


def main(source=SOURCE):
    table = gmid.read_table(source)
    frame = table.frame
    grid = sorted(set(frame["vgs"]))[::VGS_EVERY]
    keep = frame["length"].isin(LENGTHS) & frame["vsb"].isin(VSB) & frame["vds"].isin(VDS) \
        & frame["vgs"].isin(grid)
    reduced = frame[keep].reset_index(drop=True)

    # Values are matched exactly, so a table on another grid would lose rows
    expected = 2 * len(LENGTHS) * len(VSB) * len(VDS) * len(grid)
    if len(reduced) != expected:
        sys.exit(f"{source}: kept {len(reduced)} rows, expected {expected}")

    with open(source) as handle:
        header = [line.rstrip("\n") for line in handle if line.startswith("#")]
    lead = f"# written by {gmid.GENERATOR} "
    header[0] = (f"# written by {gmid.GENERATOR}, reduced by tests/make_buffer_case.py from "
                 f"{_name(source)} to L {', '.join(f'{value:g}' for value in LENGTHS)} um, "
                 f"VSB {', '.join(f'{value:g}' for value in VSB)} V, "
                 f"VDS {', '.join(f'{value:g}' for value in VDS)} V and every "
                 f"{_ordinal(VGS_EVERY)} VGS; {header[0][len(lead):]}")
    gmid.write_table(TARGET, reduced, header)

    size = TARGET.stat().st_size
    print(f"{TARGET.relative_to(ROOT)}: {len(reduced)} rows, {size} bytes")
    if size > LARGEST_BYTES:
        sys.exit(f"{TARGET.relative_to(ROOT)}: {size} bytes, more than {LARGEST_BYTES}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
