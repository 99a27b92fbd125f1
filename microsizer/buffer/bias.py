# -----------------------------------------------------------------------------
# bias.py  Operating point of the bias and pair from the tables
# -----------------------------------------------------------------------------

from microsizer.buffer import circuit
from microsizer.buffer.devices import DeviceError

# Bisection steps of the reference loop, far past the table's resolution
STEPS = 60
LEAST_VSG = 0.25


class BiasError(Exception):
    pass


def _reference(kit, vdd, rs):
    """Constant-gm loop: branch currents, pfet gate and nfet gate voltages.

    Mref1 (diode) and Mref2 (ratio times wider, Rs in its source, well on its
    source) share a gate, and the nfet mirror Mref3 (diode) and Mref4 feeds
    Mref1 with Mref2's current. The loop sits at the nonzero current of
    Mref2 that the pfet gate voltage of Mref1 reproduces.
    """
    spec = circuit.REFERENCE
    pfet = kit("pfet", spec["length"])
    nfet = kit("nfet", spec["mirror_length"])
    narrow = circuit.width(spec["fingers"])
    wide = narrow * spec["ratio"]
    mirror = circuit.width(1)

    def diode_side(current):
        """Mref1's VSG and current where it meets Mref4 fed from Mref3 at current.

        Mref4 sits at Mref1's VSG below vdd rather than at its own diode
        voltage, so the two currents differ by the mirror's drain bias.
        """
        vnd = nfet.diode(current, mirror)
        low, high = max(LEAST_VSG, pfet.vds[0]), vdd - nfet.vds[0]
        for _ in range(STEPS):
            middle = 0.5 * (low + high)
            if pfet.at(middle, middle, narrow)["id"] < nfet.at(vnd, vdd - middle, mirror)["id"]:
                low = middle
            else:
                high = middle
        vsg = 0.5 * (low + high)
        return vsg, vnd, nfet.at(vnd, vdd - vsg, mirror)["id"]

    def mismatch(current):
        try:
            vsg, vnd, _ = diode_side(current)
        except DeviceError:
            return -1.0
        vsd = vdd - current * rs - vnd
        vsg_wide = vsg - current * rs
        if vsg_wide <= 0 or vsd < pfet.vds[0]:
            return -1.0
        return pfet.at(vsg_wide, vsd, wide)["id"] - current

    # The wide device carries more than the loop current at low currents and
    # less at high ones, so the root is bracketed between the two
    low = 1.01 * max(1e-7, pfet.least_diode_current(narrow), nfet.least_diode_current(mirror))
    high = 1e-3
    if not (mismatch(low) > 0 > mismatch(high)):
        raise BiasError(f"reference at {kit.corner}: no operating point between "
                        f"{low:g} and {high:g} A")
    for _ in range(STEPS):
        middle = (low * high) ** 0.5
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    current = (low * high) ** 0.5
    vsg, vnd, mirrored = diode_side(current)
    return {"current": current, "mirrored": mirrored, "vsg": vsg, "vnd": vnd}


def _fed_diode(kit, vdd, vsg, feed_width, diode, diode_width):
    """Voltage of an nfet diode fed by a pfet mirror on the reference gate."""
    pfet = kit("pfet", circuit.REFERENCE["length"])
    low, high = 0.1, vdd - 0.1
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        fed = pfet.at(vsg, vdd - middle, feed_width)["id"]
        if diode.at(middle, middle, diode_width)["id"] < fed:
            low = middle
        else:
            high = middle
    voltage = 0.5 * (low + high)
    return voltage, pfet.at(vsg, vdd - voltage, feed_width)["id"]


def operating_point(kit, sizing, vdd, passives):
    """Currents and bias voltages of the buffer pair and bias at one supply.

    passives holds the corner's resistances in Ohm (reference, gate, divider).
    """
    try:
        return _operating_point(kit, sizing, vdd, passives)
    except DeviceError as error:
        raise BiasError(f"{kit.corner} at {vdd:g} V: {error}") from None


def _operating_point(kit, sizing, vdd, passives):
    pair, bias = sizing["pair"], sizing["bias"]
    length = pair["length"]
    nfet, pfet = kit("nfet", length), kit("pfet", length)
    middle = vdd / 2

    finger = circuit.width(1)
    reference = _reference(kit, vdd, passives["reference_ohms"])
    vbn, feed = _fed_diode(kit, vdd, reference["vsg"], circuit.width(circuit.FEED_FINGERS),
                           nfet, finger)
    replica = nfet.at(vbn, middle, finger)["id"]
    vsg_pair = pfet.vgs_for(replica, middle, circuit.width(bias["replica_pfet_fingers"]))

    # Each buffer's servo holds its output at mid-supply, so its pfet sees the
    # replica's VSG and VSD and its nfet carries the same current
    current = pfet.at(vsg_pair, middle, circuit.width(pair["pfet_fingers"]))["id"]
    vgs_nfet = nfet.vgs_for(current, middle, circuit.width(pair["nfet_fingers"]))

    tail_length = circuit.TAIL_BIAS["length"]
    vtail, tail_feed = _fed_diode(kit, vdd, reference["vsg"], circuit.TAIL_BIAS["mirror_width"],
                                  kit("nfet", tail_length), circuit.TAIL_BIAS["diode_width"])
    tail = kit("nfet", circuit.SERVO["tail_length"]).at(
        vtail, max(0.1, middle - 0.5), circuit.SERVO["tail_width"])["id"]

    divider = vdd / (2 * passives["divider_ohms"])
    startup = vdd / passives["gate_ohms"]
    supply = {
        "pairs": 2 * current,
        "replica": replica,
        "reference": reference["current"] + reference["mirrored"],
        "feeds": feed + tail_feed,
        "servos": 3 * tail,
        "divider": divider,
        "startup": startup,
    }
    return {
        "vdd": vdd,
        "pair_current": current,
        "reference_current": reference["current"],
        "replica_current": replica,
        "feed_current": feed,
        "tail_current": tail,
        "vbn": vbn,
        "vbp": vdd - vsg_pair,
        "vgs_nfet": vgs_nfet,
        "vsg_pfet": vsg_pair,
        "supply": supply,
        "idd": sum(supply.values()),
    }
