# -----------------------------------------------------------------------------
# arrays.py  Capacitor column arrays and resistor rows
# -----------------------------------------------------------------------------

import math

from .units import PAD_SHIELD, Resistor, SHIELD_WIDTH, TRACK_WIDTH, tap


# -----------------------------------------------------------------------------
# Series strings
# -----------------------------------------------------------------------------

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
# Capacitor array, one column group per arm
# -----------------------------------------------------------------------------

MAX_ROWS = 6


class ColumnArray:
    """Capacitor cores of one or more stages in a ring of dummy units.

    Every column holds the units of one arm, strapped on metal4, between vss
    walls, so no node runs under a plate of another node or beside one.  Only
    the lowest unit of a column is contacted, through metal2 stubs under the
    bottom dummy row.  A stage with fewer rows than the array fills its
    columns with dummies.
    """

    def __init__(self, unit, name, stages):
        self.unit = unit
        self.name = name
        self.columns = []
        shapes = [self.shape(units) for _, groups in stages for *_, units in groups[:1]]
        self.rows = max(rows for rows, _ in shapes)
        for (stage, groups), (_, counts) in zip(stages, shapes):
            for index, count in enumerate(counts):
                order = range(len(groups)) if index % 2 == 0 else reversed(range(len(groups)))
                self.columns += [(stage, groups[arm], count) for arm in order]
        self.cols = len(self.columns)
        self.width = (self.cols + 2) * unit.pitch_x - unit.gap_x
        self.height = (self.rows + 2) * unit.pitch_y - unit.gap_y + unit.lift

    @staticmethod
    def shape(units):
        """Rows and the unit count of each column of one arm."""
        split = math.ceil(units / MAX_ROWS)
        counts = [units // split + (1 if index < units % split else 0)
                  for index in range(split)]
        return counts[0], counts

    def column_x(self, x0, index):
        return x0 + (index + 1) * self.unit.pitch_x

    def row_y(self, y0, row):
        return y0 + row * self.unit.pitch_y + (self.unit.lift if row else 0.0)

    def shield_x(self, x0):
        return [self.column_x(x0, index) + self.unit.shield
                for index in range(-1, self.cols)]

    def draw(self, script, x0, y0, landing):
        unit = self.unit
        counters = {}
        last = self.rows + 1
        for row in (0, last):
            for col in range(self.cols + 2):
                self.dummy(script, x0 + col * unit.pitch_x, self.row_y(y0, row), row, col)
        for row in range(1, last):
            for col in (0, self.cols + 1):
                self.dummy(script, x0 + col * unit.pitch_x, self.row_y(y0, row), row, col)

        for index, (stage, (label, _, _, _), count) in enumerate(self.columns):
            x = self.column_x(x0, index)
            for row in range(1, last):
                y = self.row_y(y0, row)
                if row > count:
                    self.dummy(script, x, y, row, index + 1)
                    unit.strap(script, x, y, plates=("strip",))
                    continue
                number = counters.get((stage, label), 0)
                unit.place(script, f"{stage}_{label}_{number}", x, y, "unit")
                counters[(stage, label)] = number + 1
                if row > 1:
                    unit.strap(script, x, y - unit.pitch_y)

            # lowest unit down to the landing row
            y = self.row_y(y0, 1)
            via = unit.top_contact_below(script, x, y)
            unit.bottom_contact(script, x, y)
            for stub, top in ((unit.drop, via), (unit.bottom_stub, y + unit.via2_y)):
                script.vwire("metal2", x + stub, landing - 0.25, top + 0.25, TRACK_WIDTH)
                script.contact("via2", x + stub, landing)

        # vss stubs between the columns and at both ends, tied to the bottom
        # dummy row, so that every stub sees a shield on either side
        top = self.row_y(y0, 1) + unit.via2_y + 0.25
        for x in self.shield_x(x0):
            script.contact("via2", x, y0 + unit.via2_y)
            script.vwire("metal2", x, landing - 0.25, top, TRACK_WIDTH)
            script.contact("via2", x, landing)

        # vss walls in every gap between columns
        for col in range(self.cols + 1):
            unit.walls(script, x0 + col * unit.pitch_x, y0, self.row_y(y0, last) + unit.height)

        self.ring(script, x0, y0)

    def dummy(self, script, x, y, row, col):
        self.unit.place(script, f"{self.name}_dummy_{row}_{col}", x, y, "dummy")
        self.unit.shorted(script, x, y)

    def ring(self, script, x0, y0):
        unit = self.unit
        pitch_x, pitch_y = unit.pitch_x, unit.pitch_y
        last_col, last_row = self.cols + 1, self.rows + 1
        for row in (0, last_row):
            y = self.row_y(y0, row)
            script.paint("metal4", x0 + unit.short[0], y + unit.short[1],
                         x0 + last_col * pitch_x + unit.short[2], y + unit.short[3])
        for col in (0, last_col):
            x = x0 + col * pitch_x
            script.paint("metal4", x + unit.strip[0], y0 + unit.short[1],
                         x + unit.strip[1], self.row_y(y0, last_row) + unit.short[3])

    def risers(self):
        """(node, x offset) of every riser below the array."""
        found = []
        for index, (_, (_, top, bottom, _), _) in enumerate(self.columns):
            x = self.column_x(0, index)
            found += [(top, x + self.unit.drop), (bottom, x + self.unit.bottom_stub)]
        return found + [("vss", x) for x in self.shield_x(0)]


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

    def draw(self, script, x0, y0, floor):
        """Place the row and return the risers as (node, x, top of riser).

        floor is the top of the tap strip below, which holds the metal1
        shields between the strings.
        """
        unit = self.unit
        risers = []

        def column_x(index):
            return x0 + index * unit.pitch

        for end in (0, self.columns - 1):
            x = column_x(end)
            unit.place(script, f"{self.name}_dummy_{end}", x, y0, "dummy")
            for side, lane in (("bottom", -unit.lane), ("top", unit.lane)):
                tap(script, x + unit.centre, y0 + unit.pad(side), x + unit.centre + lane)
                risers.append(("vss", x + unit.centre + lane, y0 + unit.height))

        # vss shields on every column edge, joined above the row
        top = y0 + unit.height + 0.20
        for edge in range(1, self.columns):
            script.vwire("metal3", column_x(edge), 0.0, top + 0.20, SHIELD_WIDTH)
        script.hwire("metal3", top, column_x(0) + unit.centre - unit.lane - 0.17,
                     column_x(self.columns - 1) + unit.centre + unit.lane + 0.17, 0.40)

        column = 1
        edges = [column]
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
            edges.append(column)

        # metal1 shields between the pads of neighbouring strings
        for edge in edges:
            script.vwire("metal1", column_x(edge), floor, y0 + unit.height, PAD_SHIELD)
        return risers
