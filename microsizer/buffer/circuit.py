# -----------------------------------------------------------------------------
# circuit.py  Device lists of the buffer, bias and buffer pair
# -----------------------------------------------------------------------------

from microsizer.xschem import Cell, Instance

BUFFER = "ppf8_buffer"
BIAS = "ppf8_bias"
PAIR = "ppf8_buffers"

BUFFER_PORTS = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out"),
                ("vbp", "in"), ("vbn", "in"), ("vtail", "in"), ("vmid", "in")]
BIAS_PORTS = [("vdd", "inout"), ("vss", "inout"), ("vbp", "out"), ("vbn", "out"),
              ("vtail", "out"), ("vmid", "out")]
PAIR_PORTS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
              ("bufp", "out"), ("bufn", "out")]

# The kit's models are binned by finger width, and the gm/ID tables hold
# 5 um devices, so every device whose current is predicted is drawn in
# fingers of exactly that width
FINGER_UM = 5.0


# -----------------------------------------------------------------------------
# Fixed choices
# -----------------------------------------------------------------------------
# The bias devices are fixed, and the reference resistor alone is sized to
# set the pair current. Lengths are those of the gm/ID tables.
#
# The reference is a constant-gm loop of nfets at L 2 um, because the pfet's
# threshold at ss and -40 C (1.15 V at L 2 um against 0.64 V for the nfet)
# leaves too little of 1.62 V for a pfet loop and its mirror. The pfet mirror
# on top and the replica's current sink, which mirrors the reference diode,
# are long and wide for matching, since they set the block current.

PAIR_LENGTH = 0.15

REFERENCE = {"length": 1.0, "fingers": 4, "ratio": 8, "mirror_length": 2.0,
             "mirror_fingers": 8, "sink_fingers": 32, "resistor_width": 1.41}

# The servo tails sit in weak inversion under a wide diode, so that they keep
# their saturation margin below nfet inputs that sense at 0.81 V
TAIL_BIAS = {"feed_fingers": 1, "diode_width": 20.0, "diode_fingers": 4, "length": 1.0}
SERVO = {"input_width": 10.0, "input_length": 0.5, "load_width": 1.0, "load_length": 2.0,
         "tail_width": 5.0, "tail_length": 1.0}

# The start-up sense device must sink the pull-up current with its gate at the
# reference diode's voltage, or the switch leaks into the loop
STARTUP = {"sense_fingers": 2, "sense_length": 0.5, "switch_width": 1.0, "switch_length": 1.0,
           "resistor_width": 0.35, "resistor_length": 150.0}

# Gate bias resistors are long 0.35 um strips, and the start-up pull-up and
# the mid-supply divider are shorter ones
GATE_RESISTOR = {"width": 0.35, "length": 300.0}
DIVIDER = {"width": 0.35, "length": 120.0}

# Square MiM sides in um: coupling to each gate, the replica servo's
# compensation and the mid-supply bypass
COUPLING_SIDE = 35.0
COMPENSATION_SIDE = 25.0
BYPASS_SIDE = 15.0

# Rf and Rin are the filter's resistor unit, two in series by four in parallel
FEEDBACK_SERIES = 2
FEEDBACK_PARALLEL = 4


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def width(fingers):
    return fingers * FINGER_UM


def _fet(name, kind, drain, gate, source, body, width, length, count=1):
    return Instance(name, f"{kind}_01v8", {"D": drain, "G": gate, "S": source, "B": body},
                    {"W": width, "L": length, "nf": count, "mult": 1})


def _fingered(name, kind, drain, gate, source, body, count, length):
    return _fet(name, kind, drain, gate, source, body, width(count), length, count)


def _resistor(name, plus, minus, width, length):
    return Instance(name, "res_high_po", {"P": plus, "M": minus, "B": "vss"},
                    {"W": width, "L": length, "mult": 1})


def _capacitor(name, top, bottom, side):
    return Instance(name, "cap_mim_m3_1", {"c0": top, "c1": bottom},
                    {"W": side, "L": side, "MF": 1})


def _servo(prefix, plus, minus, output):
    """nfet-input error amplifier with a pfet mirror load and a low-voltage tail."""
    tail = f"{prefix}_tail"
    mirror = f"{prefix}_mirror"
    spec = SERVO

    def fet(name, kind, drain, gate, source, body, part):
        width, length = spec[f"{part}_width"], spec[f"{part}_length"]
        return _fet(f"M{prefix}_{name}", kind, drain, gate, source, body, width, length,
                    max(1, round(width / FINGER_UM)))

    return [
        fet("inp", "nfet", mirror, plus, tail, "vss", "input"),
        fet("inm", "nfet", output, minus, tail, "vss", "input"),
        fet("lda", "pfet", mirror, mirror, "vdd", "vdd", "load"),
        fet("ldb", "pfet", output, mirror, "vdd", "vdd", "load"),
        fet("tail", "nfet", tail, "vtail", "vss", "vss", "tail"),
    ]


