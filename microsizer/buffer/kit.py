# -----------------------------------------------------------------------------
# kit.py  Filter load and passive values of the buffer at a corner
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from microsizer import ngspice
from microsizer.buffer import circuit
from microsizer.filter import netlist as filter_netlist
from microsizer.kit import gmid, passives

SWEEP = (1e6, 3e9, 50)
PROBE_HERTZ = 1e6
LOAD_FARADS = 50e-15
ADMITTANCE = "admittance.txt"

# The servo loads are narrower than the tables' 5 um finger, so their
# threshold is measured against a finger as a diode at the servo's current
# density, and the bias takes the difference as a shift
LOAD_DENSITY = 0.6e-6
MOST_SHIFT_V = 0.3


class KitError(Exception):
    pass


# The reference resistor is measured at two lengths, because its length is
# what the sizing solves for
REFERENCE_LENGTHS = (10.0, 40.0)


def resistors(sizing):
    """Resistors measured at each corner, by name, as (width, length)."""
    unit = sizing["feedback_unit"]
    width = circuit.REFERENCE["resistor_width"]
    return {
        "unit": (unit["w"], unit["l"]),
        "reference_short": (width, REFERENCE_LENGTHS[0]),
        "reference_long": (width, REFERENCE_LENGTHS[1]),
        "gate": (circuit.GATE_RESISTOR["width"], circuit.GATE_RESISTOR["length"]),
        "divider": (circuit.DIVIDER["width"], circuit.DIVIDER["length"]),
        "startup": (circuit.STARTUP["resistor_width"], circuit.STARTUP["resistor_length"]),
    }


def reference_ohms(figures, length):
    """Reference resistance at a length, linear through the two measured ones."""
    short, long = REFERENCE_LENGTHS
    low, high = figures["ohms"]["reference_short"], figures["ohms"]["reference_long"]
    return low + (high - low) * (length - short) / (long - short)


