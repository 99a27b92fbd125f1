# -----------------------------------------------------------------------------
# arrays.py  Common-centroid capacitor arrays and resistor rows
# -----------------------------------------------------------------------------

import math

from .units import Resistor, TRACK_WIDTH, RISER_PITCH, tap, riser


# -----------------------------------------------------------------------------
# Common-centroid placement
# -----------------------------------------------------------------------------

def core_shape(cells):
    """Rows and columns of the core, as square as the count allows."""
    rows = max(r for r in range(1, math.isqrt(cells) + 1) if cells % r == 0)
    return rows, cells // rows


def centroid(rows, cols, arms, units):
    """Map core cells to arms so that every arm shares the array centre.

    Cells are taken in point-symmetric pairs, nearest the centre first, and
    dealt to the arms in a back-and-forth order.  An odd unit count leaves one
    single cell per arm, which is taken from the pairs nearest the centre.
    """
    if rows * cols != arms * units:
        raise ValueError(f"{arms} x {units} units do not fill a {rows} x {cols} core")
    centre = ((rows - 1) / 2, (cols - 1) / 2)

    def distance(cell):
        return (cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2

    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda cell: (distance(cell), cell))
    pairs, seen = [], set()
    for cell in cells:
        if cell in seen:
            continue
        twin = (rows - 1 - cell[0], cols - 1 - cell[1])
        seen.update((cell, twin))
        pairs.append((cell, twin) if twin != cell else (cell,))

    owner = {}
    singles = [cell for pair in pairs if len(pair) == 1 for cell in pair]
    doubles = [pair for pair in pairs if len(pair) == 2]
    needed = [units] * arms
    if units % 2:
        split = (arms - len(singles) + 1) // 2
        for pair in doubles[:split]:
            singles.extend(pair)
        doubles = doubles[split:]
        for arm, cell in enumerate(singles[:arms]):
            owner[cell] = arm
            needed[arm] -= 1
    order = list(range(arms)) + list(reversed(range(arms)))
    turn = 0
    for pair in doubles:
        while needed[order[turn % len(order)]] < 2:
            turn += 1
        arm = order[turn % len(order)]
        for cell in pair:
            owner[cell] = arm
        needed[arm] -= 2
        turn += 1
    return owner


def serpentine(first, count, step, start):
    """Columns, straps and far end of a series string laid over columns."""
    other = {"top": "bottom", "bottom": "top"}
    columns = [first + step * k for k in range(count)]
    straps, side = [], start
    for left, right in zip(columns, columns[1:]):
        side = other[side]
        straps.append((min(left, right), max(left, right), side))
    return columns, straps, other[side] if count else start


# -----------------------------------------------------------------------------
# Capacitor array with row tracks
# -----------------------------------------------------------------------------

