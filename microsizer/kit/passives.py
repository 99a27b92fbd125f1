# -----------------------------------------------------------------------------
# passives.py  Passive device values from kit operating points
# -----------------------------------------------------------------------------

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from microsizer import ngspice

RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_WRAPPERS = {0.35: "_0p35", 0.69: "_0p69", 1.41: "_1p41", 2.85: "_2p85", 5.73: "_5p73"}

DEFAULT_FOLDER = Path("build") / "kit"
REFERENCE = {"name": "reference", "process": "tt", "temp": 27.0, "res": "typ", "cap": "typ"}
MAX_PROCESSES = 4
AC_HERTZ = 1e6
SAMPLES = 200
# 1000 MiM units hold the sampling error of the sigma near 2 percent in a few seconds
MISMATCH_SAMPLES = 1000
SEED = 7

CORNER_KEYS = ("process", "temp", "res", "cap")
SAFE_NAME = re.compile(r"^[A-Za-z0-9_.-]+$")


class KitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def checked_corner(corner):
    if not isinstance(corner, dict):
        raise KitError(f"corner {corner!r} is not a table")
    for key in CORNER_KEYS:
        if key not in corner:
            raise KitError(f"corner {corner.get('name', '?')}: field '{key}' is missing")
    temp = corner["temp"]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise KitError(f"corner {corner.get('name', '?')}: temp '{temp}' is not a number")
    name = str(corner.get("name", corner["process"]))
    if not SAFE_NAME.match(name):
        raise KitError(f"corner name '{name}' cannot name a run folder")
    return dict(corner, name=name)


def _size(width, length, device):
    for label, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise KitError(f"{device}: {label} = {value!r} is not a positive number of um")
    return float(width), float(length)


def resistor_line(index, node, width, length):
    """Instance line of one res_high_po from node to ground, body on ground."""
    for kit_width, suffix in RESISTOR_WRAPPERS.items():
        if abs(width - kit_width) < 1e-9:
            return f"x{index} {node} 0 0 {RESISTOR}{suffix} l={length:g}"
    return f"x{index} {node} 0 0 {RESISTOR} w={width:g} l={length:g}"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _deck(title, corner, elements, control, mismatch=False, seed=None):
    try:
        models = ngspice.header(corner["process"], corner["res"], corner["cap"],
                                mismatch=mismatch, seed=seed)
    except ngspice.NgspiceError as error:
        raise KitError(f"corner {corner['name']}: {error}") from None
    return "\n".join([
        f"* {title}, corner {corner['name']}",
        models,
        f".temp {corner['temp']:g}",
        *elements,
        "",
        ".control",
        "set numdgt=12",
        *control,
        ".endc",
        ".end",
        "",
    ])


def _resistor_parts(sizes, start=0):
    elements, control, names = [], ["op"], []
    for offset, (width, length) in enumerate(sizes):
        index = start + offset
        elements.append(f"vr{index} r{index} 0 1")
        elements.append(resistor_line(index, f"r{index}", width, length))
        control.append(f"let ohms{index} = -1/i(vr{index})")
        control.append(f"print ohms{index}")
        names.append(f"ohms{index}")
    return elements, control, names


def _capacitor_parts(sizes):
    # The MiM model is a plain capacitor between c0 and c1, so |I| at one
    # frequency gives C exactly.
    elements, control, names = [], [f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}"], []
    for index, (width, length) in enumerate(sizes):
        elements += [f"vc{index} pc{index} 0 dc 0 ac 1",
                     f"xc{index} pc{index} 0 {CAPACITOR} w={width:g} l={length:g}"]
        control += [f"let farads{index} = mag(i(vc{index}))/{2 * math.pi * AC_HERTZ!r}",
                    f"print farads{index}"]
        names.append(f"farads{index}")
    return elements, control, names


def _run(deck, folder, names):
    try:
        return ngspice.run(deck, folder, names)
    except ngspice.NgspiceError as error:
        raise KitError(str(error)) from None


