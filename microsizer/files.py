# -----------------------------------------------------------------------------
# files.py  Output folders and whole-file writes
# -----------------------------------------------------------------------------

import errno
import glob
import os
import secrets
from pathlib import Path

NOT_A_FOLDER = "expected a folder, found a file"


def check_folder(path):
    """Raise NotADirectoryError naming the first part of path that is a file."""
    path = Path(path)
    for part in reversed((path, *path.parents)):
        if part.exists() and not part.is_dir():
            raise NotADirectoryError(errno.ENOTDIR, NOT_A_FOLDER, str(part))
    return path


def folder(path):
    """Make an output folder and its parents; a file in the way stops it."""
    path = check_folder(path)
    path.mkdir(parents=True, exist_ok=True)
    return path


# -----------------------------------------------------------------------------
# Leftovers of killed runs
# -----------------------------------------------------------------------------
# Scratch folders and temporary files carry the process id after their
# prefix, so that a later run can tell a killed run's leftovers from those of
# a run still going.

def alive(pid):
    if pid is None:
        return False
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def owner(name, prefix):
    """Process id that follows prefix in name, None where there is none."""
    field = name[len(prefix):].split(".")[0] if name.startswith(prefix) else ""
    return int(field) if field.isdigit() else None


def stale(place, prefix):
    """Paths in place that start with prefix and whose process has ended."""
    return [path for path in sorted(Path(place).glob(f"{glob.escape(prefix)}*"))
            if not alive(owner(path.name, prefix))]


# -----------------------------------------------------------------------------
# Writes
# -----------------------------------------------------------------------------

def write_text(path, text):
    """Write text to path through a temporary file in the same folder.

    The temporary file is renamed over the target only once it is complete,
    so a crash or a kill leaves either the old file or the new one. An error
    names the target, not the temporary file, and removes the latter. The
    temporary files of killed writers are removed first.
    """
    path = Path(path)
    folder(path.parent)
    prefix = f".{path.name}."
    for left in stale(path.parent, prefix):
        if left.is_file() and left.name.endswith(".tmp"):
            left.unlink(missing_ok=True)
    temporary = path.with_name(f"{prefix}{os.getpid()}.{secrets.token_hex(4)}.tmp")
    try:
        with open(temporary, "x", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException as error:
        temporary.unlink(missing_ok=True)
        if isinstance(error, OSError) and error.filename == str(temporary):
            raise OSError(error.errno, error.strerror, str(path)) from None
        raise
    return path
