# -----------------------------------------------------------------------------
# sizing.py  Reader and field checks of the sizing file
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

KINDS = ("rc", "interpolating")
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


def _table(where, value, keys):
    if not isinstance(value, dict):
        raise SizingFileError(f"{where}: expected a table")
    for key in keys:
        if key not in value:
            raise SizingFileError(f"{where}.{key}: field is missing")
    return value


def _names(where, value, least):
    if not isinstance(value, list) or len(value) < least:
        raise SizingFileError(f"{where}: expected a list of at least {least} names")
    return [_name(f"{where}[{index}]", item) for index, item in enumerate(value)]


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def _resistor_unit(unit):
    where = "resistor_unit"
    _table(where, unit, ("model", "w", "l", "ohms"))
    _model(f"{where}.model", unit["model"], RESISTOR_MODEL)
    _number(f"{where}.w", unit["w"], 0.35, 5.73)
    _number(f"{where}.l", unit["l"], 0.5, 500.0)
    _number(f"{where}.ohms", unit["ohms"], 1.0, 1e7)
    if "sigma" in unit:
        _number(f"{where}.sigma", unit["sigma"], 0.0, 0.5)
    if "body_farads" in unit:
        _number(f"{where}.body_farads", unit["body_farads"], 0.0, 1e-12)


def _capacitor_unit(unit):
    where = "capacitor_unit"
    _table(where, unit, ("model", "w", "l", "farads"))
    _model(f"{where}.model", unit["model"], CAPACITOR_MODEL)
    _number(f"{where}.w", unit["w"], 1.0, 100.0)
    _number(f"{where}.l", unit["l"], 1.0, 100.0)
    _number(f"{where}.farads", unit["farads"], 1e-16, 1e-10)
    if "wiring_farads" in unit:
        _number(f"{where}.wiring_farads", unit["wiring_farads"], 0.0, 1e-13)


def _strings(where, value):
    _table(where, value, ("series", "parallel"))
    _count(f"{where}.series", value["series"], 1, 100)
    _count(f"{where}.parallel", value["parallel"], 1, 100)


def _stage(where, stage, known, driven):
    _table(where, stage, ("name", "kind", "inputs", "outputs", "resistor"))
    _name(f"{where}.name", stage["name"])
    if stage["kind"] not in KINDS:
        raise SizingFileError(f"{where}.kind: {stage['kind']!r} is not one of {', '.join(KINDS)}")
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
    _strings(f"{where}.resistor", stage["resistor"])
    if stage["kind"] == "rc":
        _table(where, stage, ("capacitor",))
        capacitor = _table(f"{where}.capacitor", stage["capacitor"], ("units", "shift"))
        _count(f"{where}.capacitor.units", capacitor["units"], 1, 1000)
        shift = _count(f"{where}.capacitor.shift", capacitor["shift"],
                       -(len(outputs) - 1), len(outputs) - 1)
        if shift == 0:
            raise SizingFileError(f"{where}.capacitor.shift: 0 puts both plates on one arm")
    else:
        _table(where, stage, ("neighbour",))
        _strings(f"{where}.neighbour", stage["neighbour"])


def _choice(choice, corners):
    where = "choice"
    _table(where, choice, ("meets_budget", "corner_factors"))
    if choice["meets_budget"] is not True:
        raise SizingFileError(f"{where}.meets_budget: the sizing misses the topology budget")
    factors = _table(f"{where}.corner_factors", choice["corner_factors"], corners)
    for name in corners:
        entry = _table(f"{where}.corner_factors.{name}", factors[name],
                       ("resistor", "capacitor", "body_farads"))
        _number(f"{where}.corner_factors.{name}.resistor", entry["resistor"], 0.2, 5.0)
        _number(f"{where}.corner_factors.{name}.capacitor", entry["capacitor"], 0.2, 5.0)
        _number(f"{where}.corner_factors.{name}.body_farads", entry["body_farads"], 0.0, 1e-12)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def check(sizing, corners=None):
    """Raise SizingFileError naming the first bad field.

    corners names the corners whose factors a prediction needs; without it
    the choice section is not read.
    """
    _table("sizing", sizing, ("cell", "ports", "resistor_unit", "capacitor_unit", "stages"))
    _name("cell", sizing["cell"])
    ports = _names("ports", sizing["ports"], 3)
    if len(set(ports)) != len(ports):
        raise SizingFileError("ports: a port is named twice")
    if "vss" not in ports:
        raise SizingFileError("ports: vss is missing")
    _resistor_unit(sizing["resistor_unit"])
    _capacitor_unit(sizing["capacitor_unit"])

    stages = sizing["stages"]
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

    if corners is not None:
        if "choice" not in sizing:
            raise SizingFileError("choice: field is missing")
        _choice(sizing["choice"], list(corners))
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