def deck(corner, vdd, filter_sizing, sizing):
    """One run: the filter's admittance under antiphase drive and the passive values."""
    try:
        models = ngspice.header(corner["process"], corner["res"], corner["cap"])
    except ngspice.NgspiceError as error:
        raise KitError(f"corner {corner['name']}: {error}") from None
    ports = filter_netlist.subcircuit(filter_sizing)
    outputs = " ".join(f"o{index}" for index in range(8))
    lines = [f"* buffer load and passives, corner {corner['name']}", models,
             f".temp {corner['temp']:g}", ports,
             f"vp vp 0 dc {vdd / 2:g} ac 0.5 0", f"vn vn 0 dc {vdd / 2:g} ac 0.5 180",
             f"xfilter vp vn {outputs} 0 {filter_sizing['cell']}"]
    lines += [f"cl{index} o{index} 0 {LOAD_FARADS:g}" for index in range(8)]

    # Resistors at 1 V, and the feedback unit's body with both ends driven
    for name, (width, length) in resistors(sizing).items():
        lines += [f"vr_{name} r_{name} 0 1",
                  passives.resistor_line(f"r_{name}", f"r_{name}", width, length)]
    unit = sizing["feedback_unit"]
    lines += ["vbody body 0 dc 0", passives.resistor_line("body", "body", unit["w"], unit["l"])
              .replace("xbody body 0 0", "xbody body body 0", 1)]
    side = sizing["coupling_side"]
    lines += ["vcap cap 0 dc 0", f"xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]

    # Gate-drain capacitance of each pair device in saturation, with overlap
    finger = circuit.width(1)
    geometry = gmid.geometry(finger, sizing["pair"]["length"])
    lines += [f"vdn dn 0 dc {vdd / 2:g}", f"vgn ggn 0 dc {vdd / 2:g}",
              f"xcgn dn ggn 0 0 sky130_fd_pr__nfet_01v8 {geometry}",
              f"vdp dp 0 dc {vdd / 2:g}", f"vgp ggp 0 dc {vdd / 2:g}", f"vsp sp 0 dc {vdd:g}",
              f"xcgp dp ggp sp sp sky130_fd_pr__pfet_01v8 {geometry}"]

    # Servo load against a table finger, both diodes at one current density
    servo = circuit.SERVO
    narrow, length = servo["load_width"], servo["load_length"]
    lines += [f"vsl sl 0 dc {vdd:g}",
              f"xln ln ln sl sl sky130_fd_pr__pfet_01v8 {gmid.geometry(narrow, length)}",
              f"iln ln 0 dc {LOAD_DENSITY * narrow:g}",
              f"xlf lf lf sl sl sky130_fd_pr__pfet_01v8 {gmid.geometry(finger, length)}",
              f"ilf lf 0 dc {LOAD_DENSITY * finger:g}"]

    low, high, per_decade = SWEEP
    omega = 2 * math.pi * PROBE_HERTZ
    lines += [".control", "set numdgt=12", "op"]
    for name in resistors(sizing):
        lines += [f"let ohms_{name} = -1/i(vr_{name})", f"print ohms_{name}"]
    lines += ["let load_shift = v(lf) - v(ln)", "print load_shift"]
    lines += [f"ac dec {per_decade} {low:g} {high:g}",
              "let conductance = real(-i(vp)/v(vp))",
              "let susceptance = imag(-i(vp)/v(vp))",
              f"wrdata {ADMITTANCE} conductance susceptance",
              "alter vbody ac = 1", "alter vcap ac = 1", "alter vdn ac = 1", "alter vdp ac = 1",
              "alter vp ac = 0", "alter vn ac = 0",
              f"ac lin 1 {PROBE_HERTZ:g} {PROBE_HERTZ:g}",
              f"let body_farads = mag(i(vbody))/{omega!r}",
              f"let coupling_farads = mag(i(vcap))/{omega!r}",
              f"let cgd_nfet = mag(i(vgn))/{omega!r}/{finger:g}",
              f"let cgd_pfet = mag(i(vgp))/{omega!r}/{finger:g}",
              "print body_farads coupling_farads cgd_nfet cgd_pfet",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittance(path):
    """Frequencies, conductance and capacitance from the wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: admittance data not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise KitError(f"{path}: not readable as numbers ({error})") from None
    if data.shape[1] != 4 or len(data) < 2:
        raise KitError(f"{path}: expected four columns over two rows or more, got {data.shape}")
    hertz, conductance, susceptance = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.isfinite(data)) or np.any(np.diff(hertz) <= 0) or np.any(hertz <= 0):
        raise KitError(f"{path}: frequencies must be positive and rising, values finite")
    return hertz, conductance, susceptance / (2 * math.pi * hertz)


class Load:
    """Filter admittance between the swept points, linear in log frequency."""

    def __init__(self, hertz, conductance, farads):
        self.logs = np.log10(hertz)
        self.conductance = np.asarray(conductance)
        self.farads = np.asarray(farads)
        self.span = (float(hertz[0]), float(hertz[-1]))

    def __call__(self, frequency):
        if not self.span[0] * (1 - 1e-9) <= frequency <= self.span[1] * (1 + 1e-9):
            raise KitError(f"{frequency / 1e6:g} MHz lies outside the load's sweep")
        position = math.log10(frequency)
        conductance = float(np.interp(position, self.logs, self.conductance))
        farads = float(np.interp(position, self.logs, self.farads))
        return conductance + 2j * math.pi * frequency * farads


def run(corner, vdd, filter_sizing, sizing, folder):
    """Figures of one corner: resistances, capacitances and the filter load."""
    names = [f"ohms_{name}" for name in resistors(sizing)]
    names += ["body_farads", "coupling_farads", "cgd_nfet", "cgd_pfet"]
    try:
        found = ngspice.run(deck(corner, vdd, filter_sizing, sizing), folder, names)
    except ngspice.NgspiceError as error:
        raise KitError(str(error)) from None
    for name in names:
        if not found[name] > 0:
            raise KitError(f"corner {corner['name']}: {name} came out as {found[name]}")
    shift = found.get("load_shift")
    if shift is None or not abs(shift) < MOST_SHIFT_V:
        raise KitError(f"corner {corner['name']}: load_shift came out as {shift}, expected "
                       f"within {MOST_SHIFT_V:g} V")
    hertz, conductance, farads = read_admittance(Path(folder) / ADMITTANCE)
    return {
        "ohms": {name: found[f"ohms_{name}"] for name in resistors(sizing)},
        "body_farads": found["body_farads"],
        "coupling_farads": found["coupling_farads"],
        "cgd_per_um": {"nfet": found["cgd_nfet"], "pfet": found["cgd_pfet"]},
        "load_shift": shift,
        "load": {"hertz": hertz.tolist(), "conductance": conductance.tolist(),
                 "farads": farads.tolist()},
    }
