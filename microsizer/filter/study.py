# -----------------------------------------------------------------------------
# study.py  Interpolating and reference filters side by side
# -----------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

from microsizer import files
from microsizer import spec as spec_file
from microsizer.filter import measure, model, netlist
from microsizer.filter import search as filter_step
from microsizer.filter import sizing as sizing_file

TOPOLOGIES = ("interpolating", "reference")
LANDED = "interpolating"
ORDERS = (-3, -2, -1, 0, 2, 3, 4)
RELATIVE_TOLERANCE = 1e-9

BENCH = {"name": "phase", "deck": "benches/phase.sp",
         "post": ".venv/bin/python benches/phase_post.py"}
SIM_FOLDER = "sim"


class StudyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sizing of both topologies
# -----------------------------------------------------------------------------

def topology_spec(block, topology):
    """The specification with its topology replaced."""
    if topology not in spec_file.TOPOLOGIES:
        raise StudyError(f"topology '{topology}' is not one of {', '.join(spec_file.TOPOLOGIES)}")
    return dataclasses.replace(block, topology=topology)


def size(block, folder):
    """Sizing of every topology for the same tones.

    The topology budget is not enforced here, because the reference topology
    is expected to miss it and the study must still report it. Only the
    landed topology has a layout generator, so only its cell is predicted
    and held to the area bound.
    """
    return {topology: filter_step.size(topology_spec(block, topology), Path(folder),
                                       cell=topology == LANDED)
            for topology in TOPOLOGIES}


def first_difference(first, second, where="sizing"):
    """Field at which two JSON values differ, or None; floats compare to 1e-9."""
    if isinstance(first, dict) and isinstance(second, dict):
        for key in sorted(set(first) | set(second)):
            if key not in first or key not in second:
                return f"{where}.{key}"
            found = first_difference(first[key], second[key], f"{where}.{key}")
            if found:
                return found
        return None
    if isinstance(first, list) and isinstance(second, list):
        if len(first) != len(second):
            return where
        for index, (one, other) in enumerate(zip(first, second)):
            found = first_difference(one, other, f"{where}[{index}]")
            if found:
                return found
        return None
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool)
                  for value in (first, second))
    if numbers and (isinstance(first, float) or isinstance(second, float)):
        same = math.isclose(first, second, rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0)
        return None if same else where
    return None if first == second and type(first) is type(second) else where


def read_landed(path, block):
    """The landed sizing, checked as a prediction reads it."""
    return sizing_file.read(path, [corner["name"] for corner in block.corners])


def check_landed(sizing, landed, path):
    """Stop when the study's interpolating sizing is not the landed one."""
    where = first_difference(json.loads(json.dumps(sizing)), landed)
    if where is not None:
        raise StudyError(f"{path}: the landed sizing differs from the study's {LANDED} sizing "
                         f"at {where}, so the landed filter is out of date with the "
                         "specification or the kit; rerun microsizer filter")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _corner_options(block, sizing, corner):
    try:
        options = model.corner_options(sizing, corner)
    except ValueError as error:
        raise StudyError(str(error)) from None
    return dict(options, load=block.load["capacitance"])


def corner_rows(block, sizing):
    """Model figures at every locked corner and tone.

    err_deg and spread_db model the schematic, as the phase bench runs it.
    The wired figures add the drawn wiring across every MiM unit, as the
    sizing judges its budget. The sequences are those of the schematic.
    """
    wiring = sizing["capacitor_unit"]["wiring_farads"]
    rows = []
    for corner in block.corners:
        options = _corner_options(block, sizing, corner["name"])
        for tone in block.tones:
            schematic = model.figures(sizing, tone, **options)
            wired = model.figures(sizing, tone, unit_wiring=wiring, **options)
            orders = model.sequences(sizing, tone, **options)
            rows.append({
                "corner": corner["name"],
                "fif": tone,
                "err_deg": schematic["err_deg"],
                "spread_db": schematic["spread_db"],
                "gain": schematic["gain"],
                "wired_err_deg": wired["err_deg"],
                "wired_spread_db": wired["spread_db"],
                "sequences": {str(order): orders[order] for order in ORDERS},
            })
    return rows


def worst(rows, key):
    """Row with the greatest value of key, the first one of equal values."""
    if not rows:
        raise StudyError(f"no figures to take the worst {key} of")
    for row in rows:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StudyError(f"{key} at {row.get('corner', '?')} reads {value!r}, not a number")
    return max(rows, key=lambda row: row[key])


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def summary(block, sizings):
    """Machine-readable study of every sized topology."""
    topologies = {}
    for topology, sizing in sizings.items():
        choice = sizing["choice"]
        rows = corner_rows(block, sizing)
        topologies[topology] = {
            "meets_budget": choice["meets_budget"],
            "capacitor_side_um": sizing["capacitor_unit"]["w"],
            "capacitor_units": choice["capacitor_units"],
            "stage_ohms": choice["stage_ohms"],
            "pole_spread": choice["pole_spread"],
            "poles_hz": choice["poles_hz"],
            "device_area_um2": choice["device_area_um2"],
            "sizing_err_deg": choice["predicted_err_deg"],
            "sizing_spread_db": choice["predicted_spread_db"],
            "worst_err": _worst_entry(worst(rows, "err_deg"), "err_deg"),
            "worst_spread": _worst_entry(worst(rows, "spread_db"), "spread_db"),
            "figures": rows,
        }
    return {
        "generator": f"written by microsizer study from {block.path}",
        "tones_hz": block.tones,
        "corners": [corner["name"] for corner in block.corners],
        "budget": {"phase_deg": block.budget["phase_deg"],
                   "spread_db": block.budget["spread_db"]},
        "topologies": topologies,
    }