def _string(prefix, start, end, unit, series, parallel):
    items = []
    for branch in range(parallel):
        nodes = [start] + [f"{prefix}_{branch}_{k}" for k in range(1, series)] + [end]
        for index in range(series):
            items.append(_resistor(f"R{prefix}_{branch}_{index}", nodes[index], nodes[index + 1],
                                   unit["w"], unit["l"]))
    return items


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def buffer_cell(sizing):
    pair = sizing["pair"]
    unit = sizing["feedback_unit"]
    items = [
        _fingered("Mp", "pfet", "out", "gp", "vdd", "vdd", pair["pfet_fingers"], pair["length"]),
        _fingered("Mn", "nfet", "out", "gn", "vss", "vss", pair["nfet_fingers"], pair["length"]),
    ]
    items += _string("in", "in", "sum", unit, sizing["feedback_series"],
                     sizing["feedback_parallel"])
    items += _string("fb", "sum", "out", unit, sizing["feedback_series"],
                     sizing["feedback_parallel"])

    # Bottom plates face the gates, to keep their parasitic off the summing node
    items += [
        _capacitor("Ccp", "sum", "gp", sizing["coupling_side"]),
        _capacitor("Ccn", "sum", "gn", sizing["coupling_side"]),
        _resistor("Rbp", "vbp", "gp", GATE_RESISTOR["width"], GATE_RESISTOR["length"]),
        _resistor("Rbn", "vbn", "gn", GATE_RESISTOR["width"], GATE_RESISTOR["length"]),
    ]
    items += _servo("servo", "out", "vmid", "gn")
    return Cell(BUFFER, BUFFER_PORTS, items)


def bias_cell(sizing):
    bias = sizing["bias"]
    reference = REFERENCE
    length = reference["length"]
    mirror = reference["mirror_length"]
    pair = sizing["pair"]["length"]
    replica = bias["replica_pfet_fingers"]
    tails = TAIL_BIAS
    items = [
        # constant-gm reference, nfet pair with the resistor under the wide one
        _fingered("Mref1", "nfet", "ng", "ng", "vss", "vss", reference["fingers"], length),
        _fingered("Mref2", "nfet", "pg", "ng", "ns", "vss",
                  reference["fingers"] * reference["ratio"], length),
        _resistor("Rs", "ns", "vss", reference["resistor_width"], bias["resistor_length"]),
        _fingered("Mref3", "pfet", "pg", "pg", "vdd", "vdd", reference["mirror_fingers"], mirror),
        _fingered("Mref4", "pfet", "ng", "pg", "vdd", "vdd", reference["mirror_fingers"], mirror),

        # start-up pulls pg low while the reference carries no current
        _resistor("Rst", "vdd", "st", STARTUP["resistor_width"], STARTUP["resistor_length"]),
        _fingered("Mst1", "nfet", "st", "ng", "vss", "vss", STARTUP["sense_fingers"],
                  STARTUP["sense_length"]),
        _fet("Mst2", "nfet", "pg", "st", "vss", "vss", STARTUP["switch_width"],
             STARTUP["switch_length"]),

        # tail bias of the error amplifiers
        _fingered("Mtfeed", "pfet", "vtail", "pg", "vdd", "vdd", tails["feed_fingers"], mirror),
        _fet("Mtdiode", "nfet", "vtail", "vtail", "vss", "vss", tails["diode_width"],
             tails["length"], tails["diode_fingers"]),

        # replica pair, its nfet a mirror of the reference diode, held at
        # mid-supply by its servo through the pfet gate
        _fingered("Mpr", "pfet", "r", "vbp", "vdd", "vdd", replica, pair),
        _fingered("Mnr", "nfet", "r", "ng", "vss", "vss", reference["sink_fingers"], length),
        _capacitor("Cb", "vbp", "vdd", sizing["compensation_side"]),

        # nfet gate bias of the pairs, a diode at the pair's current density
        _fingered("Mvb", "pfet", "vbn", "vbp", "vdd", "vdd", replica, pair),
        _fingered("Mdiode", "nfet", "vbn", "vbn", "vss", "vss", 1, pair),

        # mid-supply
        _resistor("Rmu", "vdd", "vmid", DIVIDER["width"], DIVIDER["length"]),
        _resistor("Rml", "vmid", "vss", DIVIDER["width"], DIVIDER["length"]),
        _capacitor("Cm", "vmid", "vss", sizing["bypass_side"]),
    ]
    items += _servo("servo", "r", "vmid", "vbp")
    return Cell(BIAS, BIAS_PORTS, items)


def pair_cell():
    nets = {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "vbn": "vbn", "vtail": "vtail",
            "vmid": "vmid"}
    return Cell(PAIR, PAIR_PORTS, [
        Instance("bias", BIAS, dict(nets), {}),
        Instance("bufp", BUFFER, dict(nets, **{"in": "inp", "out": "bufp"}), {}),
        Instance("bufn", BUFFER, dict(nets, **{"in": "inn", "out": "bufn"}), {}),
    ])


def cells(sizing):
    """Cells in the order they must be written, children first."""
    return [buffer_cell(sizing), bias_cell(sizing), pair_cell()]
