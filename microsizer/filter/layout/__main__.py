# -----------------------------------------------------------------------------
# __main__.py  Command line entry of the layout generator
# -----------------------------------------------------------------------------

import sys

from .build import build
from .cell import LayoutError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m microsizer.filter.layout SIZING.json OUTDIR", file=sys.stderr)
        return 2
    try:
        result = build(argv[0], argv[1])
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: {result['gds']} ({result['width']:.2f} x {result['height']:.2f} um, "
          f"magic {result['magic_seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
