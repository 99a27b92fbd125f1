# -----------------------------------------------------------------------------
# sizing.py  Buffer pair and bias sized from the gm/ID tables
# -----------------------------------------------------------------------------

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from microsizer import files, ngspice
from microsizer.buffer import bias, circuit, kit, matching, model
from microsizer.buffer.devices import DeviceError, Kit

GENERATOR = "written by microsizer buffer from the gm/ID tables and the kit runs"
PREDICTION_VDD = 1.8
SERVO_VDS = 0.5

# The sizing holds the nominal current plus three sigma to the budgets, a
# bound that the worst of 40 samples stays under in all but about one draw
# in 20
GUARD_SIGMAS = 3.0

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
        "servo_gm": operating["servo_gm"],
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
            "divider_ohms": figures["ohms"]["divider"],
            "startup_ohms": figures["ohms"]["startup"],
            "load_shift": figures["load_shift"]}


# -----------------------------------------------------------------------------
# Search at the design corner
# -----------------------------------------------------------------------------

def _servo_gm(devices, tail_current):
    """Servo transconductance before the bias is sized, each input at half the
    tail with about SERVO_VDS across it and its source on vss."""
    servo = circuit.SERVO
    inputs = devices("nfet", servo["input_length"])
    vgs = inputs.vgs_for(tail_current / 2, SERVO_VDS, servo["input_width"])
    return inputs.at(vgs, SERVO_VDS, servo["input_width"])["gm"]


def _parts_at_current(devices, sizing, figures, vdd, current, tail_current, block):
    """Model parts with the pair at a given current, before the bias is sized."""
    pair = sizing["pair"]
    middle = vdd / 2
    operating = {
        "vdd": vdd,
        "pair_current": current,
        "servo_gm": _servo_gm(devices, tail_current),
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

def supplies(block):
    """Supplies of the current and headroom figures: the least, 1.8 V and the most."""
    return {"1v62": block.supply["vdd_min"], "1v8": PREDICTION_VDD,
            "1v98": block.supply["vdd_max"]}


def predict(block, sizing, tables, figures, coefficients):
    """Currents, headroom, spread and small-signal figures at every corner and crossing.

    The bandwidth, gains and margin hold the layout's summing-node allowance.
    Those under "schematic" leave it out, as the schematic benches see the
    buffers. Currents are given at the least, nominal and greatest supply,
    headroom at the least, and the spread at 1.8 V, where the current row is
    judged.
    """
    samples = block.buffer["mismatch_samples"]
    rows = []
    for corner in corners_of(block):
        name = corner["name"]
        devices = Kit(tables[name])
        passives = passives_of(figures[name], sizing)
        operating = bias.operating_point(devices, sizing, corner["vdd"], passives)
        at = {label: bias.operating_point(devices, sizing, vdd, passives)
              for label, vdd in supplies(block).items()}
        sigma, parts_of = matching.spread(devices, sizing, PREDICTION_VDD, passives,
                                          figures[name], coefficients)
        load = load_of(figures[name])
        found = {}
        for label, summing in (("layout", block.buffer["summing_farads"]), ("schematic", 0.0)):
            values = parts(devices, sizing, figures[name], operating, summing,
                           block.load["source_ohms"])
            found[label] = model.figures(values, load, block.tones)
        schematic = found["schematic"]
        nominal = at["1v8"]["idd"]
        rows.append({
            "corner": name,
            "vdd": corner["vdd"],
            "pair_current_ma": operating["pair_current"] * 1e3,
            "idd_ma": operating["idd"] * 1e3,
            **{f"idd_{label}_ma": entry["idd"] * 1e3 for label, entry in at.items()},
            **{f"pair_{label}_ma": at[label]["pair_current"] * 1e3 for label in ("1v62", "1v8")},
            **{f"reference_{label}_ua": entry["reference_current"] * 1e6
               for label, entry in at.items()},
            "idd_sigma_ma": sigma * 1e3,
            "idd_worst_ma": (nominal + matching.expected_maximum(samples) * sigma) * 1e3,
            "idd_guard_ma": (nominal + GUARD_SIGMAS * sigma) * 1e3,
            "sigma_parts_ma": {key: value * 1e3 for key, value in
                               sorted(parts_of.items(), key=lambda item: -item[1])},
            "headroom": bias.headroom(devices, sizing, at["1v62"]),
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


def area(sizing):
    """Estimated area of both buffers and the bias in um2, from their cells."""
    def device(item):
        values = item.parameters
        if item.symbol == "cap_mim_m3_1":
            return (values["W"] + 2 * MIM_SPACING) * (values["L"] + 2 * MIM_SPACING)
        if item.symbol == "res_high_po":
            return (values["W"] + RESISTOR_PITCH) * (values["L"] + RESISTOR_ENDS)
        fingers = values["nf"]
        return fingers * (values["W"] / fingers + FINGER_PITCH) * (values["L"] + FINGER_PITCH)

    counts = {circuit.BUFFER: 2, circuit.BIAS: 1}
    total = sum(counts[cell.name] * sum(device(item) for item in cell.instances)
                for cell in circuit.cells(sizing) if cell.name in counts)
    return ROUTING_FACTOR * total


def least_headroom(entries):
    """The device of least margin between VDS and VDSAT."""
    if not entries:
        raise BufferSizingError("no headroom rows to choose from")
    return min(entries, key=lambda entry: entry["margin"])


def least_by_device(rows):
    """Each device's least headroom over the corners, with the corner."""
    found = {}
    for row in rows:
        for entry in row["headroom"]:
            name = entry["device"]
            if name not in found or entry["margin"] < found[name]["margin"]:
                found[name] = dict(entry, corner=row["corner"])
    return found


def budget_failures(block, rows):
    """Headroom, low-supply and mismatch budgets that the predictions miss."""
    failed = []
    least = block.supply["vdd_min"]
    headroom = block.budget["headroom_mv"] / 1e3
    change = block.budget["low_supply_pct"] / 100
    for row in rows:
        corner = row["corner"]
        for entry in row["headroom"]:
            if entry["margin"] < headroom:
                failed.append(f"{entry['device']} at {corner} keeps "
                              f"{1e3 * entry['margin']:.1f} mV between VDS and VDSAT at "
                              f"{least:g} V, under {block.budget['headroom_mv']:g} mV")
        ratio = row["pair_1v62_ma"] / row["pair_1v8_ma"] - 1
        if abs(ratio) > change:
            failed.append(f"the pair current at {corner} moves {100 * ratio:+.1f} % from 1.8 V to "
                          f"{least:g} V, past {block.budget['low_supply_pct']:g} %")
        limits = [block.budget["current_max_ma"]]
        if corner == "tt":
            limits.append(block.budget["current_ma"])
        if row["idd_guard_ma"] > min(limits):
            failed.append(f"{corner} draws {row['idd_guard_ma']:.2f} mA at 1.8 V with "
                          f"{GUARD_SIGMAS:g} sigma of mismatch, over {min(limits):g} mA")
    return failed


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
