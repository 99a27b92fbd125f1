# -----------------------------------------------------------------------------
# sizing.py  Buffer pair and bias sized from the gm/ID tables
# -----------------------------------------------------------------------------

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from microsizer import files, ngspice
from microsizer.buffer import bias, circuit, kit, model
from microsizer.buffer.devices import DeviceError, Kit

GENERATOR = "written by microsizer buffer from the gm/ID tables and the kit runs"
PREDICTION_VDD = 1.8
SERVO_VDS = 0.5

# Finger counts tried for the pair: the nfet, and the pfet as a multiple of it.
# The pfet must carry at least PFET_SHARE of the pair's gm at the design
# corner, so that the half-width pfet fault takes most of the gain with it.
NFET_FINGERS = (3, 4, 5, 6)
PFET_MULTIPLES = (3, 4, 5, 6, 7, 8)
PFET_SHARE = 0.55

# Bisection bounds of the pair current and of the reference resistor length
CURRENT_RANGE = (0.2e-3, 4e-3)
RESISTOR_RANGE = (2.0, 200.0)
STEPS = 40
LENGTH_GRID = 0.01

# Area estimate: MiM plates keep capm.11 clear of other metal 3, devices and
# resistors take a fixed pitch, and wiring and wells add the routing factor
MIM_SPACING = 1.34
FINGER_PITCH = 1.0
RESISTOR_PITCH = 1.2
RESISTOR_ENDS = 2.2
ROUTING_FACTOR = 1.6


class BufferSizingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Small-signal parts at a bias
# -----------------------------------------------------------------------------

def parts(devices, sizing, figures, operating, summing_farads, source_ohms):
    """Element values of model.py for one corner's kit figures and bias."""
    pair = sizing["pair"]
    length = pair["length"]
    middle = operating["vdd"] / 2
    current = operating["pair_current"]
    found = {}
    for kind, count, vgs in (("pfet", pair["pfet_fingers"], operating["vsg_pfet"]),
                             ("nfet", pair["nfet_fingers"], operating["vgs_nfet"])):
        width = circuit.width(count)
        values = devices(kind, length).at(vgs, middle, width)
        values["cgd"] = figures["cgd_per_um"][kind] * width
        found[kind] = values

    # Each input of the servo carries half its tail, about SERVO_VDS across it
    servo = circuit.SERVO
    inputs = devices("nfet", servo["input_length"])
    vgs = inputs.vgs_for(operating["tail_current"] / 2, SERVO_VDS, servo["input_width"])
    servo_gm = inputs.at(vgs, SERVO_VDS, servo["input_width"])["gm"]

    unit = figures["ohms"]["unit"]
    series, parallel = sizing["feedback_series"], sizing["feedback_parallel"]
    resistor = unit * series / parallel
    body = figures["body_farads"] * series * parallel
    return {
        "source_ohms": source_ohms,
        "input_ohms": resistor,
        "feedback_ohms": resistor,
        "input_body_farads": body,
        "feedback_body_farads": body,
        "summing_farads": summing_farads,
        "coupling_farads": figures["coupling_farads"],
        "gate_ohms": figures["ohms"]["gate"],
        "servo_gm": servo_gm,
        "pfet": found["pfet"],
        "nfet": found["nfet"],
        "pair_current": current,
    }


def load_of(figures):
    entry = figures["load"]
    return kit.Load(entry["hertz"], entry["conductance"], entry["farads"])


def passives_of(figures, sizing):
    return {"reference_ohms": kit.reference_ohms(figures, sizing["bias"]["resistor_length"]),
            "gate_ohms": figures["ohms"]["gate"],
            "divider_ohms": figures["ohms"]["divider"]}


# -----------------------------------------------------------------------------
# Search at the design corner
# -----------------------------------------------------------------------------

def _parts_at_current(devices, sizing, figures, vdd, current, tail_current, block):
    """Model parts with the pair at a given current, before the bias is sized."""
    pair = sizing["pair"]
    middle = vdd / 2
    operating = {
        "vdd": vdd,
        "pair_current": current,
        "tail_current": tail_current,
        "vsg_pfet": devices("pfet", pair["length"]).vgs_for(
            current, middle, circuit.width(pair["pfet_fingers"])),
        "vgs_nfet": devices("nfet", pair["length"]).vgs_for(
            current, middle, circuit.width(pair["nfet_fingers"])),
    }
    return parts(devices, sizing, figures, operating, block.buffer["summing_farads"],
                 block.load["source_ohms"])


def _at_current(devices, sizing, figures, vdd, current, tail_current, block):
    values = _parts_at_current(devices, sizing, figures, vdd, current, tail_current, block)
    return model.margin(values, load_of(figures))


def pfet_share(values):
    return values["pfet"]["gm"] / (values["pfet"]["gm"] + values["nfet"]["gm"])