def _worst_entry(row, key):
    return {"value": row[key], "corner": row["corner"], "fif": row["fif"]}


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def _project_path(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(path).resolve().as_posix()


def signoff_config(block, topology, schematic):
    """Configuration for signoff sim of the phase bench on one topology's schematic.

    It includes the limits file rather than the project's configuration, because
    an include cannot override the schematic path that the latter names.
    """
    cell = filter_step.CELL
    file_name = f"{cell}.spice"
    pattern = schematic[:-len(file_name)] + "{cell}.spice" if schematic.endswith(file_name) \
        else schematic
    return "\n".join([
        f"# signoff.toml: written by microsizer study, phase bench on the {topology} schematic",
        f'include = "{block.limits}"',
        f'name    = "{block.name}_study_{topology}"',
        "",
        "[library]",
        f'cells     = ["{cell}"]',
        f'schematic = "{pattern}"',
        "",
        "[[bench]]",
        f'name = "{BENCH["name"]}"',
        f'deck = "{BENCH["deck"]}"',
        f'post = "{BENCH["post"]}"',
        "",
    ])


def write(block, sizings, result, folder):
    """Sizing, schematic and signoff configuration of each topology, and study.json."""
    folder = Path(folder)
    written = []
    for topology, sizing in sizings.items():
        place = files.folder(folder / topology)
        labelled = {"generator": f"written by microsizer study, {topology} topology", **sizing}
        sizing_path = files.write_text(place / "filter.json",
                                       json.dumps(labelled, indent=1) + "\n")
        schematic = netlist.write(sizing, place / f"{sizing['cell']}.spice")
        config = files.write_text(place / "signoff.toml", signoff_config(
            block, topology, _project_path(schematic, block.root)))
        written += [sizing_path, schematic, config]
    written.append(files.write_text(folder / "study.json", json.dumps(result, indent=1) + "\n"))
    return written


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _budget_words(entry, budget):
    if entry["meets_budget"]:
        return "within the topology budget"
    return (f"misses the topology budget of {budget['phase_deg']:g} deg and "
            f"{budget['spread_db']:g} dB")


def report(result):
    """Printed table of the study."""
    budget = result["budget"]
    topologies = result["topologies"]
    lines = []
    for topology, entry in topologies.items():
        units = " ".join(str(count) for count in entry["capacitor_units"])
        lines.append(f"{topology:14s} MiM {entry['capacitor_side_um']:g} um, units {units}, "
                     f"pole spread {entry['pole_spread']:.2f}, "
                     f"sizing {entry['sizing_err_deg']:.3f} deg "
                     f"{entry['sizing_spread_db']:.3f} dB, "
                     f"{_budget_words(entry, budget)}")

    lines += ["", "Model of the schematic, then with the drawn MiM wiring",
              f"{'Topology':14s} {'Corner':8s} {'Tone':>8s} {'Error':>10s} {'Spread':>10s} "
              f"{'Wired':>10s} {'Wired':>10s}",
              f"{'':14s} {'':8s} {'(MHz)':>8s} {'(deg)':>10s} {'(dB)':>10s} "
              f"{'(deg)':>10s} {'(dB)':>10s}"]
    for topology, entry in topologies.items():
        for row in entry["figures"]:
            lines.append(f"{topology:14s} {row['corner']:8s} {row['fif'] / 1e6:8g} "
                         f"{row['err_deg']:10.3f} {row['spread_db']:10.3f} "
                         f"{row['wired_err_deg']:10.3f} {row['wired_spread_db']:10.3f}")
    for topology, entry in topologies.items():
        error, spread = entry["worst_err"], entry["worst_spread"]
        lines.append(f"worst {topology:14s} {error['value']:.3f} deg at {error['corner']} "
                     f"{error['fif'] / 1e6:g} MHz, {spread['value']:.3f} dB at "
                     f"{spread['corner']} {spread['fif'] / 1e6:g} MHz")

    lines += ["", "Phase sequences of the schematic model, relative to the wanted one (order 1)",
              f"{'Topology':14s} {'Corner':8s} {'Tone':>8s} "
              + " ".join(f"{order:>8d}" for order in ORDERS)]
    for topology, entry in topologies.items():
        for row in entry["figures"]:
            lines.append(f"{topology:14s} {row['corner']:8s} {row['fif'] / 1e6:8g} "
                         + " ".join(f"{row['sequences'][str(order)]:8.4f}" for order in ORDERS))
    return lines


# -----------------------------------------------------------------------------
# Simulated figures
# -----------------------------------------------------------------------------

def run_log(folder, topology, corner, tone):
    """Log of one phase bench run of signoff sim --out FOLDER/TOPOLOGY/sim."""
    return (Path(folder) / topology / SIM_FOLDER / "spec" / BENCH["name"]
            / f"{corner}_fif_{float(tone)!r}" / "run.log")


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}.{key}: {value!r} is not a number")


