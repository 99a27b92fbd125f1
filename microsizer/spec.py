# -----------------------------------------------------------------------------
# spec.py  Block specification reader
# -----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


KITS = ("sky130",)
TOPOLOGIES = ("interpolating", "reference")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")


# -----------------------------------------------------------------------------
# Field table
# -----------------------------------------------------------------------------
# Each entry is (type, low, high); low and high bound numbers and every item of
# a list of numbers, or name the allowed words of a string.

NUMBER = "number"
WORD = "word"
NUMBERS = "numbers"
PATH = "path"
INTEGER = "integer"
WORDS = "words"

FIELDS = {
    "block": {
        "name":     (WORD, None, None),
        "kit":      (WORD, KITS, None),
        "limits":   (PATH, None, None),
        "topology": (WORD, TOPOLOGIES, None),
    },
    "tones": {
        "frequencies": (NUMBERS, 1e6, 10e9),
    },
    "supply": {
        "vdd":     (NUMBER, 1.0, 2.0),
        "vdd_min": (NUMBER, 1.0, 2.0),
        "vdd_max": (NUMBER, 1.0, 2.0),
    },
    "load": {
        "capacitance": (NUMBER, 0.0, 10e-12),
        "source_ohms": (NUMBER, 0.0, 1e3),
    },
    "budget": {
        "current_ma":       (NUMBER, 0.0, 100.0),
        "current_max_ma":   (NUMBER, 0.0, 100.0),
        "phase_deg":        (NUMBER, 0.0, 45.0),
        "spread_db":        (NUMBER, 0.0, 6.0),
        "class_spread_ff":  (NUMBER, 0.0, 100.0),
        "prediction_deg":   (NUMBER, 0.0, 10.0),
        "prediction_db":    (NUMBER, 0.0, 3.0),
        "buffers_area_um2": (NUMBER, 0.0, 1e6),
        "headroom_mv":      (NUMBER, 0.0, 500.0),
        "low_supply_pct":   (NUMBER, 0.0, 100.0),
    },
    "buffer": {
        "design_corner":    (WORD, None, None),
        "margin_db":        (NUMBER, 0.0, 3.0),
        "summing_farads":   (NUMBER, 0.0, 10e-12),
        "prediction_pct":   (NUMBER, 0.0, 100.0),
        "mismatch_samples": (INTEGER, 2, 1000),
        "mismatch_corners": (WORDS, None, None),
        "sigma_pct":        (NUMBER, 0.0, 100.0),
    },
    "filter": {
        "rc_span":          (NUMBERS, 0.2, 5.0),
        "first_stage_ohms": (NUMBER, 100.0, 100e3),
        "stage_ratio":      (NUMBER, 1.0, 8.0),
        "resistor_width":   (NUMBER, 0.35, 5.73),
        "min_squares":      (NUMBER, 1.0, 100.0),
        "unit_sigma_max":   (NUMBER, 1e-4, 0.1),
        "neighbour_units":  (NUMBERS, 1, 50),
        "capacitor_sides":  (NUMBERS, 2.0, 30.0),
    },
}

CORNER_FIELDS = {
    "name":    (WORD, None, None),
    "process": (WORD, PROCESSES, None),
    "vdd":     (NUMBER, 1.0, 2.0),
    "temp":    (NUMBER, -55.0, 150.0),
    "res":     (WORD, PASSIVE_CORNERS, None),
    "cap":     (WORD, PASSIVE_CORNERS, None),
}


@dataclass
class Spec:
    path: Path
    root: Path
    name: str
    kit: str
    topology: str
    tones: list
    supply: dict
    load: dict
    budget: dict
    buffer: dict
    filter: dict
    corners: list
    crossings: list
    area_um2: float
    limits: str


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _number(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: expected a number, got {value!r}")
    if value < low or value > high:
        raise SpecError(f"{where}: {value} is outside {low} to {high}")
    return float(value)


def _field(where, value, kind, low, high):
    if kind == NUMBER:
        return _number(where, value, low, high)
    if kind == NUMBERS:
        if not isinstance(value, list) or not value:
            raise SpecError(f"{where}: expected a list of numbers")
        return [_number(f"{where}[{index}]", item, low, high) for index, item in enumerate(value)]
    if kind == INTEGER:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{where}: expected a whole number, got {value!r}")
        if value < low or value > high:
            raise SpecError(f"{where}: {value} is outside {low} to {high}")
        return value
    if kind == WORDS:
        if not isinstance(value, list) or not value:
            raise SpecError(f"{where}: expected a list of names")
        return [_field(f"{where}[{index}]", item, WORD, None, None)
                for index, item in enumerate(value)]
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where}: expected a word, got {value!r}")
    if kind == WORD and low is not None and value not in low:
        raise SpecError(f"{where}: '{value}' is not one of {', '.join(low)}")
    return value


