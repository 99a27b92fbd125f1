# -----------------------------------------------------------------------------
# build.py  Sizing file to Magic layout, GDS and .mag
# -----------------------------------------------------------------------------

from pathlib import Path

from microsizer import magic

from .. import sizing as sizing_file
from .cell import LayoutError, generate


def read(sizing_path):
    try:
        return sizing_file.read(sizing_path)
    except sizing_file.SizingFileError as error:
        raise LayoutError(str(error)) from None


def floorplan(sizing):
    """Magic script and summary of the cell, or LayoutError where it cannot be drawn."""
    try:
        return generate(sizing)
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise LayoutError(f"sizing of {sizing.get('cell')} cannot be drawn: {error!r}") from None


def write_script(sizing, out_dir):
    """Write the Tcl script into out_dir and return its path and summary."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script, summary = floorplan(sizing)
    path = out_dir / f"{sizing['cell']}.tcl"
    path.write_text("\n".join(magic.script(sizing["cell"], script.lines)) + "\n")
    return path, script, summary


def build(sizing_path, out_dir):
    """Draw the filter of sizing_path; return the paths of the GDS and .mag."""
    sizing = read(sizing_path)
    out_dir = Path(out_dir)
    cell = sizing["cell"]
    try:
        script, summary = floorplan(sizing)
    except LayoutError as error:
        raise LayoutError(f"{sizing_path}: {error}") from None
    try:
        seconds = magic.build(cell, magic.script(cell, script.lines), out_dir)
    except magic.MagicError as error:
        raise LayoutError(str(error)) from None
    summary["magic_seconds"] = round(seconds, 1)
    return {"gds": out_dir / f"{cell}.gds", "mag": out_dir / f"{cell}.mag", **summary}
