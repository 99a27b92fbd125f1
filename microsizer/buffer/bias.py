# -----------------------------------------------------------------------------
# bias.py  Operating point of the bias and pair from the tables
# -----------------------------------------------------------------------------

import math

from scipy.optimize import brentq

from microsizer.buffer import circuit
from microsizer.buffer.devices import DeviceError, Shifted

# Solver tolerances, far past the table's resolution
VOLTS_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-9
LEAST_VSG = 0.25

BUFFERS = ("bufp", "bufn")
LOADS = ("Mservo_lda", "Mservo_ldb")


class BiasError(Exception):
    pass


class _Devices:
    """Table devices by instance name, each shifted by its threshold offset."""

    def __init__(self, kit, offsets):
        self.kit = kit
        self.offsets = offsets or {}

    def __call__(self, name, kind, length):
        device = self.kit(kind, length)
        offset = self.offsets.get(name, 0.0)
        return Shifted(device, offset) if offset else device


def _root(function, low, high, what):
    """Root of a function that rises from below zero at low to above at high."""
    if not function(low) < 0 < function(high):
        raise DeviceError(f"{what}: no solution between {low:.4g} and {high:.4g} V")
    return brentq(function, low, high, xtol=VOLTS_TOLERANCE)


# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

def _reference(devices, vdd, rs):
    """Constant-gm loop: branch currents and the nfet and pfet gate voltages.

    Mref1 (diode) and Mref2 (ratio times wider, Rs in its source, body on
    vss) share a gate, and the pfet mirror Mref3 (diode) and Mref4 feeds
    Mref1 with Mref2's current. Mref4 sits at Mref1's voltage above vss, so
    the two branch currents differ by the mirror's drain bias.
    """
    spec = circuit.REFERENCE
    length, mirror = spec["length"], spec["mirror_length"]
    narrow = circuit.width(spec["fingers"])
    wide = narrow * spec["ratio"]
    side = circuit.width(spec["mirror_fingers"])
    diode = devices("bias.Mref1", "nfet", length)
    loop = devices("bias.Mref2", "nfet", length)
    top = devices("bias.Mref3", "pfet", mirror)
    feed = devices("bias.Mref4", "pfet", mirror)

    def diode_side(current):
        """Mref3's VSG, then Mref1's VGS and current where Mref4 meets it."""
        vsg = top.diode(current, side)
        low = max(LEAST_VSG, diode.vds[0], vdd - feed.vds[-1])
        high = min(vdd - feed.vds[0], diode.vgs[-1], diode.vds[-1])
        vgs = _root(lambda v: diode.current(v, v, narrow) - feed.current(vsg, vdd - v, side),
                      low, high, "Mref1 against Mref4")
        return vsg, vgs, feed.current(vsg, vdd - vgs, side)

    def mismatch(current):
        try:
            vsg, vgs, _ = diode_side(current)
            source = current * rs
            vds = vdd - vsg - source
            if vgs - source <= 0 or vds < loop.vds[0]:
                return -1.0
            return loop.current(vgs - source, vds, wide, vsb=source) - current
        except DeviceError:
            return -1.0

    # The wide device carries more than the loop current at low currents and
    # less at high ones, so the root is bracketed between the two. The least
    # current is raised by decades until the table holds its bias.
    low = 1.01 * max(1e-7, diode.least_diode_current(narrow), top.least_diode_current(side))
    high = 1e-3
    while mismatch(low) <= 0 and 10 * low < high:
        low *= 10
    if not (mismatch(low) > 0 > mismatch(high)):
        raise BiasError(f"reference at {devices.kit.corner}: no operating point between "
                        f"{low:g} and {high:g} A")
    current = math.exp(brentq(lambda logarithm: -mismatch(math.exp(logarithm)), math.log(low),
                              math.log(high), xtol=CURRENT_TOLERANCE))
    vsg, vgs, mirrored = diode_side(current)
    source = current * rs
    return {"current": current, "mirrored": mirrored, "vsg": vsg, "vgs": vgs, "source": source,
            "mref2_vds": vdd - vsg - source}


def _fed_diode(vdd, feed, vsg, feed_width, diode, diode_width):
    """Voltage of an nfet diode fed by a pfet at a gate voltage, and its current."""
    voltage = _root(lambda v: diode.current(v, v, diode_width)
                      - feed.current(vsg, vdd - v, feed_width),
                      max(LEAST_VSG, diode.vds[0], vdd - feed.vds[-1]),
                      min(vdd - feed.vds[0], diode.vgs[-1], diode.vds[-1]), f"{diode.name} diode")
    return voltage, feed.current(vsg, vdd - voltage, feed_width)


# -----------------------------------------------------------------------------
# Error amplifiers
# -----------------------------------------------------------------------------

