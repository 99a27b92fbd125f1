# -----------------------------------------------------------------------------
# search.py  Unit cells, counts and poles of the polyphase filter
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from microsizer import files
from microsizer.filter import layout, model, netlist, poles
from microsizer.filter.layout import units as units_layout
from microsizer.kit import passives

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


class SpanError(SizingError):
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


def resistor_unit(spec, typical, folder):
    """Length and value of the unit, so that the first stage is whole units.

    The resistance is linear in length, so two kit operating points fix it.
    The first stage takes the fewest parallel units whose length meets the
    square count and the unit sigma.
    """
    width = spec.filter["resistor_width"]
    short, long = 5.0, 20.0
    values = passives.resistor_ohms([(width, short), (width, long)], typical,
                                    folder=Path(folder) / "resistor_law")
    slope = (values[1] - values[0]) / (long - short)
    offset = values[0] - slope * short
    target = spec.filter["first_stage_ohms"]
    for parallel in range(1, 9):
        length = round((parallel * target - offset) / slope, 2)
        if length / width < spec.filter["min_squares"]:
            continue
        if unit_sigma(width, length) > spec.filter["unit_sigma_max"]:
            continue
        ohms = passives.resistor_ohms([(width, length)], typical,
                                      folder=Path(folder) / "resistor")[0]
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
# Area of the devices
# -----------------------------------------------------------------------------

def device_area(resistor, side, stage_list):
    """Footprint of every resistor and capacitor unit, dummies and routing left out."""
    resistors = capacitors = 0
    for stage in stage_list:
        resistors += sum(series * parallel for *_, series, parallel in netlist.strings(stage))
        capacitors += sum(units for *_, units in netlist.capacitors(stage))
    return (resistors * units_layout.resistor_footprint(resistor["w"], resistor["l"])
            + capacitors * units_layout.capacitor_footprint(side))


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------

def cell_box(sizing):
    """Bounding box of the cell that the layout step draws from a sizing.

    The layout generator's floorplan is worked out without Magic. Sides are
    rounded to the nanometre grid of the GDS.
    """
    try:
        _, summary = layout.floorplan(sizing)
    except layout.LayoutError as error:
        raise SizingError(f"the filter cell cannot be drawn: {error}") from None
    width, height = round(summary["width"], 3), round(summary["height"], 3)
    return {"cell_width_um": width, "cell_height_um": height, "cell_area_um2": width * height}


def cell_bound(spec):
    """Area left to the filter cell, and where it comes from."""
    buffers = spec.budget["buffers_area_um2"]
    origin = (f"the area row of {spec.area_um2:,.0f} um2 in {spec.limits} less "
              f"budget.buffers_area_um2 of {buffers:,.0f} um2")
    return spec.area_um2 - buffers, origin


def _box_text(box):
    return (f"{box['cell_width_um']:.2f} x {box['cell_height_um']:.2f} um = "
            f"{box['cell_area_um2']:,.0f} um2")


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
                                 unit_wiring=sizing["capacitor_unit"]["wiring_farads"])
    error = max(figures["err_deg"] for figures in table.values())
    spread = max(figures["spread_db"] for figures in table.values())
    return error, spread


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

def _meets(candidate, phase_budget, spread_budget):
    return candidate["err_deg"] <= phase_budget and candidate["spread_db"] <= spread_budget


def ranked(candidates, phase_budget, spread_budget):
    """Candidates in order of preference.

    Those within the topology budget come first by fewest capacitor units,
    then the others by least error.
    """
    meeting = [item for item in candidates if _meets(item, phase_budget, spread_budget)]
    others = [item for item in candidates if not _meets(item, phase_budget, spread_budget)]
    return (sorted(meeting, key=lambda item: (item["units"], item["err_deg"]))
            + sorted(others, key=lambda item: (item["err_deg"], item["units"])))


def choose(candidates, phase_budget, spread_budget):
    """Fewest capacitor units within the topology budget, else the least error.

    Returns the candidate and whether it meets the budget.
    """
    if not candidates:
        raise SizingError("no filter candidate to choose from")
    chosen = ranked(candidates, phase_budget, spread_budget)[0]
    return chosen, _meets(chosen, phase_budget, spread_budget)


