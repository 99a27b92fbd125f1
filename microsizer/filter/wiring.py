# -----------------------------------------------------------------------------
# wiring.py  Extracted wiring across MiM units against the unit side
# -----------------------------------------------------------------------------

import copy
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

from microsizer import files
from microsizer.filter import layout, netlist, parasitics
from microsizer.filter import sizing as sizing_file
from microsizer.kit import passives

CONFIG    = "signoff/ppf8.toml"
EXTRACTED = "build/extracted/{cell}.spice"
NETLIST   = "build/netlist/{cell}.spice"
LAYOUT    = "build/layout"
TYPICAL   = {"name": "typical", "process": "tt", "temp": 27.0, "res": "typ", "cap": "typ"}

# The per-unit figure scatters by a few hundredths of a fF from one side to
# the next, which two sides closer than this would turn into the slope.
MIN_SPAN = 1.0

FORMS = {
    "perimeter": lambda side: side,
    "area":      lambda side: side * side,
}


class WiringError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def groups(extracted, sizing):
    """Extracted capacitance between the plates of every capacitor group.

    Returns one dict per group (stage, arm, top, bottom, units, farads, shared).
    A shared group has its bottom plate on the start net of a resistor string of
    the same arm, where the extracted value holds that string's wiring as well.
    """
    try:
        sizing_file.check(sizing)
    except sizing_file.SizingFileError as error:
        raise WiringError(f"sizing: {error}") from None
    try:
        pairs = parasitics.read(extracted, sizing["cell"])
    except parasitics.ParasiticsError as error:
        raise WiringError(str(error)) from None

    found = []
    for stage in sizing["stages"]:
        name = stage["name"]
        starts = {}
        for label, start, *_ in netlist.strings(stage):
            starts.setdefault(label.rstrip("mp"), set()).add(start)
        for label, top, bottom, units in netlist.capacitors(stage):
            key = tuple(sorted((top, bottom)))
            if key not in pairs:
                raise WiringError(f"{extracted}: no capacitance between {top} and {bottom} "
                                  f"(stage {name}, arm {label})")
            found.append({"stage": name, "arm": label, "top": top, "bottom": bottom,
                          "units": units, "farads": pairs[key],
                          "shared": bottom in starts.get(label, set())})
    if not found:
        raise WiringError("the sizing has no capacitor groups")
    return found


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def unit_fit(found):
    """Line farads = fixed + per_unit * units through the groups that are not shared.

    Also returns the plain ratio of farads to units, which is the form that the
    nodal model takes, and the group furthest from the line.
    """
    kept = [item for item in found if not item["shared"]]
    counts = {item["units"] for item in kept}
    if len(counts) < 2:
        raise WiringError(f"the fit needs groups of two unit counts or more, "
                          f"found {sorted(counts)}")

    size = len(kept)
    mean_units = sum(item["units"] for item in kept) / size
    mean_farads = sum(item["farads"] for item in kept) / size
    spread = sum((item["units"] - mean_units) ** 2 for item in kept)
    per_unit = sum((item["units"] - mean_units) * (item["farads"] - mean_farads)
                   for item in kept) / spread
    fixed = mean_farads - per_unit * mean_units

    residuals = [item["farads"] - fixed - per_unit * item["units"] for item in kept]
    worst = max(range(size), key=lambda index: abs(residuals[index]))
    return {
        "per_unit": per_unit,
        "fixed": fixed,
        "ratio": sum(item["farads"] for item in kept) / sum(item["units"] for item in kept),
        "worst": dict(kept[worst], residual=residuals[worst]),
        "groups": size,
    }


def law(points, form="perimeter"):
    """Two-parameter law of the wiring per unit through two (side, farads) points.

    The perimeter form is fixed + slope * side, the area form fixed + slope * side^2.
    """
    if form not in FORMS:
        raise WiringError(f"form '{form}' is unknown, expected one of {', '.join(FORMS)}")
    if len(points) != 2:
        raise WiringError(f"the law is fitted on exactly two sides, got {len(points)}")
    (first, first_farads), (second, second_farads) = sorted(points)
    for side, farads in points:
        if not (math.isfinite(side) and side > 0 and math.isfinite(farads)):
            raise WiringError(f"point ({side}, {farads}) is not a positive side and a value")
    if second - first < MIN_SPAN:
        raise WiringError(f"sides {first} and {second} um are closer than {MIN_SPAN} um")

    basis = FORMS[form]
    slope = (second_farads - first_farads) / (basis(second) - basis(first))
    return {"form": form, "fixed": first_farads - slope * basis(first), "slope": slope,
            "sides": [first, second]}


def predict(fitted, side):
    return fitted["fixed"] + fitted["slope"] * FORMS[fitted["form"]](side)


def check(fitted, side, measured):
    """Law against a measured per-unit wiring at a side it was not fitted on."""
    if side in fitted["sides"]:
        raise WiringError(f"side {side} um is one the law was fitted on")
    if not measured > 0:
        raise WiringError(f"measured wiring {measured} at {side} um is not positive")
    expected = predict(fitted, side)
    return {"side": side, "predicted": expected, "measured": measured,
            "error": expected - measured, "relative": (expected - measured) / measured}


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def variant(sizing, side, folder):
    """Copy of the sizing with square units of the side and their typical farads."""
    try:
        farads = passives.capacitor_farads(side, side, TYPICAL, folder=folder)
    except passives.KitError as error:
        raise WiringError(f"side {side} um: {error}") from None
    result = copy.deepcopy(sizing)
    result["capacitor_unit"].update(w=side, l=side, farads=farads)
    return result