def least_current(devices, sizing, figures, vdd, tail_current, block):
    """Least pair current whose gain at 500 MHz keeps the margin, by bisection."""
    target = block.buffer["margin_db"]

    def margin(current):
        try:
            return _at_current(devices, sizing, figures, vdd, current, tail_current,
                               block)["margin_db"]
        except (DeviceError, model.ModelError):
            return None

    low, high = CURRENT_RANGE
    top = margin(high)
    if top is None or top < target:
        return None
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        found = margin(middle)
        if found is not None and found >= target:
            high = middle
        else:
            low = middle
    return high


def solve_resistor(devices, sizing, figures, vdd, current):
    """Reference resistor length that gives the pair current at the design corner."""
    def pair_current(length):
        trial = dict(sizing, bias=dict(sizing["bias"], resistor_length=length))
        return bias.operating_point(devices, trial, vdd, passives_of(figures, trial))[
            "pair_current"]

    low, high = RESISTOR_RANGE
    if not pair_current(high) < current < pair_current(low):
        raise BufferSizingError(f"no reference resistor of {low:g} to {high:g} um gives "
                                f"{current * 1e3:.3f} mA in the pair")
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        if pair_current(middle) > current:
            low = middle
        else:
            high = middle
    return round(math.floor(0.5 * (low + high) / LENGTH_GRID) * LENGTH_GRID, 6)


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

def base(filter_sizing):
    """Every choice of the sizing that does not depend on the search."""
    unit = filter_sizing["resistor_unit"]
    return {
        "feedback_unit": {"model": unit["model"], "w": unit["w"], "l": unit["l"]},
        "feedback_series": circuit.FEEDBACK_SERIES,
        "feedback_parallel": circuit.FEEDBACK_PARALLEL,
        "coupling_side": circuit.COUPLING_SIDE,
        "compensation_side": circuit.COMPENSATION_SIDE,
        "bypass_side": circuit.BYPASS_SIDE,
        "pair": {"length": circuit.PAIR_LENGTH, "pfet_fingers": 0, "nfet_fingers": 0},
        "bias": {"resistor_length": 0.0, "replica_pfet_fingers": 0},
    }


def corners_of(block):
    return block.corners + block.crossings


