# -----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs and the kit model header
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from microsizer import files

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_FILES = {"typ": "nom", "low": "low", "high": "high"}
CAPACITOR_FILES = {"typ": "nom", "low": "low", "high": "high"}
LEGACY_NAMES = {"typ": "typical", "low": "low", "high": "high"}

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

LOG_TAIL = 25
FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*Error\b|no such command|Simulation interrupted")


class NgspiceError(Exception):
    pass


def cpus():
    """CPUs that this process may run on, which a container or taskset can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# -----------------------------------------------------------------------------
# Model header
# -----------------------------------------------------------------------------

def library(kit="sky130A"):
    """Folder of the kit's combined ngspice library under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit models cannot be found")
    folder = Path(root).resolve() / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise NgspiceError(f"kit {kit}: {folder / 'sky130.lib.spice'} not found "
                           f"under PDK_ROOT={root}")
    return folder


def _legacy_files(folder, res, cap):
    # The kit ships legacy res/cap files for five pairs only. They hold the
    # discrete (vpp, legacy resistor) models, never res_high_po or cap_mim_m3_1.
    # A missing pair takes the resistor-led file and the capacitor-led linear
    # file, because the linear file depends on the capacitor corner alone.
    rescap = folder / "rescap"
    pair = rescap / f"res_{LEGACY_NAMES[res]}__cap_{LEGACY_NAMES[cap]}.spice"
    if not pair.is_file():
        pair = rescap / f"res_{LEGACY_NAMES[res]}__cap_{LEGACY_NAMES[res]}.spice"
    linear = rescap / f"res_{LEGACY_NAMES[cap]}__cap_{LEGACY_NAMES[cap]}__lin.spice"
    for path in (pair, linear):
        if not path.is_file():
            raise NgspiceError(f"kit file {path} not found")
    return pair, linear


def header(process, res, cap, mismatch=False, seed=None, kit="sky130A"):
    """Model-loading lines for one transistor, resistor and capacitor corner."""
    if process not in PROCESSES:
        raise NgspiceError(f"process '{process}' is unknown, expected one of "
                           f"{', '.join(PROCESSES)}")
    if res not in RESISTOR_FILES:
        raise NgspiceError(f"resistor corner '{res}' is unknown, expected one of "
                           f"{', '.join(RESISTOR_FILES)}")
    if cap not in CAPACITOR_FILES:
        raise NgspiceError(f"capacitor corner '{cap}' is unknown, expected one of "
                           f"{', '.join(CAPACITOR_FILES)}")
    if mismatch and seed is None:
        raise NgspiceError("a mismatch run needs a fixed seed")
    if seed is not None and (not isinstance(seed, int) or seed <= 0):
        raise NgspiceError(f"seed '{seed}' is not a positive integer")

    folder = library(kit)
    continuous = folder / "continuous"
    includes = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{RESISTOR_FILES[res]}.spice",
        continuous / f"parameters_cap_{CAPACITOR_FILES[cap]}.spice",
        *(continuous / f"{name}.spice" for name in MODEL_FILES),
        folder / "corners" / f"{process}.spice",
        folder / "corners" / process / "specialized_cells.spice",
        *_legacy_files(folder, res, cap),
    ]
    for path in includes:
        if not path.is_file():
            raise NgspiceError(f"kit file {path} not found")

    lines = [f"* models: kit {kit}, process {process}, res {res}, cap {cap}, "
             f"mismatch {'on' if mismatch else 'off'}"]
    # Switches as set by the kit's .lib sections
    lines += [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    # AGAUSS is drawn while the netlist is parsed, so the seed must be an
    # option of the deck. A set rndseed in the control block comes too late.
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def _tail(log):
    lines = log.rstrip().splitlines()[-LOG_TAIL:]
    return "\n".join("    " + line for line in lines)


def figures_of(log):
    """Every "name = value" line of a log; values that are not numbers stay text."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            found[name] = float(text)
        except ValueError:
            found[name] = text
    return found


def run(deck, folder, figures=()):
    """Run a deck in batch in its own folder; returns its printed figures."""
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = files.folder(folder)
    deck_path = folder / "deck.spice"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # HOME points at the run folder, so no user .spiceinit is read.
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    with open(log_path, "w") as log_file:
        result = subprocess.run([program, "-b", deck_path.name], cwd=folder,
                                stdout=log_file, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    log = log_path.read_text(errors="replace")

    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0:
        first = f", {failures[0]}" if failures else ""
        raise NgspiceError(f"{deck_path}: ngspice ended with code {result.returncode}"
                           f"{first}\n{_tail(log)}")
    if failures:
        raise NgspiceError(f"{deck_path}: {failures[0]}\n{_tail(log)}")

    found = figures_of(log)
    for name in figures:
        if name not in found:
            raise NgspiceError(f"{deck_path}: figure {name} was not printed\n{_tail(log)}")
        value = found[name]
        if isinstance(value, str) or not math.isfinite(value):
            raise NgspiceError(f"{deck_path}: figure {name} reads '{value}', not a number\n"
                               f"{_tail(log)}")
    return {name: value for name, value in found.items() if not isinstance(value, str)}