def extract(root, config, cell, cores=1):
    """Run signoff extract in a project root and return the extracted netlist."""
    target = Path(root) / EXTRACTED.format(cell=cell)
    target.unlink(missing_ok=True)
    command = ["signoff", "extract", config, cell, "-j", str(cores)]
    if shutil.which(command[0]) is None:
        raise WiringError("signoff is not on the PATH")
    log = Path(root) / "extract.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise WiringError(f"{' '.join(command)} failed with code {done.returncode} "
                          f"in {root}, see {log}")
    if not target.is_file():
        raise WiringError(f"{' '.join(command)} wrote no {target}, see {log}")
    return target


def build_side(sizing, side, root, project=".", config=CONFIG, cores=1):
    """Build, draw and extract the filter at one unit side in its own project root.

    The root holds a copy of the project's sign-off folder and the views at the
    paths of the project's own build.
    """
    root = Path(root)
    cell = sizing["cell"]
    if not (Path(project) / config).is_file():
        raise WiringError(f"{Path(project) / config}: sign-off configuration not found")
    if root.exists():
        shutil.rmtree(root)
    shutil.copytree(Path(project) / Path(config).parent, root / Path(config).parent)

    sized = variant(sizing, side, root / "kit")
    sizing_path = files.write_text(root / "filter.json", json.dumps(sized, indent=1) + "\n")
    netlist.write(sized, root / NETLIST.format(cell=cell))
    try:
        layout.build(sizing_path, root / LAYOUT)
    except layout.LayoutError as error:
        raise WiringError(f"side {side} um: {error}") from None
    return sized, extract(root, config, cell, cores)


def run(sizing_path, sides, folder, project=".", config=CONFIG, cores=1):
    """Extract the filter at every side, one after another, one root a side.

    Returns {side: groups} with the groups of that side's extracted netlist.
    """
    if not sides:
        raise WiringError("no sides given")
    if len(set(sides)) != len(sides):
        raise WiringError(f"sides {sides} repeat a side")
    if not os.environ.get("PDK_ROOT"):
        raise WiringError("PDK_ROOT is not set")
    try:
        sizing = sizing_file.read(sizing_path)
    except sizing_file.SizingFileError as error:
        raise WiringError(str(error)) from None

    found = {}
    for side in sides:
        root = Path(folder) / f"side_{side:.2f}"
        sized, extracted = build_side(sizing, side, root, project, config, cores)
        found[side] = groups(extracted, sized)
    return found


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def stage_ratios(found):
    """Farads per unit of every stage over its groups that are not shared."""
    totals = {}
    for item in found:
        if item["shared"]:
            continue
        farads, units = totals.get(item["stage"], (0.0, 0))
        totals[item["stage"]] = (farads + item["farads"], units + item["units"])
    return {stage: farads / units for stage, (farads, units) in totals.items()}


def report(found, fit_sides, forms=tuple(FORMS)):
    """Text lines of the groups, the per-side fits, the laws and their checks."""
    lines = [f"{'side':>6s} {'stage':5s} {'arm':3s} {'units':>5s} {'fF':>8s} {'fF/unit':>8s}"]
    for side in sorted(found):
        for item in found[side]:
            mark = "  shared with the resistor string" if item["shared"] else ""
            lines.append(f"{side:6.2f} {item['stage']:5s} {item['arm']:3s} {item['units']:5d} "
                         f"{item['farads'] * 1e15:8.3f} "
                         f"{item['farads'] / item['units'] * 1e15:8.3f}{mark}")

    fits = {side: unit_fit(items) for side, items in found.items()}
    lines.append("")
    for side in sorted(fits):
        fit = fits[side]
        worst = fit["worst"]
        stages = "  ".join(f"{stage} {farads * 1e15:6.3f}"
                           for stage, farads in stage_ratios(found[side]).items())
        lines.append(f"side {side:5.2f} um  per unit {fit['per_unit'] * 1e15:6.3f} fF  "
                     f"fixed {fit['fixed'] * 1e15:6.3f} fF  ratio {fit['ratio'] * 1e15:6.3f} fF  "
                     f"worst {worst['stage']} arm {worst['arm']} "
                     f"{worst['residual'] * 1e15:+.3f} fF  stages {stages} fF")

    for form in forms:
        for key in ("ratio", "per_unit"):
            fitted = law([(side, fits[side][key]) for side in fit_sides], form)
            lines.append("")
            lines.append(f"law of {key} ({form}) on {fitted['sides'][0]} and "
                         f"{fitted['sides'][1]} um: fixed {fitted['fixed']:.4e} F  "
                         f"slope {fitted['slope']:.4e} F")
            for side in sorted(set(fits) - set(fitted["sides"])):
                result = check(fitted, side, fits[side][key])
                lines.append(f"  at {side:5.2f} um predicted {result['predicted'] * 1e15:6.3f} fF  "
                             f"measured {result['measured'] * 1e15:6.3f} fF  "
                             f"error {result['error'] * 1e15:+6.3f} fF "
                             f"({result['relative'] * 100:+.1f} %)")
    return lines
