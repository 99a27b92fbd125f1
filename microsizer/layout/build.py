# -----------------------------------------------------------------------------
# build.py  Sizing file to Magic layout, GDS and .mag
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from .. import sizing as sizing_file
from .filter import LayoutError, generate

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def read(sizing_path):
    try:
        return sizing_file.read(sizing_path)
    except sizing_file.SizingFileError as error:
        raise LayoutError(str(error)) from None


def write_script(sizing, out_dir):
    """Write the Tcl script into out_dir and return its path and summary."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = sizing["cell"]
    try:
        script, summary = generate(sizing)
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise LayoutError(f"sizing of {cell} cannot be drawn: {error!r}") from None

    lines = [
        "drc off",
        "crashbackups stop",
        f"load {cell} -silent",
        "select top cell",
        "delete",
    ]
    lines += script.lines
    lines += [
        "select top cell",
        "writeall force",
        f"gds write {cell}.gds",
        "quit -noprompt",
    ]
    path = out_dir / f"{cell}.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path, script, summary


def run_magic(script_path, log_path):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MAGICRC).is_file():
        raise LayoutError(f"the kit's magicrc is not found under PDK_ROOT={root}")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Path(root) / MAGICRC),
               script_path.name]
    started = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=script_path.parent, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise LayoutError(f"magic failed with code {done.returncode}")
    return time.monotonic() - started


def build(sizing_path, out_dir):
    """Draw the filter of sizing_path; return the paths of the GDS and .mag.

    Magic works in a scratch folder inside out_dir, and the views in out_dir
    are replaced only once it has written a GDS, so a failed run leaves the
    last good layout in place.
    """
    sizing = read(sizing_path)
    out_dir = Path(out_dir)
    cell = sizing["cell"]
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{cell}.", dir=out_dir))
    try:
        try:
            path, _, summary = write_script(sizing, scratch)
        except LayoutError as error:
            raise LayoutError(f"{sizing_path}: {error}") from None
        log = scratch / f"{cell}.log"
        try:
            seconds = run_magic(path, log)
            if not (scratch / f"{cell}.gds").is_file():
                raise LayoutError(f"magic wrote no {cell}.gds")
        except LayoutError as error:
            kept = out_dir / f"{cell}.failed.log"
            if log.is_file():
                shutil.copy(log, kept)
                raise LayoutError(f"{error}, see {kept}; the last layout is kept") from None
            raise LayoutError(f"{error}; the last layout is kept") from None

        # new views replace the old ones only now
        for stale in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds",
                      out_dir / f"{cell}.failed.log", *out_dir.glob("sky130_fd_pr__*.mag")]:
            stale.unlink(missing_ok=True)
        for made in scratch.iterdir():
            os.replace(made, out_dir / made.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    summary["magic_seconds"] = round(seconds, 1)
    return {"gds": out_dir / f"{cell}.gds", "mag": out_dir / f"{cell}.mag", **summary}
