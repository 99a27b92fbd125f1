# -----------------------------------------------------------------------------
# cell.py  Floorplan and routing of the polyphase filter
# -----------------------------------------------------------------------------

import math

from .. import netlist
from .arrays import ResistorRow, ColumnArray, serpentine
from microsizer.tcl import Script
from .units import Capacitor, PAD_SHIELD, Resistor, TRACK_WIDTH, tap, riser


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Floorplan constants (um)
# -----------------------------------------------------------------------------

MARGIN       = 1.00         # band ends and outer dummies to the cell edge
BUS_WIDTH    = 0.28         # band tracks, the width of a via2
BUS_PITCH    = 0.42
BUS_GUARD    = 0.80         # extra vss metal2 beyond the edge tracks of the band
BUS_GAP      = 1.00         # between the section A and section B parts of a slot
BLOCK_GAP    = 3.00         # between the blocks of section A
ROW_GAP      = 3.00         # between resistor rows of section B, holds a tap strip
TAP_ABOVE    = 3.30         # band top to the first resistor row
LANDING      = 1.60         # capacitor array edge to its via2 landing row
PIN_LENGTH   = 0.60
LANE_PITCH   = 0.64         # metal3 risers, 0.34 wide and 0.30 apart
LANE_STEP    = 0.05


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def sections(sizing):
    """Split the stages into the four-phase and the eight-phase section."""
    first, second = [], []
    for stage in sizing["stages"]:
        (first if len(stage["outputs"]) == 4 else second).append(stage)
    kinds = [stage["kind"] for stage in second]
    if any(stage["kind"] != "rc" for stage in first) or kinds != ["interpolating", "rc"]:
        raise LayoutError("expected four-phase RC stages, then an interpolating "
                          "and an RC eight-phase stage")
    for stage in second:
        for key in ("resistor", "neighbour"):
            if key in stage and stage[key]["parallel"] != 1:
                raise LayoutError(f"stage {stage['name']}: parallel strings are only "
                                  "drawn in the four-phase section")
    return first, second


def band_nodes(first, second):
    """Node of every band slot, in section A and in section B, from the bottom.

    The outputs of section A pass to section B on full-length tracks.  The
    other slots carry a node of section A on the left and of section B on the
    right, and a vss shield runs beside every slot.
    """
    shared = list(dict.fromkeys(second[0]["inputs"]))
    left = [node for node in dict.fromkeys(
        first[0]["inputs"] + [n for stage in first for n in stage["outputs"]])
        if node not in shared]
    right = list(second[0]["outputs"])
    size = max(len(left), len(right))
    left += ["vss"] * (size - len(left))
    right += ["vss"] * (size - len(right))
    tracks = [("vss", "vss")]
    for pair in list(zip(shared, shared)) + list(zip(left, right)):
        tracks += [pair, ("vss", "vss")]
    return tracks


# -----------------------------------------------------------------------------
# Bus band
# -----------------------------------------------------------------------------

class Band:
    """Metal2 tracks in slots, each between two vss tracks.

    A slot holds one node over the whole length, or one node of section A
    left of the split and one of section B right of it.  Every riser crosses
    the whole band, so each node meets every node of its section in the same
    crossings, and the shields leave no neighbour coupling.
    """

    def __init__(self, slots, split):
        self.slots = slots
        self.split = split
        self.top = BUS_PITCH * len(slots) + 2 * BUS_GUARD

    def track_y(self, index):
        return BUS_GUARD + BUS_PITCH * (index + 0.5)

    def node(self, index, x):
        return self.slots[index][0 if x < self.split else 1]

    def draw(self, script, width):
        for index, (left, right) in enumerate(self.slots):
            y = self.track_y(index)
            if left == right:
                script.hwire("metal2", y, 0.0, width, BUS_WIDTH)
                continue
            script.hwire("metal2", y, 0.0, self.split - BUS_GAP / 2, BUS_WIDTH)
            script.hwire("metal2", y, self.split + BUS_GAP / 2, width, BUS_WIDTH)

        # wide edge tracks keep the tap strip off the outer nodes
        last = self.track_y(len(self.slots) - 1)
        script.paint("metal2", 0.0, 0.0, width, self.track_y(0))
        script.paint("metal2", 0.0, last, width, self.top)

    def drop(self, script, node, x, y_top):
        """Riser from y_top across the whole band, via2 on the node's tracks."""
        riser(script, x, y_top, 0.0)
        hits = [i for i in range(len(self.slots)) if self.node(i, x) == node]
        if not hits:
            raise LayoutError(f"node {node} has no track in the band at x = {x:.2f}")
        for index in hits:
            script.contact("via2", x, self.track_y(index))