def _servo(devices, prefix, vdd, vmid, vtail, output):
    """Nodes and currents of one servo whose inputs balance at vmid.

    The tail node sits one input VGS below vmid, with that input's body on
    vss, so it is solved with the tail current that it sets.
    """
    spec = circuit.SERVO
    tail = devices(f"{prefix}.Mservo_tail", "nfet", spec["tail_length"])
    plus = devices(f"{prefix}.Mservo_inp", "nfet", spec["input_length"])
    diode = devices(f"{prefix}.Mservo_lda", "pfet", spec["load_length"])
    inputs = spec["input_width"]

    def balance(node):
        half = tail.current(vtail, node, spec["tail_width"]) / 2
        return node + plus.vgs_for(half, max(plus.vds[0], output - node), inputs, vsb=node) - vmid

    node = _root(balance, tail.vds[0], min(vmid - LEAST_VSG, plus.vsb[-1]),
                   f"{prefix} servo tail node")
    current = tail.current(vtail, node, spec["tail_width"])
    vsg = diode.diode(current / 2, spec["load_width"])
    mirror = vdd - vsg
    return {"tail_node": node, "current": current, "mirror": mirror, "output": output,
            "load_vsg": vsg,
            "gm": plus.at(vmid - node, output - node, inputs, vsb=node)["gm"],
            "load_gm": diode.at(vsg, vsg, spec["load_width"])["gm"]}


def servo_offset(offsets, prefix, servo):
    """Input offset of a servo from its devices' threshold offsets."""
    def shift(name):
        return offsets.get(f"{prefix}.{name}", 0.0)

    inputs = shift("Mservo_inp") - shift("Mservo_inm")
    loads = (shift("Mservo_lda") - shift("Mservo_ldb")) * servo["load_gm"] / servo["gm"]
    return inputs + loads


# -----------------------------------------------------------------------------
# Whole bias
# -----------------------------------------------------------------------------

def operating_point(kit, sizing, vdd, passives, offsets=None):
    """Currents and bias voltages of the buffer pair and bias at one supply.

    passives holds the corner's resistances in Ohm (reference, gate, divider,
    start-up) and the threshold shift of the narrow servo loads in V.
    offsets holds threshold offsets in V by instance (bias.Mref1, bufp.Mp).
    """
    shifted = dict(offsets or {})
    for prefix in ("bias",) + BUFFERS:
        for name in LOADS:
            key = f"{prefix}.{name}"
            shifted[key] = shifted.get(key, 0.0) + passives["load_shift"]
    try:
        return _operating_point(kit, sizing, vdd, passives, shifted)
    except DeviceError as error:
        raise BiasError(f"{kit.corner} at {vdd:g} V: {error}") from None


def _operating_point(kit, sizing, vdd, passives, offsets):
    devices = _Devices(kit, offsets)
    pair, bias = sizing["pair"], sizing["bias"]
    length = pair["length"]
    reference = circuit.REFERENCE
    middle = vdd / 2
    finger = circuit.width(1)
    replica_width = circuit.width(bias["replica_pfet_fingers"])

    found = _reference(devices, vdd, passives["reference_ohms"])

    # Tail bias of the error amplifiers
    tails = circuit.TAIL_BIAS
    vtail, tail_feed = _fed_diode(
        vdd, devices("bias.Mtfeed", "pfet", reference["mirror_length"]), found["vsg"],
        circuit.width(tails["feed_fingers"]), devices("bias.Mtdiode", "nfet", tails["length"]),
        tails["diode_width"])

    # The replica servo holds r at vmid plus its offset, the nfet mirror of the
    # reference diode sinks the replica current, and the pfet takes the VSG
    # that carries it
    replica_servo = _servo(devices, "bias", vdd, middle, vtail, middle)
    node = middle + servo_offset(offsets, "bias", replica_servo)
    replica = devices("bias.Mnr", "nfet", reference["length"]).current(
        found["vgs"], node, circuit.width(reference["sink_fingers"]))
    vsg_pair = devices("bias.Mpr", "pfet", length).vgs_for(replica, vdd - node, replica_width)
    replica_servo = _servo(devices, "bias", vdd, middle, vtail, vdd - vsg_pair)

    # Each buffer's servo holds its output at vmid, so its pfet sees the
    # replica's VSG and its nfet carries the same current
    buffers = {}
    for name in BUFFERS:
        probe = _servo(devices, name, vdd, middle, vtail, middle)
        output = middle + servo_offset(offsets, name, probe)
        current = devices(f"{name}.Mp", "pfet", length).current(
            vsg_pair, vdd - output, circuit.width(pair["pfet_fingers"]))
        vgs_nfet = devices(f"{name}.Mn", "nfet", length).vgs_for(
            current, output, circuit.width(pair["nfet_fingers"]))
        buffers[name] = {"current": current, "output": output, "vgs_nfet": vgs_nfet,
                         "servo": _servo(devices, name, vdd, middle, vtail, vgs_nfet)}

    # Gate bias of the pair nfets, a diode fed by a copy of the replica pfet
    vbn, vbn_feed = _fed_diode(vdd, devices("bias.Mvb", "pfet", length), vsg_pair,
                               replica_width, devices("bias.Mdiode", "nfet", length), finger)

    divider = vdd / (2 * passives["divider_ohms"])
    startup = vdd / passives["startup_ohms"]
    supply = {
        "pairs": sum(entry["current"] for entry in buffers.values()),
        "replica": replica,
        "reference": found["current"] + found["mirrored"],
        "feeds": vbn_feed + tail_feed,
        "servos": replica_servo["current"] + sum(entry["servo"]["current"]
                                                 for entry in buffers.values()),
        "divider": divider,
        "startup": startup,
    }
    typical = buffers[BUFFERS[0]]
    return {
        "vdd": vdd,
        "pair_current": typical["current"],
        "pair_currents": {name: entry["current"] for name, entry in buffers.items()},
        "reference_current": found["current"],
        "replica_current": replica,
        "feed_current": vbn_feed,
        "tail_current": typical["servo"]["current"],
        "servo_gm": typical["servo"]["gm"],
        "vbn": vbn,
        "vbp": vdd - vsg_pair,
        "vtail": vtail,
        "vgs_nfet": typical["vgs_nfet"],
        "vsg_pfet": vsg_pair,
        "reference": found,
        "replica_servo": replica_servo,
        "buffer_servo": typical["servo"],
        "supply": supply,
        "idd": sum(supply.values()),
        "load_shift": passives["load_shift"],
    }