def choose_cell(candidates, phase_budget, spread_budget, bound, box, origin="the bound"):
    """The preferred candidate whose drawn cell fits within bound.

    box(candidate) predicts the cell. It is called in order of preference
    and only until a cell fits, because a floorplan takes 20 to 50 ms. A
    candidate whose devices alone exceed the bound is passed over without
    one, as the devices take disjoint parts of the cell.
    Returns the candidate, whether it meets the budget, and its cell.
    """
    if not candidates:
        raise SizingError("no filter candidate to choose from")

    # Where some candidates meet the topology budget, only they are tried, so
    # that a refusal names the area rather than a budget that others meet.
    order = ranked(candidates, phase_budget, spread_budget)
    order = [item for item in order if _meets(item, phase_budget, spread_budget)] or order
    smallest, predicted, over, undrawn = None, 0, 0, {}
    for index, candidate in enumerate(order):
        if candidate["area_um2"] > bound:
            over += 1
            continue
        try:
            found = box(candidate)
        except SizingError as error:
            undrawn[index] = str(error)
            continue
        if found["cell_area_um2"] <= bound:
            return candidate, _meets(candidate, phase_budget, spread_budget), found
        predicted += 1
        if smallest is None or found["cell_area_um2"] < smallest["cell_area_um2"]:
            smallest = found

    # the preferred cell is predicted anyway, so that the refusal names a box
    label = (f"the smallest of {predicted} predicted filter cells" if predicted > 1
             else "the one predicted filter cell")
    if smallest is None:
        label = "the preferred filter cell"
        for index, candidate in enumerate(order):
            if index in undrawn:
                continue
            try:
                smallest = box(candidate)
                break
            except SizingError as error:
                undrawn[index] = str(error)
        else:
            raise SizingError(f"none of the {len(order)} filter candidates can be drawn, so no "
                              f"cell area is predicted ({next(iter(undrawn.values()))})")
    message = (f"{label} is predicted at {_box_text(smallest)}, over the bound of "
               f"{bound:,.0f} um2 ({origin})")
    if over:
        share = f"all {over}" if over == len(order) else f"{over} of the {len(order)}"
        message += f", and {share} candidates exceed it in devices alone"
    if undrawn:
        message += f", and {len(undrawn)} cannot be drawn ({next(iter(undrawn.values()))})"
    raise SizingError(message + "; no sizing is written")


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
        raise SpanError(f"filter.rc_span: corner {least} has RC factor {values[least]:.3f}, "
                        f"below {low}")
    if values[greatest] > high:
        raise SpanError(f"filter.rc_span: corner {greatest} has RC factor "
                        f"{values[greatest]:.3f}, above {high}")
    return values[least], values[greatest]


def _locked_corners(spec, factors, body):
    """Locked corners with the R, C and resistor body factors of one unit side."""
    return [dict(corner, resistor_factor=factors[corner["name"]]["resistor"],
                 capacitor_factor=factors[corner["name"]]["capacitor"],
                 body_farads=body[corner["name"]])
            for corner in spec.corners]


def fit_sides(spec):
    """Three MiM sides that fix the kit's capacitor law over the search range."""
    low, high = spec.filter["capacitor_sides"]
    return (low, (low + high) / 2, high)


