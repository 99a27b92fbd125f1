# -----------------------------------------------------------------------------
# files.py  Output folders and whole-file writes
# -----------------------------------------------------------------------------

import errno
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


def write_text(path, text):
    """Write text to path through a temporary file in the same folder.

    The temporary file is renamed over the target only once it is complete,
    so a crash or a kill leaves either the old file or the new one. An error
    names the target, not the temporary file, and removes the latter.
    """
    path = Path(path)
    folder(path.parent)
    temporary = path.with_name(f".{path.name}.{secrets.token_hex(4)}.tmp")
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
