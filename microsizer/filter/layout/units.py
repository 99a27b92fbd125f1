# -----------------------------------------------------------------------------
# units.py  Unit resistors and unit MiM capacitors with their taps
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Routing widths
# -----------------------------------------------------------------------------

TRACK_WIDTH = 0.30          # metal1 and metal2 tracks
RISER_WIDTH = 0.34          # metal3, wide enough to enclose via2
SHIELD_WIDTH = 0.30         # metal3 shields without vias
PAD_SHIELD = 0.20           # metal1 between the pads of two columns
STUB_OVERHANG = 0.20        # metal2 beyond a via, for the directional enclosure


# -----------------------------------------------------------------------------
# Unit resistor
# -----------------------------------------------------------------------------

class Resistor:
    """Geometry of one res_high_po_1p41 unit, relative to its column."""

    pitch = 1.89            # the generator's own pitch for nx > 1
    inset = 0.24            # body edge in its column
    centre = 0.945
    head = 2.16             # poly contact head at each end
    pad_centre = 1.08       # via1 on the metal1 pad, from either end
    pad_half_width = 0.655
    lane = 0.32             # risers sit this far left or right of the centre

    def __init__(self, unit):
        self.model = unit["model"]
        self.w = unit["w"]
        self.l = unit["l"]
        if abs(self.w - 1.41) > 1e-6:
            raise ValueError(f"unit width {self.w} um: the layout draws 1.41 um units only")
        # The generator draws 0.16 um less body than l and adds the two heads.
        self.height = self.l - 0.16 + 2 * self.head

    def pad(self, side):
        return self.height - self.pad_centre if side == "top" else self.pad_centre

    def place(self, script, name, x, y, role):
        script.device(self.model, name, x + self.inset, y, role,
                      w=self.w, l=self.l, guard=0)

    def strap(self, script, x_left, x_right, y, side):
        """Join the pads on one side of two neighbouring columns."""
        pad = y + self.pad(side)
        script.paint("metal1", x_left + self.centre, pad - 0.5,
                     x_right + self.centre, pad + 0.5)


def tap(script, x_pad, y_pad, x_lane):
    """Via1 on a pad, a metal2 stub, via2 onto the riser in lane x_lane."""
    script.contact("via1", x_pad, y_pad)
    low, high = sorted((x_pad, x_lane))
    script.hwire("metal2", y_pad, low - STUB_OVERHANG, high + STUB_OVERHANG, TRACK_WIDTH)
    script.contact("via2", x_lane, y_pad)


def riser(script, x, y_top, y_bottom):
    script.vwire("metal3", x, y_bottom, y_top + 0.2, RISER_WIDTH)


# -----------------------------------------------------------------------------
# Unit capacitor
# -----------------------------------------------------------------------------

