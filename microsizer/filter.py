# -----------------------------------------------------------------------------
# filter.py  Unit cells, counts and poles of the polyphase filter
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from microsizer import kit, model, poles

RESISTOR_MODEL = "sky130_fd_pr__res_high_po_1p41"
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CELL = "ppf8_filter"
PORTS = ["vp", "vn"] + [f"out{index}" for index in range(8)] + ["vss"]

# Body and head mismatch of res_high_po, from the kit's model file
BODY_MISMATCH = 0.0206
HEAD_MISMATCH = 0.063
HEAD_OHM_UM = 345.83

SPREADS = np.arange(1.4, 3.01, 0.05)
SIDE_STEP = 0.2


class SizingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Resistor unit
# -----------------------------------------------------------------------------

def unit_sigma(width, length, ohms_per_square=325.0):
    """Relative mismatch of one unit from the kit's body and head terms."""
    body = ohms_per_square * (length + 0.247) / width
    head = HEAD_OHM_UM / (width + 0.156)
    body_sigma = BODY_MISMATCH / math.sqrt(width * (length + 0.247)) * body
    head_sigma = HEAD_MISMATCH / math.sqrt(width + 0.156) * head
    return math.hypot(body_sigma, head_sigma) / (body + head)


def resistor_unit(spec, typical):
    """Length and value of the unit, so that the first stage is whole units.

    The resistance is linear in length, so two kit operating points fix it.
    The first stage takes the fewest parallel units whose length meets the
    square count and the unit sigma.
    """
    width = spec.filter["resistor_width"]
    short, long = 5.0, 20.0
    values = kit.resistor_ohms([(width, short), (width, long)], typical)
    slope = (values[1] - values[0]) / (long - short)
    offset = values[0] - slope * short
    target = spec.filter["first_stage_ohms"]
    for parallel in range(1, 9):
        length = round((parallel * target - offset) / slope, 2)
        if length / width < spec.filter["min_squares"]:
            continue
        if unit_sigma(width, length) > spec.filter["unit_sigma_max"]:
            continue
        ohms = kit.resistor_ohms([(width, length)], typical)[0]
        return {"model": RESISTOR_MODEL, "w": width, "l": length, "ohms": ohms,
                "sigma": unit_sigma(width, length), "first_parallel": parallel}
    raise SizingError("filter.first_stage_ohms: no unit of 1 to 8 in parallel meets "
                      "the square count and the unit sigma")


def arrangement(ohms, unit_ohms):
    """Series and parallel unit counts nearest a resistance."""
    ratio = ohms / unit_ohms
    if ratio >= 1.0:
        return {"series": max(1, round(ratio)), "parallel": 1}
    return {"series": 1, "parallel": max(1, round(1.0 / ratio))}


def arranged_ohms(counts, unit_ohms):
    return unit_ohms * counts["series"] / counts["parallel"]


# -----------------------------------------------------------------------------
# Capacitor unit
# -----------------------------------------------------------------------------

def capacitor_law(typical):
    """C = k (side + d)^2 for a square MiM unit, fitted to two kit runs."""
    small, large = 4.0, 10.0
    first = kit.capacitor_farads(small, small, typical)
    second = kit.capacitor_farads(large, large, typical)
    root_first, root_second = math.sqrt(first), math.sqrt(second)
    scale = ((root_second - root_first) / (large - small)) ** 2
    offset = root_first / math.sqrt(scale) - small
    return lambda side: scale * (side + offset) ** 2


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def _phase_nets(prefix, count):
    return [f"{prefix}_{index}" for index in range(count)]


