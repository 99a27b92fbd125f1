# -----------------------------------------------------------------------------
# extracted.py  Extracted wiring in the nodal model
# -----------------------------------------------------------------------------

from microsizer import values
from microsizer.filter import model, netlist, parasitics, symmetry


class ExtractedError(Exception):
    pass


ROWS = {"phase_error": "err_deg", "amplitude_spread": "spread_db"}


# -----------------------------------------------------------------------------
# Inner nets of the strings
# -----------------------------------------------------------------------------

def inner_names(path, sizing):
    """Name in netlist.subcircuit of every inner net of the extracted strings."""
    try:
        found = symmetry.survey(path, sizing)
    except symmetry.SymmetryError as error:
        raise ExtractedError(str(error)) from None
    if found.problems:
        raise ExtractedError(f"{path}: {found.problems[0]}")

    names = {}
    for stage in sizing["stages"]:
        reference = netlist.strings(stage)
        for arm, output in enumerate(stage["outputs"]):
            slots = [(label, branch, start.lower(), series)
                     for label, start, end, series, parallel in reference if end == output
                     for branch in range(parallel)]
            for part in found.stages[stage["name"]][arm].strings:
                match = next((slot for slot in slots
                              if slot[2] == part.start and slot[3] == len(part.devices)), None)
                if match is None:
                    raise ExtractedError(
                        f"{path}: stage {stage['name']} arm {arm} has a string of "
                        f"{len(part.devices)} units from {part.start} that the sizing lacks")
                slots.remove(match)
                label, branch, _, series = match

                # inner nets run from the output towards the start
                for position, net in enumerate(part.inner, start=1):
                    names[net] = f"{stage['name']}_{label}_{branch}_{series - position}"
            if slots:
                label, branch, start, series = slots[0]
                raise ExtractedError(
                    f"{path}: stage {stage['name']} arm {arm} lacks the string of {series} "
                    f"units from {start}")
    return names


def wiring(path, sizing):
    """Extracted capacitances as model couplings, on the nets that the model names.

    Returns the couplings and the floating nets left out. A net outside the
    filter that couples only to vss carries no signal, so it is left out, while
    one that couples to a filter net fails.
    """
    try:
        pairs = parasitics.read(path, sizing["cell"])
    except parasitics.ParasiticsError as error:
        raise ExtractedError(str(error)) from None
    names = inner_names(path, sizing)
    known = set(parasitics.nets(sizing)) | {parasitics.GROUND} | set(names)
    floating = set()
    branches = []
    for (first, second), farads in sorted(pairs.items()):
        strange = [net for net in (first, second) if net not in known]
        if strange and {first, second} - set(strange) <= {parasitics.GROUND}:
            floating.update(strange)
            continue
        if strange:
            raise ExtractedError(f"{path}: net {strange[0]} couples to a filter net but is "
                                 "neither a filter net nor an inner net of a string")
        first, second = names.get(first, first), names.get(second, second)
        if first != second:
            branches.append((first, second, farads))
    return branches, sorted(floating)


# -----------------------------------------------------------------------------
# Prediction with the extracted wiring
# -----------------------------------------------------------------------------

def predict(sizing, corners, tones, couplings, load):
    """Model figures with the extracted wiring, keyed by (corner name, tone)."""
    try:
        named = model.sized_corners(sizing, corners)
    except ValueError as error:
        raise ExtractedError(str(error)) from None
    return model.corner_figures(sizing, tones, named, load=load, couplings=couplings, expand=True)


# -----------------------------------------------------------------------------
# Simulated figures of the sign-off
# -----------------------------------------------------------------------------

def _where(text, path, number):
    """Corner and tone of a 'where' field such as 'tt fif=140000000.0'."""
    words = text.split()
    if len(words) != 2 or not words[1].startswith("fif="):
        raise ExtractedError(f"{path}:{number}: cannot read where '{text}'")
    try:
        tone = float(words[1][4:])
    except ValueError:
        raise ExtractedError(f"{path}:{number}: cannot read the tone in '{text}'") from None
    return words[0], tone


def simulated(path):
    """Phase error and spread of the extracted phase bench, keyed by (corner, tone)."""
    try:
        lines = values.rows(path, ROWS)
    except values.ValuesError as error:
        raise ExtractedError(str(error)) from None
    table = {}
    for number, row, where, figure, _, view in lines:
        if "sample" in where:
            continue
        if view != "layout":
            raise ExtractedError(f"{path}:{number}: {row} was run on the {view}, "
                                 "not on the extracted layout")
        key = _where(where, path, number)
        table.setdefault(key, {})[ROWS[row]] = figure
    if not table:
        raise ExtractedError(f"{path}: no phase_error or amplitude_spread values")
    return table


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def compare(predicted, measured, tolerance):
    """Rows of predicted against simulated figures, each within its tolerance or not.

    tolerance maps a figure (err_deg, spread_db) to the largest difference
    allowed. Every predicted corner and tone must have been simulated.
    """
    rows = []
    for (corner, tone), figures in sorted(predicted.items()):
        found = measured.get((corner, tone))
        if found is None:
            raise ExtractedError(f"no simulated figures at {corner} and {tone:g} Hz")
        for figure, allowed in tolerance.items():
            if figure not in found:
                raise ExtractedError(f"no simulated {figure} at {corner} and {tone:g} Hz")
            difference = figures[figure] - found[figure]
            rows.append({"corner": corner, "fif": tone, "figure": figure,
                         "predicted": figures[figure], "simulated": found[figure],
                         "difference": difference, "within": abs(difference) <= allowed})
    return rows
