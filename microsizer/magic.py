# -----------------------------------------------------------------------------
# magic.py  Batch Magic runs of the layout generators
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


class MagicError(Exception):
    pass


def script(cell, body):
    """Lines of a batch script that draws cell from body and writes its views."""
    return ["drc off", "crashbackups stop", f"load {cell} -silent", "select top cell", "delete",
            *body,
            "select top cell", "writeall force", f"gds write {cell}.gds", "quit -noprompt"]


def run(script_path, log_path):
    """Run one script in batch Magic with the kit's magicrc; returns the seconds taken."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MAGICRC).is_file():
        raise MagicError(f"the kit's magicrc is not found under PDK_ROOT={root}")
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on the PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Path(root) / MAGICRC),
               script_path.name]
    started = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=script_path.parent, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MagicError(f"magic failed with code {done.returncode}")
    return time.monotonic() - started


def build(cell, write, out_dir):
    """Draw cell in a scratch folder inside out_dir and then replace its views.

    write(folder) writes the script into the scratch folder and returns its
    path. The views in out_dir are replaced only once Magic has written a GDS,
    so a failed run leaves the last good layout in place.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{cell}.", dir=out_dir))
    try:
        path = write(scratch)
        log = scratch / f"{cell}.log"
        try:
            seconds = run(path, log)
            if not (scratch / f"{cell}.gds").is_file():
                raise MagicError(f"magic wrote no {cell}.gds")
        except MagicError as error:
            kept = out_dir / f"{cell}.failed.log"
            if log.is_file():
                shutil.copy(log, kept)
                raise MagicError(f"{error}, see {kept}; the last layout is kept") from None
            raise MagicError(f"{error}; the last layout is kept") from None

        # new views replace the old ones only now
        for stale in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds",
                      out_dir / f"{cell}.failed.log", *out_dir.glob("sky130_fd_pr__*.mag")]:
            stale.unlink(missing_ok=True)
        for made in scratch.iterdir():
            os.replace(made, out_dir / made.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return seconds