def stages(topology, resistors, capacitor_units, neighbour_units):
    """Stage list of the sizing file for a topology and its unit counts."""
    first_inputs = ["vp", "vp", "vn", "vn"]
    a1, a2 = _phase_nets("a1", 4), _phase_nets("a2", 4)
    outs = [f"out{index}" for index in range(8)]
    doubled = [a2[index // 2] for index in range(8)]
    result = [
        {"name": "a1", "kind": "rc", "inputs": first_inputs, "outputs": a1,
         "resistor": resistors[0], "capacitor": {"units": capacitor_units[0], "shift": 1}},
        {"name": "a2", "kind": "rc", "inputs": a1, "outputs": a2,
         "resistor": resistors[1], "capacitor": {"units": capacitor_units[1], "shift": 1}},
    ]
    if topology == "interpolating":
        b1 = _phase_nets("b1", 8)
        result += [
            {"name": "b1", "kind": "interpolating", "inputs": doubled, "outputs": b1,
             "resistor": {"series": neighbour_units[0], "parallel": 1},
             "neighbour": {"series": neighbour_units[1], "parallel": 1}},
            {"name": "b2", "kind": "rc", "inputs": b1, "outputs": outs,
             "resistor": resistors[2], "capacitor": {"units": capacitor_units[2], "shift": 2}},
        ]
    else:
        b1 = _phase_nets("b1", 8)
        result += [
            {"name": "b1", "kind": "rc", "inputs": doubled, "outputs": b1,
             "resistor": resistors[2], "capacitor": {"units": capacitor_units[2], "shift": 1}},
            {"name": "b2", "kind": "rc", "inputs": b1, "outputs": outs,
             "resistor": resistors[3], "capacitor": {"units": capacitor_units[3], "shift": 1}},
        ]
    return result


def _worst(sizing, spec, corners):
    table = model.corner_figures(sizing, spec.tones, corners, load=spec.load["capacitance"],
                                 unit_wiring=spec.filter["unit_wiring"])
    error = max(figures["err_deg"] for figures in table.values())
    spread = max(figures["spread_db"] for figures in table.values())
    return error, spread


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

def choose(candidates, phase_budget, spread_budget):
    """Fewest capacitor units within the topology budget, else the least error.

    Returns the candidate and whether it meets the budget.
    """
    if not candidates:
        raise SizingError("no filter candidate to choose from")
    meeting = [item for item in candidates
               if item["err_deg"] <= phase_budget and item["spread_db"] <= spread_budget]
    if meeting:
        return min(meeting, key=lambda item: (item["units"], item["err_deg"])), True
    return min(candidates, key=lambda item: (item["err_deg"], item["units"])), False


def rc_span(spec, factors):
    """Least and greatest RC factor of the kit over the corners and crossings.

    The span must lie within the one that the specification states.
    """
    names = [corner["name"] for corner in spec.corners + spec.crossings]
    missing = [name for name in names if name not in factors]
    if missing:
        raise SizingError(f"no RC factor for corner {missing[0]}")
    values = {name: factors[name]["resistor"] * factors[name]["capacitor"] for name in names}
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    low, high = spec.filter["rc_span"]
    if values[least] < low:
        raise SizingError(f"filter.rc_span: corner {least} has RC factor {values[least]:.3f}, "
                          f"below {low}")
    if values[greatest] > high:
        raise SizingError(f"filter.rc_span: corner {greatest} has RC factor "
                          f"{values[greatest]:.3f}, above {high}")
    return values[least], values[greatest]


def size(spec, factors=None, run_folder="build/kit"):
    """Size the filter of a specification; returns the sizing dictionary."""
    typical = dict(spec.corners[0], name="typical", process="tt", temp=27.0, res="typ", cap="typ")
    resistor = resistor_unit(spec, typical)
    law = capacitor_law(typical)
    if factors is None:
        factors = kit.rc_factors((resistor["w"], resistor["l"]), (7.0, 7.0),
                                 spec.corners + spec.crossings, folder=run_folder)
    rc_low, rc_high = rc_span(spec, factors)
    for corner in spec.corners:
        factors[corner["name"]]["body_farads"] = kit.resistor_body_farads(
            resistor["w"], resistor["l"], corner, folder=Path(run_folder) / f"body_{corner['name']}")
    resistor["body_farads"] = kit.resistor_body_farads(resistor["w"], resistor["l"], typical,
                                                       folder=Path(run_folder) / "body_typical")
    corners = [dict(corner, resistor_factor=factors[corner["name"]]["resistor"],
                    capacitor_factor=factors[corner["name"]]["capacitor"],
                    body_farads=factors[corner["name"]]["body_farads"])
               for corner in spec.corners]

    ratio = spec.filter["stage_ratio"]
    first = resistor["ohms"] / resistor["first_parallel"]
    reference = spec.topology == "reference"
    rc_stages = 4 if reference else 3
    targets = [first * (1.0 if reference else ratio ** index) for index in range(rc_stages)]
    resistors = [arrangement(ohms, resistor["ohms"]) for ohms in targets]
    impedances = [arranged_ohms(counts, resistor["ohms"]) for counts in resistors]
    neighbour = [int(value) for value in spec.filter["neighbour_units"]]
    low, high = spec.filter["capacitor_sides"]
    sides = np.arange(low, high + 1e-9, SIDE_STEP)

    candidates = []
    for spread in SPREADS:
        grid = poles.centred(spec.tones[0], spec.tones[-1], rc_low, rc_high, rc_stages, spread)
        values = poles.capacitors(impedances, grid)
        for side in sides:
            unit = law(side)
            drawn = unit + spec.filter["unit_wiring"]
            counts = [max(1, round(value / drawn)) for value in values]
            sizing = _sizing(spec, resistor, side, unit, stages(spec.topology, resistors, counts,
                                                                neighbour))
            error, amplitude = _worst(sizing, spec, corners)
            total = sum(count * (4 if index < 2 else 8) for index, count in enumerate(counts))
            candidates.append({"spread": float(spread), "side": round(float(side), 2),
                               "counts": counts, "units": total, "err_deg": error,
                               "spread_db": amplitude, "poles_hz": grid})

    chosen, meeting = choose(candidates, spec.budget["phase_deg"], spec.budget["spread_db"])

    side = chosen["side"]
    unit = kit.capacitor_farads(side, side, typical)
    sizing = _sizing(spec, resistor, side, unit, stages(spec.topology, resistors,
                                                        chosen["counts"], neighbour))
    error, amplitude = _worst(sizing, spec, corners)
    sizing["choice"] = {
        "topology": spec.topology,
        "rc_span": [rc_low, rc_high],
        "pole_spread": chosen["spread"],
        "poles_hz": chosen["poles_hz"],
        "stage_ohms": impedances,
        "capacitor_units": chosen["counts"],
        "total_capacitor_units": chosen["units"],
        "meets_budget": meeting,
        "predicted_err_deg": error,
        "predicted_spread_db": amplitude,
        "corner_factors": factors,
    }
    return sizing


def _sizing(spec, resistor, side, unit, stage_list):
    return {
        "cell": CELL,
        "ports": PORTS,
        "resistor_unit": {key: resistor[key]
                          for key in ("model", "w", "l", "ohms", "sigma", "body_farads")},
        "capacitor_unit": {"model": CAPACITOR_MODEL, "w": side, "l": side, "farads": unit,
                           "wiring_farads": spec.filter["unit_wiring"]},
        "stages": stage_list,
    }


def write(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing, indent=1) + "\n")
    return path
