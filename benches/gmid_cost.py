#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_cost.py  Wall time of the gm/ID builds
# -----------------------------------------------------------------------------

import argparse
import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer import ngspice, spec  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

FOLDER     = ROOT / "build" / "gmid_cost"
REFERENCE  = "tt"
OLD_COMMIT = "e7b8702"
OLD_MODULE = "microsizer/kit/gmid.py"
KEYS       = list(gmid.KEYS)
TOLERANCE  = 1e-6

# gm, gds and cgg are differences of solved currents and charges over a
# millivolt, or ten for the ramp, so the solver's last digits, which follow
# the size of the deck, weigh a hundred times more in them
DIFFERENCES = ("gm", "gds", "cgg")
LIMITS = {name: 1e-4 if name in DIFFERENCES else TOLERANCE for name in gmid.QUANTITIES}

# Terminal gm crosses zero in the off state at high VDS, where the
# gate-induced drain leakage takes over. Rows whose magnitudes both lie below
# this fraction of the column's largest magnitude are left out.
FLOOR = 1e-6


class CostError(gmid.GmidError):
    pass


def ngspice_version():
    program = shutil.which("ngspice")
    if program is None:
        raise CostError("ngspice is not on PATH")
    result = subprocess.run([program, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise CostError("ngspice --version printed no version line")


def timed(action):
    started = time.monotonic()
    result = action()
    return result, time.monotonic() - started


# -----------------------------------------------------------------------------
# Old set
# -----------------------------------------------------------------------------

def old_module(commit=OLD_COMMIT):
    """The gm/ID module of an earlier commit, imported under its own name."""
    result = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{OLD_MODULE}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise CostError(f"git show {commit}:{OLD_MODULE} failed: {result.stderr.strip()}")
    name = f"gmid_{commit}"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.py"
        path.write_text(result.stdout)
        loader = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(loader)

        # Dataclasses look their module up while the class is made
        sys.modules[name] = module
        try:
            loader.loader.exec_module(module)
        except ImportError as error:
            del sys.modules[name]
            raise CostError(f"{OLD_MODULE} of {commit} does not import: {error}") from None
    return module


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

def points_of(sweep):
    return [(length, vsb, vds) for length in sweep.lengths for vsb in sweep.vsb
            for vds in sweep.vds_values()]


def per_point(corner, folder, jobs, sweep=gmid.Sweep()):
    """The sweep of one corner as a sweep and a ramp run per length, VSB and VDS."""
    process, temp = gmid.condition(corner)
    points = points_of(sweep)
    runs = [(point, run) for point in points for run in ("sweep", "ramp")]

    def one(job):
        (length, vsb, vds), run = job
        single = gmid.Sweep(lengths=(length,), vgs=sweep.vgs, vds=(vds, vds, sweep.vds[2]),
                            vsb=(vsb,), width=sweep.width)
        action = gmid.run_dc if run == "sweep" else gmid.run_ramp
        label = f"L{length:g}_vsb{vsb:g}_vds{vds:g}"
        return action(process, temp, single, folder / "run" / label / run)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        frames = dict(zip(runs, pool.map(one, runs)))
    merged = [gmid.merge(frames[(point, "sweep")], frames[(point, "ramp")]) for point in points]
    frame = pd.concat(merged, ignore_index=True)
    frame = frame.sort_values(["length", "vsb", "device", "vds", "vgs"], kind="stable")
    header = gmid.table_header(corner["name"], process, temp, sweep, "sky130A",
                               ", one sweep and one ramp run per length, VSB and VDS")
    return gmid.write_table(folder / f"{corner['name']}.csv", frame, header), len(runs)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Difference:
    quantity: str
    relative: float
    where: tuple
    compared: int
    left_out: int
    limit: float

    @property
    def within(self):
        return self.relative <= self.limit


def _ordered(frame, label):
    missing = [name for name in KEYS + list(gmid.QUANTITIES) if name not in frame.columns]
    if missing:
        raise CostError(f"{label} lacks the columns {', '.join(missing)}")
    if frame.empty:
        raise CostError(f"{label} holds no rows")
    values = frame[list(gmid.QUANTITIES)].apply(pd.to_numeric, errors="coerce")
    if not np.isfinite(values.to_numpy(dtype=float)).all():
        raise CostError(f"{label} holds a value that is not a number")
    frame = frame.copy()
    for name in KEYS[1:]:
        frame[name] = pd.to_numeric(frame[name], errors="coerce").round(9)
    if frame[KEYS[1:]].isna().any().any():
        raise CostError(f"{label} holds a length or bias that is not a number")
    if frame.duplicated(KEYS).any():
        raise CostError(f"{label} repeats a bias point")
    return frame.sort_values(KEYS).reset_index(drop=True)


def differences(frame, reference, limits=LIMITS, floor=FLOOR):
    """Largest relative difference of every quantity over rows of the same bias.

    Each difference is taken against the larger magnitude of the pair. Rows
    where both magnitudes lie below floor times the column's largest
    magnitude are left out and counted.
    """
    left, right = _ordered(frame, "table"), _ordered(reference, "reference")
    if len(left) != len(right) or not left[KEYS].equals(right[KEYS]):
        raise CostError(f"the tables do not hold the same devices, lengths and biases "
                        f"({len(left)} against {len(right)} rows)")
    found = {}
    for name in gmid.QUANTITIES:
        ours, theirs = left[name].to_numpy(dtype=float), right[name].to_numpy(dtype=float)
        scale = np.maximum(np.abs(ours), np.abs(theirs))
        largest = scale.max()
        if not largest > 0:
            raise CostError(f"{name} is zero in every row of both tables")
        kept = scale >= floor * largest
        relative = np.zeros(len(ours))
        relative[kept] = np.abs(ours[kept] - theirs[kept]) / scale[kept]
        worst = int(np.argmax(relative))
        found[name] = Difference(name, float(relative[worst]),
                                 tuple(left.loc[worst, KEYS].tolist()), int(kept.sum()),
                                 int((~kept).sum()), limits[name])
    return found


def compared(path, reference_path):
    """Differences of two table files, each read and validated first."""
    return differences(gmid.read_table(path).frame, gmid.read_table(reference_path).frame)


def failed(found):
    return [difference.quantity for difference in found.values() if not difference.within]


def bias(where):
    device, length, vsb, vds, vgs = where
    return f"{device} L={length:g} um, VSB {vsb:g} V, VDS {vds:g} V, VGS {vgs:g} V"


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

@dataclass
class Run:
    label: str
    processes: int
    workers: int
    seconds: float


def report(run):
    print(f"  {run.label}: {run.seconds:.2f} s", flush=True)
    return run


def main():
    parser = argparse.ArgumentParser(description="wall time of the gm/ID builds")
    parser.add_argument("specification")
    parser.add_argument("--jobs", type=int, default=ngspice.cpus(),
                        help="workers of the parallel runs, by default one per allowed CPU")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise CostError(f"--jobs {arguments.jobs}: at least one worker is needed")

    block = spec.load(arguments.specification)
    corners = block.corners + block.crossings
    reference = next((corner for corner in block.corners if corner["name"] == REFERENCE), None)
    if reference is None:
        raise CostError(f"{arguments.specification}: no corner named {REFERENCE}")
    jobs = arguments.jobs
    conditions = len({gmid.condition(corner) for corner in corners})
    sweep = gmid.Sweep()
    old = old_module()
    print(f"cores: {os.cpu_count()}, allowed CPUs: {ngspice.cpus()}, "
          f"workers of the parallel runs: {jobs}")
    print(f"ngspice: {ngspice_version()}, OMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS')}")
    print(f"old set: {OLD_MODULE} of {OLD_COMMIT}, {len(old.LENGTHS)} lengths, "
          f"{len(old.Sweep().vds_values())} VDS, {len(old.Sweep().vgs_values())} VGS")
    print(f"new set: {len(sweep.lengths)} lengths, {len(sweep.vsb)} VSB, "
          f"{len(sweep.vds_values())} VDS, {len(sweep.vgs_values())} VGS")
    print(f"corners and crossings: {len(corners)}, process and temperature pairs: {conditions}")
    print(f"folder: {FOLDER.relative_to(ROOT)}", flush=True)
    shutil.rmtree(FOLDER, ignore_errors=True)
    problems = []

    # Model loads
    loads = load_times(FOLDER / "load")
    for label, (seconds, amps) in loads.items():
        print(f"  model load and one operating point, {label}: {seconds:.2f} s, "
              f"ID {1e6 * amps:.2f} uA")
    currents = [amps for _, amps in loads.values()]
    if abs(currents[0] / currents[1] - 1) > TOLERANCE:
        problems.append("the tool header and the combined library give other currents")

    # Old set
    runs = {}
    built, seconds = timed(lambda: old.build(corners, FOLDER / "old", jobs=jobs))
    runs["a"] = report(Run("a, old set, every corner and crossing", conditions,
                           old.workers(conditions, jobs), seconds))
    for (process, temp), paths, run_seconds in built:
        print(f"    {process} {temp:g} C: {run_seconds:.2f} s, {len(paths)} tables")
    old_rows = len(old.read_table(FOLDER / "old" / f"{REFERENCE}.csv").frame)

    # New set
    built, seconds = timed(lambda: gmid.build(corners, FOLDER / "new", jobs=jobs))
    runs["b"] = report(Run("b, new set, every corner and crossing", 2 * conditions,
                           gmid.workers(2 * conditions, jobs), seconds))
    for (process, temp), paths, (dc_seconds, ramp_seconds) in built:
        print(f"    {process} {temp:g} C: sweep {dc_seconds:.2f} s, ramp {ramp_seconds:.2f} s, "
              f"{len(paths)} tables")
    new_rows = len(gmid.load(REFERENCE, FOLDER / "new").frame)
    print(f"  rows of the {REFERENCE} table: old set {old_rows}, new set {new_rows}")

    # One condition
    for key, workers in (("c1", 1), ("c2", 2)):
        _, seconds = timed(lambda: gmid.build([reference], FOLDER / f"one_{workers}",
                                              jobs=workers))
        runs[key] = report(Run(f"c, {REFERENCE} alone, {workers} worker"
                               f"{'s' if workers > 1 else ''}", 2, workers, seconds))
    whole = gmid.load(REFERENCE, FOLDER / "one_1").path

    # Per point
    tables = {}
    for key, workers in (("d1", 1), ("d8", jobs)):
        kind = "serial" if key == "d1" else "parallel"
        (path, count), seconds = timed(
            lambda: per_point(reference, FOLDER / f"point_{kind}", workers, sweep))
        tables[kind] = path
        runs[key] = report(Run(f"d, {REFERENCE} per point, {kind}", count,
                               min(count, workers), seconds))

    # Wall times
    base, new = runs["a"].seconds, runs["b"].seconds
    print()
    print("Every ngspice process reads the kit models once, so model loads equal processes.")
    width = max(len(run.label) for run in runs.values())
    print(f"{'run':{width}s} {'processes':>9s} {'loads':>6s} {'workers':>7s} {'wall s':>8s} "
          f"{'to a':>7s} {'to b':>7s}")
    for run in runs.values():
        print(f"{run.label:{width}s} {run.processes:9d} {run.processes:6d} {run.workers:7d} "
              f"{run.seconds:8.2f} {run.seconds / base:7.2f} {run.seconds / new:7.2f}")
    print()
    print(f"b against a: {new / base:.2f}")
    for key in ("d1", "d8"):
        print(f"{runs[key].label} against c, 1 worker: "
              f"{runs[key].seconds / runs['c1'].seconds:.2f}, against c, 2 workers: "
              f"{runs[key].seconds / runs['c2'].seconds:.2f}")

    # Per-point tables against the one-condition table
    for kind, path in tables.items():
        found = compared(path, whole)
        rows = next(iter(found.values()))
        print()
        print(f"{REFERENCE} per point, {kind}, against {REFERENCE} alone with 1 worker, "
              f"{rows.compared + rows.left_out} rows, largest relative difference:")
        print(f"  {'quantity':8s} {'relative':>10s} {'limit':>7s} {'compared':>8s} "
              f"{'left out':>8s}  bias")
        for difference in found.values():
            flag = "" if difference.within else "  above limit"
            print(f"  {difference.quantity:8s} {difference.relative:10.3e} "
                  f"{difference.limit:7.0e} {difference.compared:8d} {difference.left_out:8d}  "
                  f"{bias(difference.where)}{flag}")
        problems += [f"{name} of the {kind} per-point table" for name in failed(found)]

    print()
    if problems:
        print(f"GMID COST FAIL: {'; '.join(problems)}")
        return 1
    print(f"GMID COST PASS: per-point tables equal the one-condition table within "
          f"{TOLERANCE:g}, {', '.join(DIFFERENCES)} within {LIMITS['cgg']:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (gmid.GmidError, spec.SpecError, ngspice.NgspiceError) as error:
        print(f"gmid_cost: {error}", file=sys.stderr)
        sys.exit(1)