def _positive(value, what):
    if not value > 0:
        raise KitError(f"{what} came out as {value}, which is not positive")
    return value


# -----------------------------------------------------------------------------
# Resistor and capacitor values
# -----------------------------------------------------------------------------

def resistor_ohms(lengths_widths, corner, folder=None):
    """Resistance of res_high_po for (w, l) pairs in um, all in one run."""
    corner = checked_corner(corner)
    sizes = [_size(*pair, RESISTOR) for pair in lengths_widths]
    if not sizes:
        raise KitError("resistor_ohms: no sizes given")
    folder = Path(folder) if folder else DEFAULT_FOLDER / f"resistor_{corner['name']}"

    elements, control, names = _resistor_parts(sizes)
    deck = _deck("res_high_po operating points", corner, elements, control)
    found = _run(deck, folder, names)
    return [_positive(found[name], f"{RESISTOR} {size}") for name, size in zip(names, sizes)]


def capacitor_farads(width, length, corner, folder=None):
    """Capacitance of one cap_mim_m3_1 of w by l um from an AC run."""
    corner = checked_corner(corner)
    width, length = _size(width, length, CAPACITOR)
    folder = Path(folder) if folder else DEFAULT_FOLDER / f"capacitor_{corner['name']}"

    elements, control, names = _capacitor_parts([(width, length)])
    deck = _deck("cap_mim_m3_1 at 1 MHz", corner, elements, control)
    found = _run(deck, folder, names)
    return _positive(found[names[0]], f"{CAPACITOR} {width} x {length}")


def resistor_body_farads(width, length, corner, folder=None):
    """Capacitance of one res_high_po to its body, both ends driven together."""
    corner = checked_corner(corner)
    width, length = _size(width, length, RESISTOR)
    folder = Path(folder) if folder else DEFAULT_FOLDER / f"body_{corner['name']}"

    line = resistor_line(0, "pr", width, length).replace("x0 pr 0 0", "x0 pr pr 0", 1)
    elements = ["vr pr 0 dc 0 ac 1", line]
    control = [f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
               f"let farads = mag(i(vr))/{2 * math.pi * AC_HERTZ!r}",
               "print farads"]
    deck = _deck("res_high_po body capacitance at 1 MHz", corner, elements, control)
    found = _run(deck, folder, ["farads"])
    return _positive(found["farads"], f"{RESISTOR} body {width} x {length}")


# -----------------------------------------------------------------------------
# Corner factors
# -----------------------------------------------------------------------------

def _corner_values(corner, resistor, sides, folder):
    resistor_elements, resistor_control, resistor_names = _resistor_parts([resistor])
    capacitor_elements, capacitor_control, capacitor_names = _capacitor_parts(
        [(side, side) for side in sides])
    deck = _deck("resistor and capacitor units", corner,
                 resistor_elements + capacitor_elements,
                 resistor_control + capacitor_control)
    found = _run(deck, folder, resistor_names + capacitor_names)
    ohms = _positive(found[resistor_names[0]], f"{RESISTOR} at {corner['name']}")
    farads = [_positive(found[name], f"{CAPACITOR} {side} um at {corner['name']}")
              for name, side in zip(capacitor_names, sides)]
    return ohms, farads


def capacitor_fit(sides, farads):
    """Coefficients of C = a s^2 + b s + c through the measured square units.

    The kit's MiM is an area term on the side grown by a corner offset, so
    three sides fix it exactly at every corner.
    """
    return [float(value) for value in np.polyfit(sides, farads, 2)]


