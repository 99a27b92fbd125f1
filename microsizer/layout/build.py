# -----------------------------------------------------------------------------
# build.py  Sizing file to Magic layout, GDS and .mag
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import netlist
from .filter import LayoutError, generate

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def read(sizing_path):
    try:
        return netlist.read_sizing(sizing_path)
    except netlist.NetlistError as error:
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
        raise LayoutError(f"magic failed with code {done.returncode}, see {log_path}")
    return time.monotonic() - started


def build(sizing_path, out_dir):
    """Draw the filter of sizing_path; return the paths of the GDS and .mag."""
    sizing = read(sizing_path)
    out_dir = Path(out_dir)
    cell = sizing["cell"]
    for stale in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds",
                  *out_dir.glob("sky130_fd_pr__*.mag")]:
        stale.unlink(missing_ok=True)
    try:
        path, _, summary = write_script(sizing, out_dir)
    except LayoutError as error:
        raise LayoutError(f"{sizing_path}: {error}") from None
    seconds = run_magic(path, out_dir / f"{cell}.log")
    gds = out_dir / f"{cell}.gds"
    if not gds.is_file():
        raise LayoutError(f"magic wrote no {gds}, see {out_dir / (cell + '.log')}")
    summary["magic_seconds"] = round(seconds, 1)
    return {"gds": gds, "mag": out_dir / f"{cell}.mag", **summary}
