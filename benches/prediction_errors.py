#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# prediction_errors.py  Model errors against the extracted phase bench
# -----------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer import spec  # noqa: E402
from microsizer.filter import extracted  # noqa: E402

SIZING = Path("build/ppf8/filter.json")
RUN = Path("build/signoff/ppf8")
TONES = (140e6, 240e6)
LOAD = 50e-15


def doubled_units(sizing):
    sizing["capacitor_unit"]["farads"] *= 2


def doubled_a2(sizing):
    stage = next(stage for stage in sizing["stages"] if stage["name"] == "a2")
    stage["capacitor"]["units"] *= 2


def swapped_sense(sizing):
    for stage in sizing["stages"]:
        if "capacitor" in stage:
            stage["capacitor"]["shift"] = -stage["capacitor"]["shift"]


def doubled_resistor(sizing):
    sizing["resistor_unit"]["ohms"] *= 2


ERRORS = [
    ("none", None, True),
    ("every MiM unit at twice its capacitance", doubled_units, True),
    ("the a2 capacitors of every arm doubled", doubled_a2, True),
    ("every capacitor sense swapped", swapped_sense, True),
    ("resistor unit at twice its value", doubled_resistor, True),
    ("extracted wiring left out", None, False),
]


def main():
    sizing = json.loads(SIZING.read_text())
    couplings, _ = extracted.wiring(RUN / "netlists" / "ppf8_filter.spice", sizing)
    measured = extracted.simulated(RUN / "spec" / "values.csv")
    budget = spec.load("specs/ppf8.toml").budget
    tolerance = {"err_deg": budget["prediction_deg"], "spread_db": budget["prediction_db"]}
    print(f"{'error in the model':42s} {'140 MHz':>9s} {'240 MHz':>9s}  outside")
    for label, edit, wired in ERRORS:
        changed = copy.deepcopy(sizing)
        if edit:
            edit(changed)
        predicted = extracted.predict(changed, ["tt"], TONES, couplings if wired else [], LOAD)
        rows = extracted.compare(predicted, measured, tolerance)
        outside = sum(not row["within"] for row in rows)
        print(f"{label:42s} {predicted[('tt', TONES[0])]['err_deg']:9.3f} "
              f"{predicted[('tt', TONES[1])]['err_deg']:9.3f}  {outside} of {len(rows)}")
    print(f"{'bench, extracted netlist':42s} {measured[('tt', TONES[0])]['err_deg']:9.3f} "
          f"{measured[('tt', TONES[1])]['err_deg']:9.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, extracted.ExtractedError, spec.SpecError) as error:
        sys.exit(f"prediction_errors: {error}")