def tap_strip(script, x1, x2, y):
    """P+ tap row with licon, li, mcon and metal1, bottom edge at y."""
    script.paint("psd", x1, y, x2, y + 0.60)
    script.paint("psc", x1 + 0.20, y + 0.20, x2 - 0.20, y + 0.40)
    script.paint("li", x1 + 0.10, y + 0.10, x2 - 0.10, y + 1.20)
    script.paint("mcon", x1 + 0.30, y + 0.90, x2 - 0.30, y + 1.07)
    script.paint("metal1", x1 + 0.20, y + 0.80, x2 - 0.20, y + 1.20)


def tie_down(script, band, x, y_strip):
    """Metal1 from a tap strip onto the upper vss track."""
    y = band.track_y(len(band.slots) - 1)
    script.paint("metal1", x - 0.20, y - 0.15, x + 0.20, y_strip + 1.20)
    script.contact("via1", x, y)


# -----------------------------------------------------------------------------
# Section B slices
# -----------------------------------------------------------------------------

def free_lane(wanted, low, high, taken):
    """Lane nearest wanted, within low and high, a riser pitch from the taken ones."""
    first = math.ceil(low / LANE_STEP - 1e-6)
    last = math.floor(high / LANE_STEP + 1e-6)
    lanes = sorted((index * LANE_STEP for index in range(first, last + 1)),
                   key=lambda lane: (abs(lane - wanted), lane))
    for lane in lanes:
        if all(abs(lane - other) >= LANE_PITCH - 1e-6 for other in taken):
            return lane
    return None