def kit_runs(block, filter_sizing, sizing, folder):
    """Kit figures of every corner and crossing, a run each."""
    corners = corners_of(block)
    folder = Path(folder)
    workers = max(1, min(ngspice.cpus(), len(corners)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner["name"]: pool.submit(kit.run, corner, corner["vdd"], filter_sizing,
                                               sizing, folder / f"buffer_{corner['name']}")
                   for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def size(block, filter_sizing, tables, figures):
    """Pair fingers at the least current that keeps the margin, then the reference."""
    design = block.buffer["design_corner"]
    corner = next(entry for entry in corners_of(block) if entry["name"] == design)
    vdd = corner["vdd"]
    devices = Kit(tables[design])
    sizing = base(filter_sizing)

    # Servo tails do not depend on the pair, so one bias point gives them
    probe = dict(sizing, pair=dict(sizing["pair"], pfet_fingers=4, nfet_fingers=1),
                 bias={"resistor_length": 20.0, "replica_pfet_fingers": 4})
    tail = bias.operating_point(devices, probe, vdd, passives_of(figures[design], probe))[
        "tail_current"]

    trials = []
    for nfet in NFET_FINGERS:
        for multiple in PFET_MULTIPLES:
            trial = dict(sizing, pair=dict(sizing["pair"], nfet_fingers=nfet,
                                           pfet_fingers=nfet * multiple))
            current = least_current(devices, trial, figures[design], vdd, tail, block)
            if current is None:
                continue
            share = pfet_share(_parts_at_current(devices, trial, figures[design], vdd, current,
                                                 tail, block))
            trials.append((current, nfet * (multiple + 1), nfet, multiple, share))
    allowed = [entry for entry in trials if entry[4] >= PFET_SHARE]
    if not allowed:
        raise BufferSizingError(f"no pair of {NFET_FINGERS} nfet fingers keeps "
                                f"{block.buffer['margin_db']:g} dB at 500 MHz at {design} with "
                                f"the pfet carrying {PFET_SHARE:g} of the gm")
    current, _, nfet, multiple, _ = min(allowed)
    sizing["pair"].update(nfet_fingers=nfet, pfet_fingers=nfet * multiple)
    sizing["bias"]["replica_pfet_fingers"] = multiple
    sizing["bias"]["resistor_length"] = solve_resistor(devices, sizing, figures[design], vdd,
                                                       current)
    sizing["search"] = [{"nfet_fingers": entry[2], "pfet_fingers": entry[2] * entry[3],
                         "current_ma": entry[0] * 1e3, "pfet_share": entry[4]}
                        for entry in sorted(trials)]
    return sizing


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

def predict(block, sizing, tables, figures):
    """Currents and small-signal figures at every corner and crossing.

    The bandwidth, gains and margin hold the layout's summing-node allowance.
    Those under "schematic" leave it out, as the schematic benches see the
    buffers.
    """
    rows = []
    for corner in corners_of(block):
        name = corner["name"]
        devices = Kit(tables[name])
        passives = passives_of(figures[name], sizing)
        operating = bias.operating_point(devices, sizing, corner["vdd"], passives)
        at_row = bias.operating_point(devices, sizing, PREDICTION_VDD, passives)
        load = load_of(figures[name])
        found = {}
        for label, summing in (("layout", block.buffer["summing_farads"]), ("schematic", 0.0)):
            values = parts(devices, sizing, figures[name], operating, summing,
                           block.load["source_ohms"])
            found[label] = model.figures(values, load, block.tones)
        schematic = found["schematic"]
        rows.append({
            "corner": name,
            "vdd": corner["vdd"],
            "pair_current_ma": operating["pair_current"] * 1e3,
            "idd_ma": operating["idd"] * 1e3,
            "idd_1v8_ma": at_row["idd"] * 1e3,
            "reference_ua": operating["reference_current"] * 1e6,
            "vbp": operating["vbp"],
            "vbn": operating["vbn"],
            "pfet_gm_ms": values["pfet"]["gm"] * 1e3,
            "nfet_gm_ms": values["nfet"]["gm"] * 1e3,
            "servo_gm_us": values["servo_gm"] * 1e6,
            "pfet_share": pfet_share(values),
            **found["layout"],
            "schematic": {key: schematic[key] for key in ("bw_mhz", "gain_db", "gain_500_db",
                                                          "margin_db")},
        })
    return rows


def area(sizing, figures):
    """Estimated area of both buffers and the bias in um2."""
    def mim(side):
        return (side + 2 * MIM_SPACING) ** 2

    def resistor(width, length):
        return (width + RESISTOR_PITCH) * (length + RESISTOR_ENDS)

    def fet(count, length):
        return count * (circuit.FINGER_UM + FINGER_PITCH) * (length + FINGER_PITCH)

    pair = sizing["pair"]
    unit = sizing["feedback_unit"]
    units = 2 * sizing["feedback_series"] * sizing["feedback_parallel"]
    gate = resistor(circuit.GATE_RESISTOR["width"], circuit.GATE_RESISTOR["length"])
    buffer = (2 * mim(sizing["coupling_side"]) + units * resistor(unit["w"], unit["l"])
              + 2 * gate + fet(pair["pfet_fingers"], pair["length"])
              + fet(pair["nfet_fingers"], pair["length"]) + 5 * fet(1, 2.0))
    reference = circuit.REFERENCE
    bias_area = (mim(sizing["compensation_side"]) + mim(sizing["bypass_side"]) + gate
                 + 2 * resistor(circuit.DIVIDER["width"], circuit.DIVIDER["length"])
                 + resistor(reference["resistor_width"], sizing["bias"]["resistor_length"])
                 + fet(reference["fingers"] * (1 + reference["ratio"]) + circuit.FEED_FINGERS
                       + sizing["bias"]["replica_pfet_fingers"], reference["length"])
                 + fet(6, 1.0) + 8 * fet(1, 2.0))
    return ROUTING_FACTOR * (2 * buffer + bias_area)


# -----------------------------------------------------------------------------
# Sizing file
# -----------------------------------------------------------------------------

KEYS = ("generator", "feedback_unit", "feedback_series", "feedback_parallel", "coupling_side",
        "compensation_side", "bypass_side", "pair", "bias", "search", "figures", "predicted",
        "area_um2")


def write(sizing, path):
    return files.write_text(Path(path), json.dumps(dict(sizing, generator=GENERATOR),
                                                   indent=1) + "\n")


def read(path):
    """Buffer sizing file, read strictly."""
    path = Path(path)
    if not path.is_file():
        raise BufferSizingError(f"{path}: buffer sizing not found, run `microsizer buffer` first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BufferSizingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise BufferSizingError(f"{path}: expected a table")
    missing = [key for key in KEYS if key not in data]
    unknown = [key for key in data if key not in KEYS]
    if missing or unknown:
        raise BufferSizingError(f"{path}: missing {', '.join(missing) or 'nothing'}, unknown "
                                f"{', '.join(unknown) or 'nothing'}")
    for group, fields in (("pair", ("length", "pfet_fingers", "nfet_fingers")),
                          ("bias", ("resistor_length", "replica_pfet_fingers"))):
        for field in fields:
            value = data[group].get(field) if isinstance(data[group], dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise BufferSizingError(f"{path}: {group}.{field} is {value!r}, not a "
                                        f"positive number")
    return data
