#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_cost.py  Wall time of the gm/ID builds
# -----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer import ngspice, spec  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

FOLDER = ROOT / "build" / "gmid_cost"
REFERENCE = "tt"
KEYS = ["device", "length", "vds", "vgs"]
TOLERANCE = 1e-6


def ngspice_version():
    program = shutil.which("ngspice")
    if program is None:
        raise gmid.GmidError("ngspice is not on PATH")
    result = subprocess.run([program, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise gmid.GmidError("ngspice --version printed no version line")


def timed(action):
    started = time.monotonic()
    result = action()
    return result, time.monotonic() - started


# -----------------------------------------------------------------------------
# Model loads
# -----------------------------------------------------------------------------

def load_times(folder):
    """One operating point with the tool's model header and with the combined library."""
    library = ngspice.library() / "sky130.lib.spice"
    headers = {"tool header": ngspice.header("tt", "typ", "typ"),
               "combined library, .lib tt": f".lib {library} tt"}
    found = {}
    for index, (label, header) in enumerate(headers.items()):
        deck = "\n".join([f"* model load, {label}", header, "vg g 0 0.9", "vd d 0 0.9",
                          f"x1 d g 0 0 {gmid.DEVICES['nfet']} {gmid.geometry(gmid.WIDTH, 0.15)}",
                          ".control", "op", "let amps = -i(vd)", "print amps", ".endc", ".end", ""])
        (figures, seconds) = timed(lambda: ngspice.run(deck, folder / str(index), ["amps"]))
        found[label] = (seconds, figures["amps"])
    return found


# -----------------------------------------------------------------------------
# Per-point build
# -----------------------------------------------------------------------------

def per_point(corner, folder, jobs):
    """The reference sweep as one ngspice process per length and VDS, then one table."""
    process, temp = gmid.condition(corner)
    sweep = gmid.Sweep()
    points = [(length, vds) for length in sweep.lengths for vds in sweep.vds_values()]

    def one(point):
        length, vds = point
        single = gmid.Sweep(lengths=(length,), vds=(vds, vds, sweep.vds[2]))
        return gmid.run_sweep(process, temp, single, folder / "run" / f"L{length:g}_vds{vds:g}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        frames = list(pool.map(one, points))
    frame = pd.concat(frames, ignore_index=True)[list(gmid.COLUMNS)]
    header = gmid.table_header(corner["name"], process, temp, sweep, "sky130A",
                               ", one run per length and VDS")
    path = gmid.write_table(folder / f"{corner['name']}.csv", frame, header)
    return gmid.read_table(path), len(points)


def differences(table, reference):
    """Largest relative difference of every quantity over rows of the same bias."""
    left = table.frame.sort_values(KEYS).reset_index(drop=True)
    right = reference.frame.sort_values(KEYS).reset_index(drop=True)
    if len(left) != len(right) or not left[KEYS].equals(right[KEYS]):
        raise gmid.GmidError(f"{table.path} and {reference.path} do not hold the same "
                             f"devices, lengths and biases")
    found = {}
    for name in gmid.QUANTITIES:
        ours, theirs = left[name].to_numpy(), right[name].to_numpy()
        scale = np.maximum(np.abs(ours), np.abs(theirs))
        with np.errstate(divide="ignore", invalid="ignore"):
            relative = np.where(scale > 0, np.abs(ours - theirs) / scale, 0.0)
        worst = int(np.argmax(relative))
        found[name] = (float(relative[worst]), left.loc[worst, KEYS].tolist())
    return found


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="wall time of the gm/ID builds")
    parser.add_argument("specification")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="workers of the parallel runs, by default one per core")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise gmid.GmidError(f"--jobs {arguments.jobs}: at least one worker is needed")

    block = spec.load(arguments.specification)
    corners = block.corners + block.crossings
    reference = next((corner for corner in block.corners if corner["name"] == REFERENCE), None)
    if reference is None:
        raise gmid.GmidError(f"{arguments.specification}: no corner named {REFERENCE}")
    cores = arguments.jobs
    conditions = len({gmid.condition(corner) for corner in corners})
    print(f"cores: {os.cpu_count()}, workers of the parallel runs: {cores}")
    print(f"ngspice: {ngspice_version()}")
    print(f"folder: {FOLDER.relative_to(ROOT)}", flush=True)
    shutil.rmtree(FOLDER, ignore_errors=True)

    # Model loads
    loads = load_times(FOLDER / "load")
    for label, (seconds, amps) in loads.items():
        print(f"  model load and one operating point, {label}: {seconds:.2f} s, "
              f"ID {1e6 * amps:.2f} uA")
    currents = [amps for _, amps in loads.values()]
    if abs(currents[0] / currents[1] - 1) > TOLERANCE:
        raise gmid.GmidError("the tool header and the combined library give other currents")

    # Runs
    runs = []
    _, seconds = timed(lambda: gmid.build(corners, FOLDER / "all", jobs=cores))
    runs.append(("every corner and crossing", conditions, gmid.workers(conditions, cores),
                 seconds))
    print(f"  {runs[-1][0]}: {seconds:.1f} s", flush=True)

    _, seconds = timed(lambda: gmid.build([reference], FOLDER / "one", jobs=1))
    runs.append((f"{REFERENCE} alone", 1, 1, seconds))
    print(f"  {runs[-1][0]}: {seconds:.1f} s", flush=True)
    whole = gmid.load(REFERENCE, FOLDER / "one")

    tables = {}
    for label, jobs in (("serial", 1), ("parallel", cores)):
        (table, count), seconds = timed(
            lambda: per_point(reference, FOLDER / f"point_{jobs}", jobs))
        tables[label] = table
        runs.append((f"{REFERENCE} per point, {label}", count, min(count, jobs), seconds))
        print(f"  {runs[-1][0]}: {seconds:.1f} s", flush=True)

    # Wall times
    base = runs[1][3]
    print()
    print(f"{'run':32s} {'processes':>9s} {'workers':>7s} {'wall s':>8s} {'ratio':>7s}")
    for label, count, workers, seconds in runs:
        print(f"{label:32s} {count:9d} {workers:7d} {seconds:8.2f} {seconds / base:7.2f}")

    # Per-point tables against the one-process table
    failed = False
    for label, table in tables.items():
        print()
        print(f"{REFERENCE} per point, {label}, against {REFERENCE} alone, "
              f"{len(table.frame)} rows, largest relative difference:")
        for name, (value, where) in differences(table, whole).items():
            device, length, vds, vgs = where
            flag = "" if value <= TOLERANCE else "  above tolerance"
            print(f"  {name:4s} {value:10.3e}  ({device} L={length:g} um, VDS {vds:g} V, "
                  f"VGS {vgs:g} V){flag}")
            failed |= value > TOLERANCE
    print()
    print(f"GMID COST {'FAIL' if failed else 'PASS'}: per-point tables "
          f"{'differ from' if failed else 'equal'} the one-process table within {TOLERANCE:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (gmid.GmidError, spec.SpecError) as error:
        print(f"gmid_cost: {error}", file=sys.stderr)
        sys.exit(1)
