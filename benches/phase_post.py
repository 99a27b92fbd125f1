#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# phase_post.py  Grid error and amplitude spread of the phase bench
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer.filter import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("phase_post: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"phase_post: {log} not found")
    try:
        phasors = measure.read_outputs(log.read_text(errors="replace"))
        error = measure.phase_error(phasors)
        spread = measure.amplitude_spread(phasors)
    except measure.MeasureError as problem:
        sys.exit(f"phase_post: {problem}")
    print(f"err_deg = {error:.6g}")
    print(f"spread_db = {spread:.6g}")


if __name__ == "__main__":
    main()
