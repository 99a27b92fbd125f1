# -----------------------------------------------------------------------------
# mismatch.py  Threshold and resistor mismatch of the kit
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from microsizer import ngspice
from microsizer.kit.passives import KitError

# The kit's 1.8 V devices draw one Gaussian per instance, scaled by
# 1/sqrt(l w mult) with l and w in um and w the width of all fingers. The
# nfet multiplies it by a geometry factor of three terms, the pfet does not.
NAMES = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "body": "sw_mm_sky130_fd_pr__res_high_po",
    "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
}
SUBCIRCUITS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
DRAW = r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
NUMBER = r"([0-9.]+(?:e[-+]?[0-9]+)?)"
FACTOR = (rf"\({NUMBER}\*{NUMBER}/l\+{NUMBER}\)\*\({NUMBER}\*{NUMBER}/w\+{NUMBER}\)"
          rf"\*\({NUMBER}\*{NUMBER}/\(w\*l\)\+{NUMBER}\)")

# Resistor body and head as the kit's res_high_po draws them
BODY_LENGTH_UM = 0.247
HEAD_WIDTH_UM = 0.1558


def _read(path):
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    return path.read_text(errors="replace")


def _coefficient(text, name, path):
    found = re.findall(rf"^\+\s*{name}\s*=\s*{NUMBER}\s*;", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise KitError(f"{path}: {name} is given {len(found)} times, expected once")
    value = float(found[0])
    if not value > 0:
        raise KitError(f"{path}: {name} = {value:g} is not positive")
    return value


def _subcircuit(text, name, path):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise KitError(f"{path}: subcircuit {name} not found")
    return found.group(0)


def _geometry(kind, text, path):
    """The nfet's three geometry terms, or None where the draw stands alone."""
    block = _subcircuit(text, SUBCIRCUITS[kind], path)
    name = NAMES[kind]
    delvto = re.findall(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", block, re.MULTILINE)
    if len(delvto) != 1:
        raise KitError(f"{path}: {SUBCIRCUITS[kind]} gives delvto {len(delvto)} times")
    expression = delvto[0].replace(" ", "")
    if kind == "nfet":
        if not re.search(rf"^\+\s*swx_vth\s*=.*\+{name}{DRAW}\+", block, re.MULTILINE):
            raise KitError(f"{path}: {SUBCIRCUITS[kind]} does not draw {name} in swx_vth")
        found = re.fullmatch(rf"swx_vth\*{FACTOR}", expression)
    else:
        found = re.fullmatch(rf"\(.*\)\*{FACTOR}\+{name}{DRAW}", expression)
        if found:
            return None
    if not found:
        raise KitError(f"{path}: the threshold mismatch of {SUBCIRCUITS[kind]} is not in the "
                       f"form that this tool reads: delvto = {{{delvto[0].strip()}}}")
    values = [float(value) for value in found.groups()]
    return [tuple(values[index:index + 3]) for index in (0, 3, 6)]


def coefficients(kit="sky130A", folder=None):
    """Mismatch coefficients of the kit's 1.8 V devices and of res_high_po.

    folder, where given, holds the continuous model files in place of the kit's.
    """
    folder = Path(folder) if folder is not None else ngspice.library(kit) / "continuous"
    globals_path = folder / "models_global.spice"
    fets_path = folder / "models_fet.spice"
    text = _read(globals_path)
    fets = _read(fets_path)
    found = {key: _coefficient(text, name, globals_path) for key, name in NAMES.items()}
    found["geometry"] = {kind: _geometry(kind, fets, fets_path) for kind in SUBCIRCUITS}
    return found


def threshold_sigma(found, kind, width, length):
    """Sigma in V of one instance's threshold, width of all fingers in um."""
    if kind not in SUBCIRCUITS:
        raise KitError(f"device kind '{kind}' is unknown, expected nfet or pfet")
    if not (width > 0 and length > 0):
        raise KitError(f"{kind}: width {width:g} and length {length:g} um must be positive")
    sigma = found[kind] / math.sqrt(width * length)
    terms = found["geometry"][kind]
    if terms is None:
        return sigma
    (first, second, third), (fourth, fifth, sixth), (seventh, eighth, ninth) = terms
    return sigma * ((first * second / length + third) * (fourth * fifth / width + sixth)
                    * (seventh * eighth / (width * length) + ninth))


def resistor_sigma(found, width, length, head_share):
    """Relative sigma of one res_high_po, with the head's share of its value."""
    if not (width > 0 and length > 0):
        raise KitError(f"res_high_po: width {width:g} and length {length:g} um must be positive")
    if not 0 <= head_share < 1:
        raise KitError(f"res_high_po: head share {head_share:g} lies outside 0 to 1")
    body = found["body"] / math.sqrt(width * (length + BODY_LENGTH_UM))
    head = found["head"] / math.sqrt(width + HEAD_WIDTH_UM)
    return math.hypot((1 - head_share) * body, head_share * head)
