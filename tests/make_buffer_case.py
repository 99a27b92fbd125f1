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
# Lengths of the buffer and bias devices, the pair at 0.15 um, the servo
# inputs at 0.5 um, the nfet reference and tails at 1 um and the pfet mirrors
# and servo loads at 2 um
LENGTHS = {"nfet": (0.15, 0.5, 1.0), "pfet": (0.15, 2.0)}
VDS = (0.1, 0.3, 0.5, 0.9, 1.3)

# The reference's wide nfet and the servo inputs sit above vss. The reader
# wants the same body-bias planes at every length, so two are kept.
VSB = (0.0, 0.4)

# The case is committed, so it is kept under 600 kB
VGS_EVERY = 3
LARGEST_BYTES = 600_000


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
    keep = frame.apply(lambda row: row["length"] in LENGTHS[row["device"]], axis=1) \
        & frame["vsb"].isin(VSB) & frame["vds"].isin(VDS) & frame["vgs"].isin(grid)
    reduced = frame[keep].reset_index(drop=True)

    # Values are matched exactly, so a table on another grid would lose rows
    count = sum(len(values) for values in LENGTHS.values())
    expected = count * len(VSB) * len(VDS) * len(grid)
    if len(reduced) != expected:
        sys.exit(f"{source}: kept {len(reduced)} rows, expected {expected}")

    with open(source) as handle:
        header = [line.rstrip("\n") for line in handle if line.startswith("#")]
    lead = f"# written by {gmid.GENERATOR} "
    header[0] = (f"# written by {gmid.GENERATOR}, reduced by tests/make_buffer_case.py from "
                 f"{_name(source)} to L {', '.join(f'{value:g}' for value in LENGTHS['nfet'])} um "
                 f"(nfet) and {', '.join(f'{value:g}' for value in LENGTHS['pfet'])} um (pfet), "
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