def rc_factors(resistor, sides, corners, folder=DEFAULT_FOLDER):
    """R of each corner relative to tt at 27 C, and the MiM law of each corner.

    One ngspice run a corner measures the resistor unit and square MiM units
    of the given sides. capacitor_factor() then gives the factor of any side.
    """
    resistor = _size(*resistor, RESISTOR)
    sides = [_size(side, side, CAPACITOR)[0] for side in sides]
    if len(set(sides)) < 3:
        raise KitError(f"rc_factors: three different MiM sides are needed, got {sides}")
    corners = [checked_corner(corner) for corner in corners]
    if not corners:
        raise KitError("rc_factors: no corners given")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names) or REFERENCE["name"] in names:
        raise KitError(f"rc_factors: corner names must be unique and not "
                       f"'{REFERENCE['name']}' ({', '.join(names)})")

    # One run folder a corner, at most four ngspice processes on the shared machine
    jobs = [REFERENCE] + corners
    workers = max(1, min(MAX_PROCESSES, ngspice.cpus(), len(jobs)))
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner["name"]: pool.submit(_corner_values, corner, resistor, sides,
                                               folder / f"rc_{corner['name']}")
                   for corner in jobs}
        values = {name: future.result() for name, future in futures.items()}

    ohms, farads = values[REFERENCE["name"]]
    reference = capacitor_fit(sides, farads)
    factors = {}
    for name in names:
        corner_ohms, corner_farads = values[name]
        factors[name] = {
            "resistor":      corner_ohms / ohms,
            "ohms":          corner_ohms,
            "capacitor_fit": capacitor_fit(sides, corner_farads),
            "reference_fit": reference,
        }
    return factors


def capacitor_farads_at(fit, side):
    return float(np.polyval(fit, side))


def capacitor_factor(entry, side):
    """C of a square unit of this side at the corner of entry, relative to tt."""
    return capacitor_farads_at(entry["capacitor_fit"], side) / \
        capacitor_farads_at(entry["reference_fit"], side)


def at_side(factors, side):
    """Corner factors with the capacitor factor of one unit side."""
    found = {}
    for name, entry in factors.items():
        capacitor = capacitor_factor(entry, side)
        found[name] = dict(entry, capacitor=capacitor, rc=entry["resistor"] * capacitor,
                           farads=capacitor_farads_at(entry["capacitor_fit"], side))
    return found


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def _mismatch_inputs(samples, seed, least, what):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < least:
        raise KitError(f"{what}: samples = {samples!r}, at least {least} are needed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed <= 0:
        raise KitError(f"{what}: seed = {seed!r} is not a positive integer")


def _relative_sigma(deck, folder, names):
    found = _run(deck, folder, names)
    values = [found[name] for name in names]
    if len(set(values)) < 2:
        raise KitError(f"{folder}: all {len(names)} devices are equal, so mismatch is off")
    return statistics.stdev(values) / statistics.fmean(values)


def _unit_sigma(kind, width, length, samples, seed, corner, folder):
    """Relative 1-sigma of one unit of a kind, from instances of one mismatch deck.

    The kit draws AGAUSS once per instance while the netlist is parsed, and
    neither reset nor alter draws again. The samples are therefore separate
    instances of one deck.
    """
    device, parts, title, default = {
        "resistor": (RESISTOR, _resistor_parts, "res_high_po", "sigma"),
        "capacitor": (CAPACITOR, _capacitor_parts, "cap_mim_m3_1", "mim_sigma"),
    }[kind]
    width, length = _size(width, length, device)
    _mismatch_inputs(samples, seed, 2, f"{kind} sigma")
    corner = checked_corner(corner or REFERENCE)
    folder = Path(folder) if folder else DEFAULT_FOLDER / default

    elements, control, names = parts([(width, length)] * samples)
    deck = _deck(f"{title} mismatch, {samples} units", corner, elements, control,
                 mismatch=True, seed=seed)
    return _relative_sigma(deck, folder, names)


def unit_sigma(width, length, samples=SAMPLES, seed=SEED, corner=None, folder=None):
    """Relative 1-sigma mismatch of one resistor unit from the kit's mismatch model."""
    return _unit_sigma("resistor", width, length, samples, seed, corner, folder)


def capacitor_sigma(width, length, samples=MISMATCH_SAMPLES, seed=SEED, corner=None,
                    folder=None):
    """Relative 1-sigma mismatch of one MiM unit from the kit's mismatch model."""
    return _unit_sigma("capacitor", width, length, samples, seed, corner, folder)
