# -----------------------------------------------------------------------------
# magic.py  Batch Magic runs of the layout generators
# -----------------------------------------------------------------------------

import contextlib
import ctypes
import os
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from microsizer import files

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
PR_SET_PDEATHSIG = 1


class MagicError(Exception):
    pass


def script(cell, body):
    """Lines of a batch script that draws cell from body and writes its views."""
    return ["drc off", "crashbackups stop", f"load {cell} -silent", "select top cell", "delete",
            *body,
            "select top cell", "writeall force", f"gds write {cell}.gds", "quit -noprompt"]


# -----------------------------------------------------------------------------
# Interruption
# -----------------------------------------------------------------------------

def _follow_parent(parent):
    """Have the kernel kill Magic when the tool dies, SIGKILL included."""
    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    if os.getppid() != parent:
        os._exit(1)


@contextlib.contextmanager
def _signals_unwind():
    """Turn SIGTERM and SIGHUP into an exit that runs every cleanup on the way."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def stop(number, frame):
        raise SystemExit(128 + number)

    previous = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def clear_stale(out_dir, cell):
    """Remove the scratch folders of runs that ended without cleaning up."""
    cleared = [folder for folder in files.stale(out_dir, f".{cell}.") if folder.is_dir()]
    for folder in cleared:
        shutil.rmtree(folder, ignore_errors=True)
    return cleared


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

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
    parent = os.getpid()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=script_path.parent, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   preexec_fn=lambda: _follow_parent(parent))
        try:
            code = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if code != 0:
        raise MagicError(f"magic failed with code {code}")
    return time.monotonic() - started


def build(cell, lines, out_dir):
    """Draw cell from the script lines in a scratch folder inside out_dir.

    The script is kept beside the views as CELL.tcl. The views in out_dir
    are replaced only once Magic has written a GDS,
    so a failed run leaves the last good layout in place. The scratch folder
    carries the process id, so that a later run can tell a killed run's folder
    from one still in use.
    """
    out_dir = files.folder(out_dir)
    clear_stale(out_dir, cell)
    with _signals_unwind():
        return _build(cell, lines, out_dir)


def _build(cell, lines, out_dir):
    scratch = Path(tempfile.mkdtemp(prefix=f".{cell}.{os.getpid()}.", dir=out_dir))
    try:
        path = scratch / f"{cell}.tcl"
        path.write_text("\n".join(lines) + "\n")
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

        # New views replace the old ones only now. A signal that arrives here
        # is held until the set is whole, so a kill never leaves half of it.
        held = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP}
        signal.pthread_sigmask(signal.SIG_BLOCK, held)
        try:
            for stale in [out_dir / f"{cell}.mag", out_dir / f"{cell}.gds",
                          out_dir / f"{cell}.failed.log", *out_dir.glob("sky130_fd_pr__*.mag")]:
                stale.unlink(missing_ok=True)
            for made in scratch.iterdir():
                os.replace(made, out_dir / made.name)
        finally:
            signal.pthread_sigmask(signal.SIG_UNBLOCK, held)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return seconds
