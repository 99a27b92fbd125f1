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
# set the pair current. Lengths are those of the gm/ID tables. The servo
# tails carry about a microampere, so they are narrower than a table finger
# and their small current is predicted less closely.

PAIR_LENGTH = 0.15

REFERENCE = {"length": 0.5, "fingers": 1, "ratio": 4, "mirror_length": 1.0,
             "resistor_width": 1.41}
FEED_FINGERS = 8
SERVO = {"input_width": 1.0, "input_length": 1.0, "load_width": 1.0, "load_length": 2.0,
         "tail_width": 0.5, "tail_length": 2.0}
TAIL_BIAS = {"mirror_width": 1.39, "diode_width": 6.0, "length": 2.0}
STARTUP = {"sense_width": 2.0, "switch_width": 1.0, "length": 1.0}

# Gate bias resistors and the start-up pull-up are long 0.35 um strips, and
# the mid-supply divider is two shorter ones
GATE_RESISTOR = {"width": 0.35, "length": 300.0}
DIVIDER = {"width": 0.35, "length": 200.0}

# Square MiM sides in um: coupling to each gate, the replica servo's
# compensation and the mid-supply bypass
COUPLING_SIDE = 35.0
COMPENSATION_SIDE = 30.0
BYPASS_SIDE = 20.0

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
    return [
        _fet(f"M{prefix}_inp", "nfet", mirror, plus, tail, "vss",
             SERVO["input_width"], SERVO["input_length"]),
        _fet(f"M{prefix}_inm", "nfet", output, minus, tail, "vss",
             SERVO["input_width"], SERVO["input_length"]),
        _fet(f"M{prefix}_lda", "pfet", mirror, mirror, "vdd", "vdd",
             SERVO["load_width"], SERVO["load_length"]),
        _fet(f"M{prefix}_ldb", "pfet", output, mirror, "vdd", "vdd",
             SERVO["load_width"], SERVO["load_length"]),
        _fet(f"M{prefix}_tail", "nfet", tail, "vtail", "vss", "vss",
             SERVO["tail_width"], SERVO["tail_length"]),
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
    items = [
        # constant-gm reference, the wide pfet in a well tied to its source
        _fingered("Mref1", "pfet", "pg", "pg", "vdd", "vdd", reference["fingers"], length),
        _fingered("Mref2", "pfet", "nd", "pg", "ps", "ps",
                  reference["fingers"] * reference["ratio"], length),
        _resistor("Rs", "vdd", "ps", reference["resistor_width"], bias["resistor_length"]),
        _fingered("Mref3", "nfet", "nd", "nd", "vss", "vss", 1, mirror),
        _fingered("Mref4", "nfet", "pg", "nd", "vss", "vss", 1, mirror),

        # start-up pulls pg low while the reference carries no current
        _resistor("Rst", "vdd", "st", GATE_RESISTOR["width"], GATE_RESISTOR["length"]),
        _fet("Mst1", "nfet", "st", "nd", "vss", "vss", STARTUP["sense_width"], STARTUP["length"]),
        _fet("Mst2", "nfet", "pg", "st", "vss", "vss", STARTUP["switch_width"], STARTUP["length"]),

        # replica nfet gate from a diode fed by the reference
        _fingered("Mfeed", "pfet", "vbn", "pg", "vdd", "vdd", FEED_FINGERS, length),
        _fingered("Mdiode", "nfet", "vbn", "vbn", "vss", "vss", 1, pair),

        # tail bias of the error amplifiers
        _fet("Mtfeed", "pfet", "vtail", "pg", "vdd", "vdd", TAIL_BIAS["mirror_width"], length),
        _fet("Mtdiode", "nfet", "vtail", "vtail", "vss", "vss", TAIL_BIAS["diode_width"],
             TAIL_BIAS["length"]),

        # replica pair held at mid-supply by its servo through the pfet gate
        _fingered("Mpr", "pfet", "r", "vbp", "vdd", "vdd", bias["replica_pfet_fingers"], pair),
        _fingered("Mnr", "nfet", "r", "vbn", "vss", "vss", 1, pair),
        _capacitor("Cb", "vbp", "vdd", sizing["compensation_side"]),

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