# -----------------------------------------------------------------------------
# Headroom
# -----------------------------------------------------------------------------

def headroom(kit, sizing, operating):
    """VDS and the gm/ID saturation voltage of every transistor in saturation.

    The start-up switches are left out, because one sits in triode and the
    other is off once the reference runs. Both buffers are alike without
    offsets, so the devices of one stand for both.
    """
    pair, bias = sizing["pair"], sizing["bias"]
    length = pair["length"]
    reference = circuit.REFERENCE
    tails = circuit.TAIL_BIAS
    servo = circuit.SERVO
    vdd = operating["vdd"]
    middle = vdd / 2
    found = operating["reference"]
    vtail = operating["vtail"]
    vsg_pair = operating["vsg_pfet"]
    vbn = operating["vbn"]

    def nfet(name, size, vgs, vds, width, vsb=0.0):
        return name, kit("nfet", size), vgs, vds, width, vsb

    def pfet(name, size, vsg, vsd, width):
        device = kit("pfet", size)
        if name.endswith(LOADS):
            device = Shifted(device, operating["load_shift"])
        return name, device, vsg, vsd, width, 0.0

    narrow = circuit.width(reference["fingers"])
    side = circuit.width(reference["mirror_fingers"])
    source = found["source"]
    items = [
        nfet("bias.Mref1", reference["length"], found["vgs"], found["vgs"], narrow),
        nfet("bias.Mref2", reference["length"], found["vgs"] - source, found["mref2_vds"],
             narrow * reference["ratio"], source),
        pfet("bias.Mref3", reference["mirror_length"], found["vsg"], found["vsg"], side),
        pfet("bias.Mref4", reference["mirror_length"], found["vsg"], vdd - found["vgs"], side),
        pfet("bias.Mtfeed", reference["mirror_length"], found["vsg"], vdd - vtail,
             circuit.width(tails["feed_fingers"])),
        nfet("bias.Mtdiode", tails["length"], vtail, vtail, tails["diode_width"]),
        nfet("bias.Mnr", reference["length"], found["vgs"], middle,
             circuit.width(reference["sink_fingers"])),
        pfet("bias.Mpr", length, vsg_pair, vdd - middle,
             circuit.width(bias["replica_pfet_fingers"])),
        pfet("bias.Mvb", length, vsg_pair, vdd - vbn, circuit.width(bias["replica_pfet_fingers"])),
        nfet("bias.Mdiode", length, vbn, vbn, circuit.width(1)),
        pfet("buffer.Mp", length, vsg_pair, vdd - middle, circuit.width(pair["pfet_fingers"])),
        nfet("buffer.Mn", length, operating["vgs_nfet"], middle,
             circuit.width(pair["nfet_fingers"])),
    ]
    servos = (("bias", operating["replica_servo"]), ("buffer", operating["buffer_servo"]))
    for cell, entry in servos:
        node, output, mirror = entry["tail_node"], entry["output"], entry["mirror"]
        items += [
            nfet(f"{cell}.Mservo_inp", servo["input_length"], middle - node, mirror - node,
                 servo["input_width"], node),
            nfet(f"{cell}.Mservo_inm", servo["input_length"], middle - node, output - node,
                 servo["input_width"], node),
            pfet(f"{cell}.Mservo_lda", servo["load_length"], entry["load_vsg"], entry["load_vsg"],
                 servo["load_width"]),
            pfet(f"{cell}.Mservo_ldb", servo["load_length"], entry["load_vsg"], vdd - output,
                 servo["load_width"]),
            nfet(f"{cell}.Mservo_tail", servo["tail_length"], vtail, node, servo["tail_width"]),
        ]

    rows = []
    for name, device, vgs, vds, width, vsb in items:
        try:
            vdsat = device.saturation(vgs, vds, width, vsb)
        except DeviceError as error:
            raise BiasError(f"{kit.corner} at {vdd:g} V, {name}: {error}") from None
        rows.append({"device": name, "vds": vds, "vdsat": vdsat, "margin": vds - vdsat})
    return rows