def size(spec, folder, factors=None, cell=True):
    """Size the filter of a specification; returns the sizing dictionary.

    Candidates whose devices alone exceed the area row are dropped, and a
    unit side whose RC span over the corners leaves the stated span is not
    tried. With cell, the chosen candidate is the preferred one whose drawn
    cell fits the bound of cell_bound(). choice.meets_budget tells whether
    the topology budget is met.
    """
    folder = Path(folder)
    typical = dict(spec.corners[0], name="typical", process="tt", temp=27.0, res="typ", cap="typ")
    resistor = resistor_unit(spec, typical, folder)
    if factors is None:
        factors = passives.rc_factors((resistor["w"], resistor["l"]), fit_sides(spec),
                                      spec.corners + spec.crossings, folder=folder)
    body = {corner["name"]: passives.resistor_body_farads(resistor["w"], resistor["l"], corner,
                                                          folder=folder / f"body_{corner['name']}")
            for corner in spec.corners}
    resistor["body_farads"] = passives.resistor_body_farads(resistor["w"], resistor["l"], typical,
                                                            folder=folder / "body_typical")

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

    candidates, outside, oversized = [], [], []
    for side in sides:
        side = round(float(side), 2)
        at_side = passives.at_side(factors, side)
        try:
            rc_low, rc_high = rc_span(spec, at_side)
        except SpanError as error:
            outside.append(f"{side} um ({error})")
            continue
        corners = _locked_corners(spec, at_side, body)
        unit = passives.capacitor_farads_at(factors[spec.corners[0]["name"]]["reference_fit"], side)
        wiring = units_layout.mim_wiring(side)
        for spread in SPREADS:
            grid = poles.centred(spec.tones[0], spec.tones[-1], rc_low, rc_high, rc_stages,
                                 spread)
            values = poles.capacitors(impedances, grid)
            counts = [max(1, round(value / (unit + wiring))) for value in values]
            stage_list = stages(spec.topology, resistors, counts, neighbour)
            area = device_area(resistor, side, stage_list)
            if area > spec.area_um2:
                oversized.append(area)
                continue
            sizing = _sizing(resistor, side, unit, wiring, stage_list)
            error, amplitude = _worst(sizing, spec, corners)
            total = sum(count * (4 if index < 2 else 8) for index, count in enumerate(counts))
            candidates.append({"spread": float(spread), "side": side, "counts": counts,
                               "units": total, "area_um2": area, "err_deg": error,
                               "spread_db": amplitude, "poles_hz": grid,
                               "rc_span": [rc_low, rc_high], "sizing": sizing})
    if not candidates:
        if oversized:
            raise SizingError(f"the devices alone take at least {min(oversized):,.0f} um2, "
                              f"over the area row of {spec.area_um2:,.0f} um2")
        raise SizingError("filter.capacitor_sides: no side keeps the RC span within "
                          f"filter.rc_span, {'; '.join(outside[:2])}")

    budgets = spec.budget["phase_deg"], spec.budget["spread_db"]
    if cell:
        bound, origin = cell_bound(spec)
        chosen, meeting, box = choose_cell(candidates, *budgets, bound,
                                           lambda item: cell_box(item["sizing"]), origin)
    else:
        chosen, meeting = choose(candidates, *budgets)

    side = chosen["side"]
    unit = passives.capacitor_farads(side, side, typical, folder=folder / "capacitor_typical")
    at_side = passives.at_side(factors, side)
    sizing = _sizing(resistor, side, unit, units_layout.mim_wiring(side),
                     stages(spec.topology, resistors, chosen["counts"], neighbour))
    error, amplitude = _worst(sizing, spec, _locked_corners(spec, at_side, body))
    corner_factors = {}
    for name, entry in at_side.items():
        corner_factors[name] = {key: entry[key] for key in ("resistor", "capacitor", "rc",
                                                            "ohms", "farads")}
        if name in body:
            corner_factors[name]["body_farads"] = body[name]
    sizing["choice"] = {
        "topology": spec.topology,
        "rc_span": chosen["rc_span"],
        "pole_spread": chosen["spread"],
        "poles_hz": chosen["poles_hz"],
        "stage_ohms": impedances,
        "capacitor_units": chosen["counts"],
        "total_capacitor_units": chosen["units"],
        "device_area_um2": chosen["area_um2"],
        "sides_outside_rc_span": len(outside),
        "meets_budget": meeting,
        "predicted_err_deg": error,
        "predicted_spread_db": amplitude,
        "corner_factors": corner_factors,
    }
    if cell:
        sizing["choice"].update(box)
    return sizing


def require_budget(sizing, spec):
    """Stop with the best figures when the chosen filter misses the topology budget."""
    choice = sizing["choice"]
    if choice["meets_budget"]:
        return
    raise SizingError(
        f"the best filter misses the topology budget: {choice['predicted_err_deg']:.2f} deg "
        f"(budget {spec.budget['phase_deg']:g}) and {choice['predicted_spread_db']:.2f} dB "
        f"(budget {spec.budget['spread_db']:g}), {choice['total_capacitor_units']} MiM units "
        f"of {sizing['capacitor_unit']['w']:g} um at pole spread {choice['pole_spread']:.2f}; "
        "no sizing is written")


def _sizing(resistor, side, unit, wiring, stage_list):
    return {
        "cell": CELL,
        "ports": PORTS,
        "resistor_unit": {key: resistor[key]
                          for key in ("model", "w", "l", "ohms", "sigma", "body_farads")},
        "capacitor_unit": {"model": CAPACITOR_MODEL, "w": side, "l": side, "farads": unit,
                           "wiring_farads": wiring},
        "stages": stage_list,
    }


def write(sizing, path):
    return files.write_text(path, json.dumps(sizing, indent=1) + "\n")
