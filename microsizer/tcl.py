# -----------------------------------------------------------------------------
# tcl.py  Magic Tcl writer for painted shapes and kit devices
# -----------------------------------------------------------------------------

from collections import Counter

GRID = 0.005

# Drawn contact squares, enclosure of the cut included
CONTACT = {
    "mcon":  0.17,
    "via1":  0.26,
    "via2":  0.28,
    "via3":  0.32,
}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}um"


class Script:

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.devices = Counter()

    def emit(self, line):
        self.lines.append(line)

    def text(self):
        return "\n".join(self.lines) + "\n"

    # -------------------------------------------------------------------------
    # Shapes
    # -------------------------------------------------------------------------

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.emit(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"paint {layer}")

    def hwire(self, layer, y, x1, x2, width):
        self.paint(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.paint(layer, x - width / 2, y1, x + width / 2, y2)

    def contact(self, layer, x, y):
        half = CONTACT[layer] / 2
        self.paint(layer, x - half, y - half, x + half, y + half)

    # -------------------------------------------------------------------------
    # Kit devices and labels
    # -------------------------------------------------------------------------

    def device(self, model, name, x, y, role, **params):
        """Place a kit generator cell with its lower left corner at (x, y)."""
        settings = " ".join(f"{key} {value}" for key, value in params.items())
        self.emit(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.emit(f"magic::gencell sky130::{model} {name} {settings}")
        self.devices[(model, role)] += 1

    def port(self, name, layer, x1, y1, x2, y2, index):
        self.box(x1, y1, x2, y2)
        self.emit(f"label {name} c {layer}")
        self.emit(f"port make {index}")