class Slices:
    """Eight identical slices, each with the side, main and output strings.

    Rows from the bottom: the string from input j-1, the output string and the
    main string, the string from input j+1.  Every riser of a slice crosses the
    whole band, so nodes of one class differ only in where their via sits.
    """

    def __init__(self, resistor, capacitor, interpolating, output):
        self.res = resistor
        self.cap = capacitor
        self.b1 = interpolating
        self.b2 = output
        self.phases = len(interpolating["outputs"])
        self.side = interpolating["neighbour"]["series"]
        self.main = interpolating["resistor"]["series"]
        self.tail = output["resistor"]["series"]
        self.units = output["capacitor"]["units"]
        columns = max(self.side, self.main + self.tail)
        pitch = Resistor.pitch
        while columns * pitch < capacitor.pitch_x + 2.0:
            columns += 1
        self.columns = columns
        self.width = columns * pitch

        # fixed lanes, relative to the slice edge
        centre = resistor.centre
        self.lane_low = centre - 0.445                  # string from j-1
        self.lane_high = centre + 0.455                 # string from j+1
        self.lane_out = centre + 1.155
        self.cap_x = self.lane_high - capacitor.top_stub
        self.lane_cap = self.cap_x + capacitor.bottom_stub
        self.shields = (self.lane_cap - 0.90, self.lane_cap + 0.90)

        # node and main lanes, each at the free place nearest its pads
        taken = [self.lane_low, self.lane_high, self.lane_out, self.lane_cap, *self.shields,
                 self.width + self.lane_low]
        last = self.width + self.lane_low - LANE_PITCH
        main_pad = (self.tail + self.main - 1) * pitch + centre
        self.lane_main = free_lane(main_pad + 0.615, main_pad + Resistor.lane, last, taken)

        # An even main string starts on the top side, beside the output tap,
        # so the node stub must end short of its first pad.
        b1_pad = (self.tail - 1) * pitch + centre
        end_pad = (self.side - 1) * pitch + centre
        if self.main % 2 == 0:
            last = min(last, main_pad - 0.55)
        self.lane_node = None
        if self.lane_main is not None:
            self.lane_node = free_lane((b1_pad + end_pad) / 2, b1_pad + Resistor.lane, last,
                                       taken + [self.lane_main])
        if self.lane_node is None:
            raise LayoutError(f"stage {interpolating['name']}: the capacitor risers of "
                              f"{capacitor.w:g} um MiM units leave no free riser lane for the "
                              f"main and node strings of a {self.columns} column slice")

    def edge_ties(self, x0):
        pitch = Resistor.pitch
        return (x0 - pitch - 1.40, x0 + self.phases * self.width + pitch + 1.40)

    def rows(self, y0):
        pitch = self.res.height + ROW_GAP
        return [y0 + k * pitch for k in range(3)]

    def height_resistors(self):
        return 3 * self.res.height + 2 * ROW_GAP

    def draw(self, script, band, x0, y0, y_cap):
        res, cap = self.res, self.cap
        pitch = Resistor.pitch
        rows = self.rows(y0)
        inputs = self.b1["inputs"]
        landing = y_cap - LANDING
        total = self.phases * self.width

        # end dummies of every row, tied on metal1 to the edge ties, so that no
        # vss riser runs beside the outer slices
        for x, edge in zip((x0 - pitch, x0 + total), self.edge_ties(x0)):
            for row, y in enumerate(rows):
                res.place(script, f"b_dummy_{row}_{'l' if x < x0 else 'r'}", x, y, "dummy")
                for side in ("bottom", "top"):
                    script.hwire("metal1", y + res.pad(side), edge, x + res.centre, 0.40)

        for j in range(self.phases):
            self.slice(script, band, j, x0 + j * self.width, rows, landing, inputs)

        self.capacitors(script, band, x0, y_cap, landing)

    def string(self, script, name, x0, y, first, count, step, start):
        res = self.res
        columns, straps, far = serpentine(first, count, step, start)
        for index, col in enumerate(columns):
            res.place(script, f"{name}_{index}", x0 + col * Resistor.pitch, y, "unit")
        for left, right, side in straps:
            res.strap(script, x0 + left * Resistor.pitch, x0 + right * Resistor.pitch, y, side)
        return columns, far

    def slice(self, script, band, j, x0, rows, landing, inputs):
        res = self.res
        pitch = Resistor.pitch
        phases = self.phases
        node = self.b1["outputs"][j]
        out = self.b2["outputs"][j]
        b1, b2 = self.b1["name"], self.b2["name"]

        def pad(col, y, side):
            return x0 + col * pitch + res.centre, y + res.pad(side)

        # string from input j-1, bottom row
        cols, far = self.string(script, f"{b1}_{j}m_0", x0, rows[0], 0, self.side, 1, "bottom")
        x, y = pad(cols[0], rows[0], "bottom")
        tap(script, x, y, x0 + self.lane_low)
        band.drop(script, inputs[(j - 1) % phases], x0 + self.lane_low, y)
        x, y = pad(cols[-1], rows[0], far)
        tap(script, x, y, x0 + self.lane_node)

        # output string (towards column 0) and main string, middle row
        start = "top"
        cols, far = self.string(script, f"{b2}_{j}_0", x0, rows[1],
                                self.tail - 1, self.tail, -1, start)
        x, y = pad(cols[0], rows[1], start)
        tap(script, x, y, x0 + self.lane_node)
        x, y = pad(cols[-1], rows[1], far)
        tap(script, x, y, x0 + self.lane_out)
        out_tap = y

        main_cols = list(range(self.tail + self.main - 1, self.tail - 1, -1))
        cols, far = self.string(script, f"{b1}_{j}_0", x0, rows[1],
                                main_cols[0], self.main, -1, "bottom"
                                if self.main % 2 else "top")
        x, y = pad(cols[0], rows[1], "bottom" if self.main % 2 else "top")
        tap(script, x, y, x0 + self.lane_main)
        band.drop(script, inputs[j], x0 + self.lane_main, y)
        x, y = pad(cols[-1], rows[1], far)
        res.strap(script, x0 + (self.tail - 1) * pitch, x0 + self.tail * pitch, rows[1], far)

        # string from input j+1, top row
        cols, far = self.string(script, f"{b1}_{j}p_0", x0, rows[2], 0, self.side, 1, "bottom")
        x, y = pad(cols[0], rows[2], "bottom")
        tap(script, x, y, x0 + self.lane_high)
        band.drop(script, inputs[(j + 1) % phases], x0 + self.lane_high, y)
        x, y = pad(cols[-1], rows[2], far)
        tap(script, x, y, x0 + self.lane_node)
        band.drop(script, node, x0 + self.lane_node, y)

        # output riser up to the capacitor row, over to the top plate stub
        riser(script, x0 + self.lane_out, landing, out_tap - 0.2)
        script.contact("via2", x0 + self.lane_out, landing)
        script.hwire("metal2", landing, x0 + self.cap_x + self.cap.top_stub - 0.15,
                     x0 + self.lane_out + 0.25, TRACK_WIDTH)

        # the bottom plate riser runs between two vss risers
        for shield in self.shields:
            band.drop(script, "vss", x0 + shield, landing)

        # riser from the capacitor bottom plate
        band.drop(script, self.b2["inputs"][(j + self.b2["capacitor"]["shift"]) % phases],
                  x0 + self.lane_cap, landing)
        script.contact("via2", x0 + self.lane_cap, landing)

    def capacitors(self, script, band, x0, y_cap, landing):
        cap = self.cap
        rows = self.units + 2
        top = y_cap + (rows - 1) * cap.pitch_y + cap.height
        b2 = self.b2["name"]
        for j in range(-1, self.phases + 1):
            x = x0 + j * self.width + self.cap_x
            for row in range(rows):
                y = y_cap + row * cap.pitch_y
                if 0 <= j < self.phases and 0 < row <= self.units:
                    cap.place(script, f"{b2}_{j}_{row - 1}", x, y, "unit")
                    if row > 1:
                        cap.strap(script, x, y - cap.pitch_y)
                    continue
                cap.place(script, f"{b2}_dummy_{row}_{j + 1}", x, y, "dummy")
                cap.shorted(script, x, y)
            if not 0 <= j < self.phases:
                continue

            # connections of the lowest unit of the slice
            y = y_cap + cap.pitch_y
            cap.top_contact(script, x, y)
            cap.bottom_contact(script, x, y)
            script.vwire("metal2", x + cap.top_stub, landing - 0.25, top + PIN_LENGTH,
                         TRACK_WIDTH)
            script.vwire("metal2", x + cap.bottom_stub, landing - 0.25,
                         y + cap.via2_y + 0.25, TRACK_WIDTH)

        # vss walls between the columns
        for j in range(-1, self.phases + 1):
            cap.walls(script, x0 + j * self.width + self.cap_x, y_cap,
                      y_cap + (rows - 1) * cap.pitch_y + cap.height)

        # dummy ring, tied to vss at the right end
        first = x0 - self.width + self.cap_x
        last = x0 + self.phases * self.width + self.cap_x
        for row in (0, rows - 1):
            y = y_cap + row * cap.pitch_y
            script.paint("metal4", first + cap.short[0], y + cap.short[1],
                         last + cap.short[2], y + cap.short[3])
        for x in (first, last):
            script.paint("metal4", x + cap.strip[0], y_cap + cap.short[1],
                         x + cap.strip[1], y_cap + (rows - 1) * cap.pitch_y + cap.short[3])
        x = last + cap.bottom_stub
        script.contact("via2", x, y_cap + cap.via2_y)
        script.vwire("metal2", x, landing - 0.25, y_cap + cap.via2_y + 0.25, TRACK_WIDTH)
        script.contact("via2", x, landing)
        band.drop(script, "vss", x, landing)
        return top

    def pins(self, x0, y_cap):
        cap = self.cap
        top = y_cap + (self.units + 1) * cap.pitch_y + cap.height + PIN_LENGTH
        return [(out, x0 + j * self.width + self.cap_x + cap.top_stub, top)
                for j, out in enumerate(self.b2["outputs"])]


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