class Capacitor:
    """Geometry of one cap_mim_m3_1 unit, relative to its metal3 plate corner.

    The generator brings the bottom plate up to a metal4 strip on the right.
    The top plate is reached through a metal3 pad left of the plate, or under
    it in an array, which must stay 1.34 um from every MiM edge (capm.11).
    """

    gap_x = 2.10            # plate to plate, room for the top plate pad
    gap_y = 1.20
    lift = 2.30             # extra gap under the lowest core row of an array
    min_w = 3.00            # the stub under an array column sits 3.00 um in
    min_l = 2.00
    max_side = 30.0         # the kit cell clamps a longer side

    def __init__(self, unit):
        self.model = unit["model"]
        self.w = unit["w"]
        self.l = unit["l"]
        self.width = self.w + 1.86
        self.height = self.l + 0.40
        self.pitch_y = self.height + self.gap_y
        self.pitch_x = self.width + self.gap_x
        middle = self.height / 2
        self.top_stub = -1.38                  # metal2 down from the top plate pad
        self.bottom_stub = self.w + 0.64       # metal2 down from the bottom plate
        self.via2_y = middle - 0.06
        self.via3_y = middle + 0.66
        self.pad = (-1.60, middle - 0.35, -1.16, middle + 1.00)
        self.bridge = (-1.60, middle + 0.36, 0.50, middle + 0.96)
        self.short = (self.w - 0.20, middle - 0.80, self.w + 1.50, middle + 0.80)
        self.strip = (self.w + 1.36, self.w + 1.84)
        self.shield = self.w + 1.60            # vss stub right of the bottom plate stub
        self.drop = 3.00                       # top plate stub under an array column
        self.wall = self.width + 0.69          # vss wall right of the plate

    def place(self, script, name, x, y, role):
        script.device(self.model, name, x, y, role, w=self.w, l=self.l)

    def top_contact(self, script, x, y):
        """Top plate to the metal2 stub through the metal3 pad."""
        x1, y1, x2, y2 = self.pad
        script.paint("metal3", x + x1, y + y1, x + x2, y + y2)
        x1, y1, x2, y2 = self.bridge
        script.paint("metal4", x + x1, y + y1, x + x2, y + y2)
        script.contact("via3", x + self.top_stub, y + self.via3_y)
        script.contact("via2", x + self.top_stub, y + self.via2_y)

    def top_contact_below(self, script, x, y):
        """Top plate to a metal3 pad under the unit, in the lifted row gap."""
        top = y - 1.16
        bottom = top - 1.12
        centre = x + self.drop
        script.paint("metal3", centre - 0.30, bottom, centre + 0.30, top)
        script.paint("metal4", centre - 0.30, top - 0.60, centre + 0.30, y + 1.00)
        script.contact("via3", centre, top - 0.26)
        script.contact("via2", centre, bottom + 0.24)
        return bottom + 0.24

    def walls(self, script, x, y_bottom, y_top):
        """Vss walls on metal3 and metal4 in the gap right of the unit at x."""
        centre = x + self.wall
        for layer in ("metal3", "metal4"):
            script.vwire(layer, centre, y_bottom, y_top, 0.50)
        y = y_bottom + self.height / 2
        while y < y_top - 0.5:
            script.contact("via3", centre, y)
            y += self.pitch_y

    def bottom_contact(self, script, x, y):
        script.contact("via2", x + self.bottom_stub, y + self.via2_y)

    def strap(self, script, x, y, plates=("top", "strip")):
        """Join the unit at (x, y) to the one above it on metal4."""
        above = y + self.pitch_y
        spans = {"top": (1.0, self.w - 0.6), "strip": self.strip}
        for plate in plates:
            x1, x2 = spans[plate]
            script.paint("metal4", x + x1, y + self.height - 0.6, x + x2, above + 1.0)

    def shorted(self, script, x, y):
        """Dummy: top plate joined to the bottom plate strip."""
        x1, y1, x2, y2 = self.short
        script.paint("metal4", x + x1, y + y1, x + x2, y + y2)


# -----------------------------------------------------------------------------
# Footprints and drawn wiring, for the sizing
# -----------------------------------------------------------------------------
# A unit's footprint holds its spacing to the next unit of the same array.
# The wiring law is the extracted capacitance across the plates per unit,
# fitted by 'microsizer wiring specs/ppf8.toml --sides 6.0 7.2 5.6 9.0 10.0
# --fit 6.0 7.2' and within 0.05 fF at the other three sides. Its area term
# is mostly metal4 over the metal3 plate, which the extraction adds to the
# kit's MiM model (5.1 fF on a lone 7.2 um kit cell).

WIRING_FIXED   = 7.848e-16   # F across the plates of one MiM unit
WIRING_PER_UM2 = 9.390e-17   # F per um2 of unit area


def resistor_footprint(width, length):
    return (width + Resistor.pitch - 1.41) * (length - 0.16 + 2 * Resistor.head)


def capacitor_footprint(side):
    unit = Capacitor({"model": "", "w": side, "l": side})
    return unit.pitch_x * unit.pitch_y


def mim_wiring(side):
    """Drawn wiring capacitance across the plates of one square MiM unit."""
    return WIRING_FIXED + WIRING_PER_UM2 * side * side

