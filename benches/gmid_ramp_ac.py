#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid_ramp_ac.py  Gate ramp against AC runs for the table's cgg
# -----------------------------------------------------------------------------
# Run from the repository root: python3 benches/gmid_ramp_ac.py

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from microsizer import ngspice  # noqa: E402
from microsizer.kit import gmid  # noqa: E402

FOLDER = ROOT / "build" / "gmid_ramp_ac"
HERTZ = 1e6
LIMIT = 1e-3


def ac_deck(process, temp, sweep):
    """Every ramp copy driven at its gate, one operating point and AC run per VGS."""
    vgs, vds = sweep.vgs_values(), sweep.vds_values()
    lines = [f"* gm/ID cgg from AC runs, process {process}, {temp:g} C",
             gmid.models(process, "sky130A"), f".temp {temp:g}",
             f"vr r 0 {vgs[0]:g} ac 1", "er rp 0 r 0 -1"]
    for index, vsb in enumerate(sweep.vsb):
        lines += [f"vbn{index} bn{index} 0 {-vsb:g}", f"vbp{index} bp{index} 0 {vsb:g}"]
    for index, value in enumerate(vds):
        lines += [f"vdn{index} dn{index} 0 {value:g}", f"vdp{index} dp{index} 0 {-value:g}"]

    currents = []
    for index, length in enumerate(sweep.lengths):
        shape = gmid.geometry(sweep.width, length)
        for body, _ in enumerate(sweep.vsb):
            for drain, _ in enumerate(vds):
                for device in gmid.DEVICES:
                    label = gmid.copy_label(device, index, body, f"d{drain}")
                    ramp = "r" if device == "nfet" else "rp"
                    lines += [f"vq{label} q{label} {ramp} 0",
                              f"x{label} d{device[0]}{drain} q{label} 0 b{device[0]}{body} "
                              f"{gmid.DEVICES[device]} {shape}"]
                    currents.append(f"i(vq{label})")

    # The gate current of each copy, its sign set so that cgg reads positive
    omega = repr(2 * math.pi * HERTZ)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              "option numdgt=12"]
    for value in vgs:
        lines += [f"alter vr dc = {value:g}", f"ac lin 1 {HERTZ:g} {HERTZ:g}",
                  f"let gate = {value:g}",
                  f"wrdata ac.txt gate {' '.join(f'imag({name})/{omega}' for name in currents)}",
                  "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), currents


def read_ac(path, sweep, currents):
    """Rows of cgg from the appended AC data."""
    if not path.is_file():
        raise gmid.GmidError(f"{path}: the AC runs wrote no data")
    raw = pd.read_csv(path, sep=r"\s+", header=None, comment=None)
    raw = raw[pd.to_numeric(raw[0], errors="coerce").notna()]
    raw = raw.apply(pd.to_numeric, errors="coerce")
    if raw.isna().any().any():
        raise gmid.GmidError(f"{path}: empty or unparsed values")

    # Each line holds the frequency, the gate voltage and one value per copy
    columns = raw.to_numpy()
    vgs = sweep.vgs_values()
    if columns.shape != (len(vgs), 2 + len(currents)) or \
            not np.allclose(columns[:, 1], vgs, atol=1e-9):
        raise gmid.GmidError(f"{path}: {columns.shape[0]} AC runs of {columns.shape[1]} columns, "
                             f"expected {len(vgs)} of {2 + len(currents)}")
    frames = []
    for number, name in enumerate(currents):
        label = name[len("i(vq"):-1]
        device = "nfet" if label[0] == "n" else "pfet"
        values = -gmid.sign(device) * columns[:, 2 + number]
        frames.append(pd.DataFrame({"label": label, "vgs": vgs, "cgg": values}))
    return pd.concat(frames, ignore_index=True)


def main():
    parser = argparse.ArgumentParser(description="cgg of the gate ramp against AC runs")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    arguments = parser.parse_args()

    sweep = gmid.Sweep()
    folder = FOLDER / f"{arguments.process}_{arguments.temp:g}".replace("-", "m")
    print(f"process {arguments.process}, {arguments.temp:g} C, {len(sweep.lengths)} lengths, "
          f"{len(sweep.vsb)} VSB, {len(sweep.vds_values())} VDS, {len(sweep.vgs_values())} VGS")

    started = time.monotonic()
    ramped = gmid.run_ramp(arguments.process, arguments.temp, sweep, folder / "ramp")
    ramp_seconds = time.monotonic() - started

    deck, currents = ac_deck(arguments.process, arguments.temp, sweep)
    (folder / "ac").mkdir(parents=True, exist_ok=True)
    (folder / "ac" / "ac.txt").unlink(missing_ok=True)
    started = time.monotonic()
    ngspice.run(deck, folder / "ac")
    ac_seconds = time.monotonic() - started
    alternating = read_ac(folder / "ac" / "ac.txt", sweep, currents)

    # Ramp rows in the order of the AC copies
    ramped = ramped.assign(label=[gmid.copy_label(row.device, sweep.lengths.index(row.length),
                                                  sweep.vsb.index(row.vsb),
                                                  f"d{sweep.vds_values().index(row.vds)}")
                                  for row in ramped.itertuples()])
    joined = ramped.merge(alternating, on=["label", "vgs"], suffixes=("_ramp", "_ac"),
                          validate="one_to_one")
    error = (joined["cgg_ramp"] / joined["cgg_ac"] - 1).abs()
    worst = joined.loc[error.idxmax()]
    print(f"gate ramp: 1 transient, {ramp_seconds:.1f} s")
    print(f"AC runs:   {len(sweep.vgs_values())} operating points and AC runs, {ac_seconds:.1f} s, "
          f"{ac_seconds / ramp_seconds:.1f} times the ramp")
    print(f"rows: {len(joined)}, median |ramp/AC - 1| {np.median(error):.2e}, largest "
          f"{error.max():.2e} ({worst['device']} L={worst['length']:g} um, VSB {worst['vsb']:g} V, "
          f"VDS {worst['vds']:g} V, VGS {worst['vgs']:g} V)")
    for share in (0.99, 0.999):
        print(f"  {100 * share:g} % of rows within {np.quantile(error, share):.2e}")
    verdict = "PASS" if error.max() <= LIMIT else "FAIL"
    print(f"GMID RAMP {verdict}: the ramp's cgg against the AC runs, limit {LIMIT:g}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (gmid.GmidError, ngspice.NgspiceError) as error:
        print(f"gmid_ramp_ac: {error}", file=sys.stderr)
        sys.exit(1)