def read_study(path):
    """study.json as the study step wrote it."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: not found, run microsizer study first")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not valid JSON ({error})") from None
    topologies = result.get("topologies") if isinstance(result, dict) else None
    if not isinstance(topologies, dict) or not topologies:
        raise StudyError(f"{path}: topologies: missing, not a study summary")
    for topology, entry in topologies.items():
        rows = entry.get("figures") if isinstance(entry, dict) else None
        if not isinstance(rows, list) or not rows:
            raise StudyError(f"{path}: topologies.{topology}.figures: missing")
        for index, row in enumerate(rows):
            where = f"{path}: topologies.{topology}.figures[{index}]"
            if not isinstance(row, dict) or not isinstance(row.get("corner"), str):
                raise StudyError(f"{where}.corner: missing")
            for key in ("fif", "err_deg", "spread_db"):
                _number(where, key, row.get(key))
            sequences = row.get("sequences")
            if not isinstance(sequences, dict):
                raise StudyError(f"{where}.sequences: missing")
            for order in ORDERS:
                _number(f"{where}.sequences", str(order), sequences.get(str(order)))
    return result


def simulated(result, folder):
    """Predicted and simulated figures of every topology, corner and tone.

    Every run of the phase bench must be there and readable, because a missing
    one would leave a gap in the study.
    """
    rows = []
    for topology, entry in result["topologies"].items():
        for row in entry["figures"]:
            log = run_log(folder, topology, row["corner"], row["fif"])
            if not log.is_file():
                raise StudyError(f"{log}: not found, run signoff sim on "
                                 f"{Path(folder) / topology / 'signoff.toml'} first")
            try:
                phasors = measure.read_outputs(log.read_text(errors="replace"))
                error = measure.phase_error(phasors)
                spread = measure.amplitude_spread(phasors)
                orders = model.residuals(phasors)
            except (measure.MeasureError, ValueError) as problem:
                raise StudyError(f"{log}: {problem}") from None
            rows.append({
                "topology": topology, "corner": row["corner"], "fif": row["fif"],
                "predicted_err_deg": row["err_deg"], "simulated_err_deg": error,
                "predicted_spread_db": row["spread_db"], "simulated_spread_db": spread,
                "predicted_sequences": row["sequences"],
                "simulated_sequences": {str(order): orders[order] for order in ORDERS},
                "log": str(log),
            })
    return rows


def disagreements(rows, tolerance):
    """Figures whose model and bench differ by more than tolerance (err_deg, spread_db)."""
    found = []
    for row in rows:
        for figure, allowed in tolerance.items():
            difference = row[f"predicted_{figure}"] - row[f"simulated_{figure}"]
            if not abs(difference) <= allowed:
                found.append((row["topology"], row["corner"], row["fif"], figure, difference))
    return found


def simulated_report(rows):
    """Printed table of predicted beside simulated figures."""
    lines = ["Model of the schematic beside the phase bench on the schematic",
             f"{'Topology':14s} {'Corner':8s} {'Tone':>8s} {'Error (deg)':>19s} "
             f"{'Spread (dB)':>19s} {'Order -3':>19s}",
             f"{'':14s} {'':8s} {'(MHz)':>8s} " + " ".join(f"{'model':>9s} {'sim':>9s}"
                                                          for _ in range(3))]
    for row in rows:
        lines.append(f"{row['topology']:14s} {row['corner']:8s} {row['fif'] / 1e6:8g} "
                     f"{row['predicted_err_deg']:9.3f} {row['simulated_err_deg']:9.3f} "
                     f"{row['predicted_spread_db']:9.3f} {row['simulated_spread_db']:9.3f} "
                     f"{row['predicted_sequences']['-3']:9.4f} "
                     f"{row['simulated_sequences']['-3']:9.4f}")
    for topology in dict.fromkeys(row["topology"] for row in rows):
        own = [row for row in rows if row["topology"] == topology]
        error = worst(own, "simulated_err_deg")
        spread = worst(own, "simulated_spread_db")
        lines.append(f"worst simulated {topology:14s} {error['simulated_err_deg']:.3f} deg at "
                     f"{error['corner']} {error['fif'] / 1e6:g} MHz, "
                     f"{spread['simulated_spread_db']:.3f} dB at {spread['corner']} "
                     f"{spread['fif'] / 1e6:g} MHz")
    return lines
