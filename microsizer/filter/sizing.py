# -----------------------------------------------------------------------------
# sizing.py  Reader and field checks of the sizing file
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

KINDS = ("rc", "interpolating")
TOPOLOGIES = ("interpolating", "reference")
RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_high_po(_\dp\d\d)?$")
CAPACITOR_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class SizingFileError(Exception):
    pass


# -----------------------------------------------------------------------------
# Field checks
# -----------------------------------------------------------------------------

def _number(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingFileError(f"{where}: expected a number, got {value!r}")
    if not low <= value <= high:
        raise SizingFileError(f"{where}: {value!r} is outside {low:g} to {high:g}")
    return value


def _count(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingFileError(f"{where}: expected a whole number, got {value!r}")
    if not low <= value <= high:
        raise SizingFileError(f"{where}: {value!r} is outside {low} to {high}")
    return value


def _name(where, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise SizingFileError(f"{where}: expected a net or cell name, got {value!r}")
    return value


def _model(where, value, pattern):
    if not isinstance(value, str) or not pattern.match(value):
        raise SizingFileError(f"{where}: {value!r} is not a kit device of this kind")
    return value


def _names(where, value, least):
    if not isinstance(value, list) or len(value) < least:
        raise SizingFileError(f"{where}: expected a list of at least {least} names")
    return [_name(f"{where}[{index}]", item) for index, item in enumerate(value)]


def number(low, high):
    return lambda where, value: _number(where, value, low, high)


def count(low, high):
    return lambda where, value: _count(where, value, low, high)


def numbers(low, high, size=None):
    def check(where, value):
        if not isinstance(value, list) or not value or (size and len(value) != size):
            wanted = f"{size} numbers" if size else "a list of numbers"
            raise SizingFileError(f"{where}: expected {wanted}, got {value!r}")
        return [_number(f"{where}[{index}]", item, low, high) for index, item in enumerate(value)]
    return check


def counts(low, high):
    def check(where, value):
        if not isinstance(value, list) or not value:
            raise SizingFileError(f"{where}: expected a list of whole numbers, got {value!r}")
        return [_count(f"{where}[{index}]", item, low, high) for index, item in enumerate(value)]
    return check


def positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise SizingFileError(f"{where}: expected a positive number, got {value!r}")
    return value


def word(choices):
    def check(where, value):
        if value not in choices:
            raise SizingFileError(f"{where}: {value!r} is not one of {', '.join(choices)}")
        return value
    return check


def model(pattern):
    return lambda where, value: _model(where, value, pattern)


def text(where, value):
    if not isinstance(value, str) or not value.strip():
        raise SizingFileError(f"{where}: expected a line of text, got {value!r}")
    return value


def flag(where, value):
    if not isinstance(value, bool):
        raise SizingFileError(f"{where}: expected true or false, got {value!r}")
    return value


# -----------------------------------------------------------------------------
# Field tables
# -----------------------------------------------------------------------------
# Each field is (required, check). A field that some step reads is required,
# and the others are checked only when present. A field without a check is
# checked by its section.

REQUIRED = True
OPTIONAL = False

SIZING = {
    "cell":           (REQUIRED, _name),
    "ports":          (REQUIRED, None),
    "resistor_unit":  (REQUIRED, None),
    "capacitor_unit": (REQUIRED, None),
    "stages":         (REQUIRED, None),
    "choice":         (REQUIRED, None),
    "generator":      (OPTIONAL, text),
}

RESISTOR_UNIT = {
    "model":       (REQUIRED, model(RESISTOR_MODEL)),
    "w":           (REQUIRED, number(0.35, 5.73)),
    "l":           (REQUIRED, number(0.5, 500.0)),
    "ohms":        (REQUIRED, number(1.0, 1e7)),
    "body_farads": (REQUIRED, number(0.0, 1e-12)),
    "sigma":       (OPTIONAL, number(0.0, 0.5)),
}

CAPACITOR_UNIT = {
    "model":         (REQUIRED, model(CAPACITOR_MODEL)),
    "w":             (REQUIRED, number(1.0, 100.0)),
    "l":             (REQUIRED, number(1.0, 100.0)),
    "farads":        (REQUIRED, number(1e-16, 1e-10)),
    "wiring_farads": (REQUIRED, number(0.0, 1e-13)),
}

# An RC stage adds its capacitor, an interpolating one its neighbour strings
STAGE = {
    "name":     (REQUIRED, _name),
    "kind":     (REQUIRED, word(KINDS)),
    "inputs":   (REQUIRED, None),
    "outputs":  (REQUIRED, None),
    "resistor": (REQUIRED, None),
}

STRINGS = {
    "series":   (REQUIRED, count(1, 100)),
    "parallel": (REQUIRED, count(1, 100)),
}

CAPACITOR = {
    "units": (REQUIRED, count(1, 1000)),
    "shift": (REQUIRED, None),
}

CHOICE = {
    "meets_budget":          (REQUIRED, flag),
    "corner_factors":        (REQUIRED, None),
    "topology":              (OPTIONAL, word(TOPOLOGIES)),
    "rc_span":               (OPTIONAL, numbers(0.2, 5.0, 2)),
    "pole_spread":           (OPTIONAL, number(1.0, 10.0)),
    "poles_hz":              (OPTIONAL, numbers(1e3, 1e12)),
    "stage_ohms":            (OPTIONAL, numbers(1.0, 1e7)),
    "capacitor_units":       (OPTIONAL, counts(1, 1000)),
    "total_capacitor_units": (OPTIONAL, count(1, 1000000)),
    "device_area_um2":       (OPTIONAL, number(0.0, 1e9)),
    "sides_outside_rc_span": (OPTIONAL, count(0, 1000)),
    "predicted_err_deg":     (OPTIONAL, number(0.0, 180.0)),
    "predicted_spread_db":   (OPTIONAL, number(0.0, 100.0)),
    "cell_width_um":         (OPTIONAL, positive),
    "cell_height_um":        (OPTIONAL, positive),
    "cell_area_um2":         (OPTIONAL, positive),
}

# The crossings carry no body capacitance, so it is required only of the
# corners that a prediction names.
CORNER_FACTOR = {
    "resistor":    (REQUIRED, number(0.2, 5.0)),
    "capacitor":   (REQUIRED, number(0.2, 5.0)),
    "body_farads": (OPTIONAL, number(0.0, 1e-12)),
    "rc":          (OPTIONAL, number(0.04, 25.0)),
    "ohms":        (OPTIONAL, number(1.0, 1e7)),
    "farads":      (OPTIONAL, number(1e-16, 1e-10)),
}


def _fields(where, table, fields, required=()):
    """Refuse an unknown or a missing field, then check every field present."""
    if not isinstance(table, dict):
        raise SizingFileError(f"{where}: expected a table")
    for key in table:
        if key not in fields:
            raise SizingFileError(f"{where}.{key}: unknown field")
    for key, (needed, _) in fields.items():
        if (needed or key in required) and key not in table:
            raise SizingFileError(f"{where}.{key}: field is missing")
    for key, (_, check) in fields.items():
        if check is not None and key in table:
            check(f"{where}.{key}", table[key])
    return table


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def _stage(where, stage, known, driven):
    if not isinstance(stage, dict):
        raise SizingFileError(f"{where}: expected a table")
    if "kind" not in stage:
        raise SizingFileError(f"{where}.kind: field is missing")
    kind = word(KINDS)(f"{where}.kind", stage["kind"])
    own, table = ("capacitor", CAPACITOR) if kind == "rc" else ("neighbour", STRINGS)
    fields = dict(STAGE)
    fields[own] = (REQUIRED, None)
    _fields(where, stage, fields)

    outputs = _names(f"{where}.outputs", stage["outputs"], 3)
    inputs = _names(f"{where}.inputs", stage["inputs"], 3)
    if len(inputs) != len(outputs):
        raise SizingFileError(f"{where}.inputs: {len(inputs)} inputs for {len(outputs)} outputs")
    if len(set(outputs)) != len(outputs):
        raise SizingFileError(f"{where}.outputs: a net is named twice")
    for index, net in enumerate(inputs):
        if net not in known:
            raise SizingFileError(f"{where}.inputs[{index}]: {net} is neither a port nor "
                                  "an output of an earlier stage")
    for index, net in enumerate(outputs):
        if net in driven:
            raise SizingFileError(f"{where}.outputs[{index}]: {net} is driven twice")

    _fields(f"{where}.resistor", stage["resistor"], STRINGS)
    _fields(f"{where}.{own}", stage[own], table)
    if kind == "rc":
        shift = _count(f"{where}.capacitor.shift", stage["capacitor"]["shift"],
                       -(len(outputs) - 1), len(outputs) - 1)
        if shift == 0:
            raise SizingFileError(f"{where}.capacitor.shift: 0 puts both plates on one arm")


def _stages(stages, ports):
    if not isinstance(stages, list) or not stages:
        raise SizingFileError("stages: expected a list of stages")
    known, driven, names = set(ports), set(), set()
    last = len(stages) - 1
    for index, stage in enumerate(stages):
        _stage(f"stages[{index}]", stage, known, driven)
        if stage["name"] in names:
            raise SizingFileError(f"stages[{index}].name: {stage['name']} is named twice")
        names.add(stage["name"])
        for position, net in enumerate(stage["outputs"]):
            if (net in ports) != (index == last):
                wanted = "a port" if index == last else "an inner net"
                raise SizingFileError(f"stages[{index}].outputs[{position}]: {net} must be "
                                      f"{wanted}")
        known.update(stage["outputs"])
        driven.update(stage["outputs"])


def _choice(choice, corners):
    where = "choice"
    _fields(where, choice, CHOICE)
    if corners is not None and choice["meets_budget"] is not True:
        raise SizingFileError(f"{where}.meets_budget: the sizing misses the topology budget")

    factors = choice["corner_factors"]
    if not isinstance(factors, dict) or not factors:
        raise SizingFileError(f"{where}.corner_factors: expected a table of corners")
    for name in corners or ():
        if name not in factors:
            raise SizingFileError(f"{where}.corner_factors.{name}: field is missing")
    for name, entry in factors.items():
        if not NAME.match(name):
            raise SizingFileError(f"{where}.corner_factors: {name!r} is not a corner name")
        needed = ("body_farads",) if corners is not None and name in corners else ()
        _fields(f"{where}.corner_factors.{name}", entry, CORNER_FACTOR, needed)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def check(sizing, corners=None):
    """Raise SizingFileError naming the first bad field.

    corners names the locked corners of a prediction. Their factors must then
    hold the body capacitance, and the sizing must meet its topology budget.
    """
    _fields("sizing", sizing, SIZING)
    ports = _names("ports", sizing["ports"], 3)
    if len(set(ports)) != len(ports):
        raise SizingFileError("ports: a port is named twice")
    if "vss" not in ports:
        raise SizingFileError("ports: vss is missing")
    _fields("resistor_unit", sizing["resistor_unit"], RESISTOR_UNIT)
    _fields("capacitor_unit", sizing["capacitor_unit"], CAPACITOR_UNIT)
    _stages(sizing["stages"], ports)
    _choice(sizing["choice"], None if corners is None else list(corners))
    return sizing


def read(path, corners=None):
    """Read and check a sizing file; raises SizingFileError naming the file and field."""
    path = Path(path)
    if not path.is_file():
        raise SizingFileError(f"{path}: sizing file not found")
    try:
        sizing = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingFileError(f"{path}: not valid JSON ({error})") from None
    try:
        return check(sizing, corners)
    except SizingFileError as error:
        raise SizingFileError(f"{path}: {error}") from None