class TrackArray:
    """Capacitor core with a dummy ring, every node on a metal1 track per row.

    Tracks run the full width and meet metal2 trunks under the left dummy
    column, so each node of the stage sees the same wiring.
    """

    def __init__(self, unit, name, groups):
        self.unit = unit
        self.name = name
        self.groups = groups
        arms, units = len(groups), groups[0][3]
        self.rows, self.cols = core_shape(arms * units)
        self.owner = centroid(self.rows, self.cols, arms, units)
        self.nodes = []
        for _, top, bottom, _ in groups:
            for node in (top, bottom):
                if node not in self.nodes:
                    self.nodes.append(node)
        self.width = (self.cols + 2) * unit.pitch_x - unit.gap_x
        self.height = (self.rows + 2) * unit.pitch_y - unit.gap_y

        self.tracks = self.assign(unit.track_runs())
        self.trunks = ["vss"] + self.nodes + ["vss"]

    def assign(self, runs):
        """Node of every track; vss at the ends of each run and in spare slots."""
        inner = [y for run in runs for y in run[1:-1]]
        if len(inner) < len(self.nodes):
            raise ValueError(f"{len(self.nodes)} nodes do not fit under a capacitor row")
        tracks = [(run[0], "vss") for run in runs] + [(run[-1], "vss") for run in runs]
        names = self.nodes + ["vss"] * (len(inner) - len(self.nodes))
        return sorted(tracks + list(zip(inner, names)))

    def trunk_x(self, x0, index):
        return x0 + 0.60 + RISER_PITCH * index

    def ring_x(self, x0):
        return x0 + self.unit.bottom_stub

    def draw(self, script, x0, y0, landing):
        unit = self.unit
        offset = {node: y for y, node in self.tracks if node != "vss"}
        counters = [0] * len(self.groups)
        right = x0 + self.width
        for row in range(self.rows + 2):
            y = y0 + row * unit.pitch_y
            for col in range(self.cols + 2):
                x = x0 + col * unit.pitch_x
                arm = self.owner.get((row - 1, col - 1))
                # dummies carry the same pad and stubs, so that edge units
                # see the same neighbours as inner ones
                unit.top_contact(script, x, y)
                unit.bottom_contact(script, x, y)
                for stub in (unit.top_stub, unit.bottom_stub):
                    script.vwire("metal2", x + stub, y + unit.stub_span[0],
                                 y + unit.stub_span[1], TRACK_WIDTH)
                if arm is None:
                    unit.place(script, f"{self.name}_dummy_{row}_{col}", x, y, "dummy")
                    unit.shorted(script, x, y)
                    continue
                label, top, bottom, _ = self.groups[arm]
                unit.place(script, f"{self.name}_{label}_{counters[arm]}", x, y, "unit")
                counters[arm] += 1
                for stub, node in ((unit.top_stub, top), (unit.bottom_stub, bottom)):
                    script.contact("via1", x + stub, y + offset[node])

            if 0 < row <= self.rows:
                for track, node in self.tracks:
                    script.hwire("metal1", y + track, x0 + 0.30, right - 0.30, TRACK_WIDTH)
                    for index, name in enumerate(self.trunks):
                        if name == node:
                            script.contact("via1", self.trunk_x(x0, index), y + track)

        # dummy ring on metal4
        self.ring(script, x0, y0)

        # trunks down to the landing row
        top = y0 + self.rows * unit.pitch_y + self.tracks[-1][0] + 0.30
        for index in range(len(self.trunks)):
            x = self.trunk_x(x0, index)
            script.vwire("metal2", x, landing - 0.25, top, TRACK_WIDTH)
            script.contact("via2", x, landing)
        x = self.ring_x(x0)
        script.contact("via2", x, y0 + unit.via2_y)
        script.vwire("metal2", x, landing - 0.25, y0 + unit.via2_y + 0.25, TRACK_WIDTH)
        script.contact("via2", x, landing)

    def ring(self, script, x0, y0):
        unit = self.unit
        pitch_x, pitch_y = unit.pitch_x, unit.pitch_y
        last_col, last_row = self.cols + 1, self.rows + 1
        for row in (0, last_row):
            y = y0 + row * pitch_y
            script.paint("metal4", x0 + unit.short[0], y + unit.short[1],
                         x0 + last_col * pitch_x + unit.short[2], y + unit.short[3])
        for col in (0, last_col):
            x = x0 + col * pitch_x
            script.paint("metal4", x + unit.strip[0], y0 + unit.short[1],
                         x + unit.strip[1], y0 + last_row * pitch_y + unit.short[3])

    def risers(self):
        """(node, x offset) of every riser below the array."""
        found = [(node, self.trunk_x(0, index)) for index, node in enumerate(self.trunks)]
        return found + [("vss", self.ring_x(0))]


# -----------------------------------------------------------------------------
# Resistor row with a dummy at each end
# -----------------------------------------------------------------------------

class ResistorRow:
    """Strings side by side in one row, each end on its own riser."""

    def __init__(self, unit, name, strings):
        self.unit = unit
        self.name = name
        arms = sorted({label.rstrip("mp") for label, *_ in strings}, key=int)
        order = []
        parallel = max(item[4] for item in strings)
        for branch in range(parallel):
            sequence = arms if branch % 2 == 0 else list(reversed(arms))
            for label in sequence:
                order.append((label, branch))
        lookup = {item[0]: item for item in strings}
        self.strings = [(lookup[label], branch) for label, branch in order
                        if branch < lookup[label][4]]
        self.columns = 2 + sum(item[3] for item, _ in self.strings)
        self.width = self.columns * Resistor.pitch

    def draw(self, script, x0, y0):
        """Place the row and return the risers as (node, x, top of riser)."""
        unit = self.unit
        risers = []
        column = 0

        def column_x(index):
            return x0 + index * unit.pitch

        for end in (0, self.columns - 1):
            x = column_x(end)
            unit.place(script, f"{self.name}_dummy_{end}", x, y0, "dummy")
            for side, lane in (("bottom", -unit.lane), ("top", unit.lane)):
                tap(script, x + unit.centre, y0 + unit.pad(side), x + unit.centre + lane)
                risers.append(("vss", x + unit.centre + lane, y0 + unit.pad(side)))

        column = 1
        for (label, start, end, series, _), branch in self.strings:
            columns, straps, far = serpentine(column, series, 1, "bottom")
            for index, col in enumerate(columns):
                unit.place(script, f"{self.name}_{label}_{branch}_{index}",
                           column_x(col), y0, "unit")
            for left, right, side in straps:
                unit.strap(script, column_x(left), column_x(right), y0, side)
            for col, side, node in ((columns[0], "bottom", start), (columns[-1], far, end)):
                x = column_x(col) + unit.centre
                lane = x - unit.lane if side == "bottom" else x + unit.lane
                tap(script, x, y0 + unit.pad(side), lane)
                risers.append((node, lane, y0 + unit.pad(side)))
            column += series
        return risers