def _table(where, table, fields):
    if not isinstance(table, dict):
        raise SpecError(f"{where}: expected a table")
    for key in table:
        if key not in fields:
            raise SpecError(f"{where}.{key}: unknown field")
    result = {}
    for key, (kind, low, high) in fields.items():
        if key not in table:
            raise SpecError(f"{where}.{key}: field is missing")
        result[key] = _field(f"{where}.{key}", table[key], kind, low, high)
    return result


def _corners(where, entries):
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{where}: no corners")
    corners = [_table(f"{where}[{index}]", entry, CORNER_FIELDS)
               for index, entry in enumerate(entries)]
    names = [corner["name"] for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise SpecError(f"{where}: corner {name} is named twice")
    return corners


def _area(limits):
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict)
            and str(row.get("figure", "")).endswith(".area_um2") and "max" in row]
    if len(rows) != 1:
        raise SpecError("limits file: expected one area row with a max, found "
                        f"{len(rows)}")
    return _number("limits area.max", rows[0]["max"], 1.0, 1e9)


def _toml(path, what):
    if not path.is_file():
        raise SpecError(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def load(path, root=None):
    """Read and check a block specification; raises SpecError naming the field."""
    path = Path(path)
    data = _toml(path, "specification")
    allowed = set(FIELDS) | {"crossing"}
    for key in data:
        if key not in allowed:
            raise SpecError(f"{key}: unknown field")
    tables = {}
    for section, fields in FIELDS.items():
        if section not in data:
            raise SpecError(f"{section}: section is missing")
        tables[section] = _table(section, data[section], fields)

    supply = tables["supply"]
    if not supply["vdd_min"] <= supply["vdd"] <= supply["vdd_max"]:
        raise SpecError("supply.vdd: not between supply.vdd_min and supply.vdd_max")
    span = tables["filter"]["rc_span"]
    if len(span) != 2 or not span[0] < 1.0 < span[1]:
        raise SpecError("filter.rc_span: expected [low, high] with low < 1 < high")
    units = tables["filter"]["neighbour_units"]
    if len(units) != 2 or any(int(value) != value for value in units):
        raise SpecError("filter.neighbour_units: expected two whole numbers")
    sides = tables["filter"]["capacitor_sides"]
    if len(sides) != 2 or sides[0] >= sides[1]:
        raise SpecError("filter.capacitor_sides: expected [smallest, largest]")
    tones = tables["tones"]["frequencies"]
    if len(tones) < 2:
        raise SpecError("tones.frequencies: expected two tones or more, the poles are placed "
                        "between the lowest and the highest")
    for low, high in zip(tones, tones[1:]):
        if not low < high:
            raise SpecError(f"tones.frequencies: expected ascending tones, {high / 1e6:g} MHz "
                            f"is not above {low / 1e6:g} MHz")

    root = Path(root) if root else path.resolve().parent.parent
    limits = _toml(root / tables["block"]["limits"], "limits file")
    if limits.get("kit") != tables["block"]["kit"]:
        raise SpecError(f"block.kit: '{tables['block']['kit']}' differs from the limits file's "
                        f"'{limits.get('kit')}'")
    corners = _corners("limits corner", limits.get("corner"))
    crossings = _corners("crossing", data.get("crossing", [])) if "crossing" in data else []
    area = _area(limits)
    design = tables["buffer"]["design_corner"]
    if design not in [corner["name"] for corner in corners]:
        raise SpecError(f"buffer.design_corner: '{design}' is not a corner of the limits file")
    named = [corner["name"] for corner in corners + crossings]
    mismatch = tables["buffer"]["mismatch_corners"]
    for index, name in enumerate(mismatch):
        if name not in named:
            raise SpecError(f"buffer.mismatch_corners[{index}]: '{name}' is neither a corner of "
                            f"the limits file nor a crossing")
        if mismatch.index(name) != index:
            raise SpecError(f"buffer.mismatch_corners[{index}]: '{name}' is named twice")
    if not tables["buffer"]["sigma_pct"] > 0:
        raise SpecError("buffer.sigma_pct: the tolerance must be above zero")
    if tables["budget"]["current_ma"] > tables["budget"]["current_max_ma"]:
        raise SpecError("budget.current_ma: the typical budget exceeds budget.current_max_ma")
    buffers = tables["budget"]["buffers_area_um2"]
    if buffers >= area:
        raise SpecError(f"budget.buffers_area_um2: {buffers:,.0f} um2 leaves nothing of the "
                        f"area row of {area:,.0f} um2 for the filter")

    return Spec(path=path, root=root, name=tables["block"]["name"], kit=tables["block"]["kit"],
                topology=tables["block"]["topology"], tones=tables["tones"]["frequencies"],
                supply=supply, load=tables["load"], budget=tables["budget"],
                buffer=tables["buffer"], filter=tables["filter"], corners=corners, crossings=crossings, area_um2=area,
                limits=tables["block"]["limits"])