def unit_limits(capacitor):
    for name, value, low in (("w", capacitor.w, capacitor.min_w),
                             ("l", capacitor.l, capacitor.min_l)):
        if not low <= value <= capacitor.max_side:
            raise LayoutError(f"capacitor_unit.{name} = {value:g} um: MiM units are drawn "
                              f"from {low:g} to {capacitor.max_side:g} um only")


def generate(sizing):
    """Return the Magic script and a summary of the floorplan."""
    cell = sizing["cell"]
    resistor = Resistor(sizing["resistor_unit"])
    capacitor = Capacitor(sizing["capacitor_unit"])
    unit_limits(capacitor)
    first, second = sections(sizing)
    rows = [ResistorRow(resistor, stage["name"], netlist.strings(stage)) for stage in first]
    array = ColumnArray(capacitor, "a", [(stage["name"], netlist.capacitors(stage))
                                         for stage in first])
    x_array = MARGIN + BLOCK_GAP + sum(row.width + BLOCK_GAP for row in rows)
    x = x_array + array.width + BLOCK_GAP
    band = Band(band_nodes(first, second), x - BLOCK_GAP / 2)
    script = Script(cell)
    y_res = band.top + TAP_ABOVE
    y_strip = band.top + 0.45

    # section A, one resistor row per stage and one capacitor array
    x_row = MARGIN + BLOCK_GAP
    ties = [MARGIN + 1.0]
    for row in rows:
        for node, lane, y_top in row.draw(script, x_row, y_res, y_strip + 1.0):
            band.drop(script, node, lane, y_top)
        x_row += row.width + BLOCK_GAP
        ties.append(x_row - BLOCK_GAP / 2)
    array.draw(script, x_array, y_res, y_res - LANDING)
    for node, offset in array.risers():
        band.drop(script, node, x_array + offset, y_res - LANDING)
    tops = [(x_array + array.width, y_res + array.height)]
    ties.append(band.split)

    # section B
    slices = Slices(resistor, capacitor, *second)
    rows_top = y_res + slices.height_resistors()
    y_cap = rows_top + 4.2
    x_b = x + Resistor.pitch + BLOCK_GAP
    for right, top in tops:
        if top + 3.0 > y_cap:
            x_b = max(x_b, right + BLOCK_GAP + slices.width - slices.cap_x + 2.0)
    slices.draw(script, band, x_b, y_res, y_cap)
    b_right = x_b + slices.phases * slices.width + Resistor.pitch
    right = max(b_right + BLOCK_GAP, x_b + (slices.phases + 1) * slices.width
                + slices.cap_x + capacitor.width) + MARGIN

    # tap strips: above the band over the full width, and between the rows of B
    tap_strip(script, MARGIN, right - MARGIN, y_strip)
    rows = slices.rows(y_res)
    left_b, right_b = x_b - Resistor.pitch - 2.0, b_right + 2.0
    strips = [y + resistor.height + 0.9 for y in rows]
    for y in strips:
        tap_strip(script, left_b, right_b, y)
    for j in range(slices.phases + 1):
        x_edge = x_b + j * slices.width
        script.vwire("metal1", x_edge, y_strip + 0.8, strips[-1] + 1.2, PAD_SHIELD)
    for x_edge in slices.edge_ties(x_b):
        script.paint("metal1", x_edge - 0.2, y_strip + 0.8, x_edge + 0.2, strips[-1] + 1.2)
    for x_tie in ties + [right - MARGIN - 1.0]:
        tie_down(script, band, x_tie, y_strip)

    band.draw(script, right)

    # ports
    for index, node in enumerate(sizing["ports"], 1):
        slots = [i for i in range(len(band.slots)) if band.node(i, 0.0) == node]
        if slots:
            y = band.track_y(slots[0])
            script.port(node, "metal2", 0.0, y - BUS_WIDTH / 2, 1.0, y + BUS_WIDTH / 2, index)
    for node, x_pin, y_pin in slices.pins(x_b, y_cap):
        script.port(node, "metal2", x_pin - 0.15, y_pin - PIN_LENGTH, x_pin + 0.15, y_pin,
                    sizing["ports"].index(node) + 1)

    top = slices.pins(x_b, y_cap)[0][2]
    return script, {"width": right, "height": top}
