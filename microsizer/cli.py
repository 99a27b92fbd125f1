# -----------------------------------------------------------------------------
# cli.py  Command line of the sizing flow
# -----------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from microsizer import files, spec, xschem
from microsizer.buffer import bias as buffer_bias
from microsizer.buffer import circuit as buffer_circuit
from microsizer.buffer import compare as buffer_compare
from microsizer.buffer import devices as buffer_devices
from microsizer.buffer import kit as buffer_kit
from microsizer.buffer import model as buffer_model
from microsizer.buffer import sizing as buffer_sizing
from microsizer.buffer import spread as buffer_spread
from microsizer.buffer import supply as buffer_supply
from microsizer.filter import extracted, layout, measure, model, montecarlo, netlist
from microsizer.filter import parasitics, poles, study, symmetry, wiring
from microsizer.filter import search as filter_step
from microsizer.filter import sizing as sizing_file
from microsizer.kit import gmid, gmidplot, mismatch, passives


def _build(block):
    return block.root / "build"


def _sizing_path(block):
    return _build(block) / block.name / "filter.json"


def _sizing_file(block):
    """Path of the sizing file, which only the filter step writes."""
    path = _shown(_sizing_path(block))
    files.check_folder(path.parent)
    if not path.is_file():
        raise sizing_file.SizingFileError(f"{path}: sizing file not found, run "
                                          f"`microsizer filter {block.path}` first")
    return path


def _read_sizing(block):
    corners = [corner["name"] for corner in block.corners]
    return sizing_file.read(_sizing_file(block), corners)


def _mhz(hertz):
    return f"{hertz / 1e6:g} MHz"


def _shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve())
    except (TypeError, ValueError):
        return path


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def step_spec(block, arguments):
    print(f"{block.path}: {block.name}, kit {block.kit}, topology {block.topology}, "
          f"{len(block.corners)} corners, {len(block.crossings)} crossings")


def step_poles(block, arguments):
    low, high = block.filter["rc_span"]
    grid = poles.centred(block.tones[0], block.tones[-1], low, high, 3, arguments.spread)
    for index, frequency in enumerate(grid):
        print(f"pole {index + 1}  {frequency / 1e6:8.2f} MHz")


def step_filter(block, arguments):
    files.check_folder(_build(block) / "kit")
    files.check_folder(_sizing_path(block).parent)
    low, high = block.filter["capacitor_sides"]
    print(f"filter: kit runs at {len(block.corners) + len(block.crossings)} corners, then a "
          f"search of MiM sides {low:g} to {high:g} um and pole spreads", flush=True)
    started = time.monotonic()
    sizing = filter_step.size(block, _build(block) / "kit")
    filter_step.require_budget(sizing, block)
    path = filter_step.write(sizing, _sizing_path(block))
    choice = sizing["choice"]
    bound, _ = filter_step.cell_bound(block)
    print(f"{_shown(path)}: capacitor units {choice['capacitor_units']} of "
          f"{sizing['capacitor_unit']['w']:g} um, resistor unit "
          f"{sizing['resistor_unit']['ohms']:.1f} Ohm, pole spread {choice['pole_spread']:.2f}, "
          f"predicted {choice['predicted_err_deg']:.3f} deg, {choice['predicted_spread_db']:.3f} dB, "
          f"devices {choice['device_area_um2']:,.0f} um2, cell {choice['cell_width_um']:.2f} x "
          f"{choice['cell_height_um']:.2f} um = {choice['cell_area_um2']:,.0f} um2 "
          f"(bound {bound:,.0f} um2), {time.monotonic() - started:.0f} s")
    if choice["sides_outside_rc_span"]:
        print(f"filter: {choice['sides_outside_rc_span']} MiM sides were not tried, "
              "their RC span leaves filter.rc_span")


def step_schematic(block, arguments):
    sizing = _read_sizing(block)
    path = netlist.write(sizing, _build(block) / "netlist" / f"{sizing['cell']}.spice")
    print(_shown(path))


def step_layout(block, arguments):
    # the sizing and the folder are checked before Magic is announced
    _read_sizing(block)
    folder = files.folder(_build(block) / "layout")
    print(f"layout: Magic draws the filter of {_shown(_sizing_path(block))}, about 15 s",
          flush=True)
    result = layout.build(_sizing_path(block), folder)
    print(f"{_shown(result['gds'])}: {result['width']:.2f} x {result['height']:.2f} um, "
          f"Magic {result['magic_seconds']:g} s")


def _corner_figures(block, sizing, **options):
    """Model figures at every locked corner and tone, as rows."""
    corners = model.sized_corners(sizing, [corner["name"] for corner in block.corners])
    table = model.corner_figures(sizing, block.tones, corners, load=block.load["capacitance"],
                                 **options)
    return [{"corner": corner, "fif": tone, **figures} for (corner, tone), figures in table.items()]


def _print_rows(rows, label=""):
    for row in rows:
        print(f"{row['corner']:8s} {_mhz(row['fif']):>10s} {label} err {row['err_deg']:6.3f} deg  "
              f"spread {row['spread_db']:6.3f} dB  gain {row['gain']:.4f}")


def step_predict(block, arguments):
    sizing = _read_sizing(block)
    rows = _corner_figures(block, sizing, unit_wiring=sizing["capacitor_unit"]["wiring_farads"])
    _print_rows(rows)
    path = _build(block) / block.name / "predict.json"
    files.write_text(path, json.dumps(rows, indent=1) + "\n")


def step_crossings(block, arguments):
    lines = ["# crossings.toml: written by microsizer crossings from the block specification",
             'include = "signoff/ppf8.toml"', f'name = "{block.name}"', ""]
    for corner in block.crossings:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    path = files.write_text(_build(block) / block.name / "crossings.toml", "\n".join(lines))
    print(_shown(path))


def _study_simulated(block):
    folder = files.check_folder(_build(block) / "study")
    result = study.read_study(folder / "study.json")
    rows = study.simulated(result, folder)
    print("\n".join(study.simulated_report(rows)))
    path = files.write_text(folder / "simulated.json", json.dumps(
        {"generator": "written by microsizer study --simulated from the phase bench runs of "
                      "signoff sim",
         "figures": rows}, indent=1) + "\n")
    print(_shown(path))

    # the schematic model must meet the bench on the same schematic
    tolerance = {"err_deg": block.budget["prediction_deg"],
                 "spread_db": block.budget["prediction_db"]}
    apart = study.disagreements(rows, tolerance)
    for topology, corner, tone, figure, difference in apart:
        print(f"{topology} {corner} {_mhz(tone)} {figure}: model and bench differ by "
              f"{difference:+.4f}, over {tolerance[figure]:g}")
    print("STUDY PASS, model and bench agree" if not apart else
          f"STUDY FAIL, {len(apart)} of {2 * len(rows)} figures differ")
    return 1 if apart else 0


def step_study(block, arguments):
    if arguments.simulated:
        return _study_simulated(block)
    landed_path = _sizing_file(block)
    landed = study.read_landed(landed_path, block)
    folder = files.check_folder(_build(block) / "study")
    tones = " and ".join(f"{tone / 1e6:g}" for tone in block.tones)
    print(f"study: {' and '.join(study.TOPOLOGIES)} filters sized for {tones} MHz, kit runs "
          f"in {_shown(folder / 'kit')}, about 10 s", flush=True)
    started = time.monotonic()
    sizings = study.size(block, folder / "kit")
    study.check_landed(sizings[study.LANDED], landed, _shown(landed_path))
    result = study.summary(block, sizings)
    written = study.write(block, sizings, result, folder)
    print("\n".join(study.report(result)))
    print()
    print(f"{study.LANDED} sizing equal to {_shown(landed_path)}")
    for path in written:
        print(_shown(path))
    print(f"study: {time.monotonic() - started:.0f} s")


def _signoff_folder(block):
    return _build(block) / "signoff" / block.name


def step_extracted(block, arguments):
    sizing = _read_sizing(block)
    path = arguments.netlist or (_signoff_folder(block) / "netlists" / f"{sizing['cell']}.spice")
    values = arguments.values or (_signoff_folder(block) / "spec" / "values.csv")
    print(f"extracted: nodal model with the wiring of {_shown(path)} against {_shown(values)}")
    couplings, floating = extracted.wiring(path, sizing)
    if floating:
        print(f"left out, coupled to vss alone: {', '.join(floating)}")
    signal = sorted((item for item in couplings if parasitics.GROUND not in item[:2]),
                    key=lambda item: -item[2])
    for first, second, farads in signal[:arguments.most]:
        print(f"coupling {first:12s} {second:12s} {farads * 1e15:8.2f} fF")

    corners = [corner["name"] for corner in block.corners]
    predicted = extracted.predict(sizing, corners, block.tones, couplings,
                                  block.load["capacitance"])
    tolerance = {"err_deg": block.budget["prediction_deg"],
                 "spread_db": block.budget["prediction_db"]}
    rows = extracted.compare(predicted, extracted.simulated(values), tolerance)
    units = {"err_deg": "deg", "spread_db": "dB"}
    for row in rows:
        print(f"{row['corner']:8s} {_mhz(row['fif']):>8s} {row['figure']:9s} "
              f"model {row['predicted']:8.4f}  bench {row['simulated']:8.4f}  "
              f"difference {row['difference']:+8.4f} {units[row['figure']]:3s} "
              f"{'within' if row['within'] else 'OUTSIDE'} {tolerance[row['figure']]:g}")
    outside = sum(not row["within"] for row in rows)
    print("PREDICTION PASS" if not outside else
          f"PREDICTION FAIL, {outside} of {len(rows)} figures outside the tolerance")
    return 1 if outside else 0


def step_capacitance(block, arguments):
    sizing = _read_sizing(block)
    path = arguments.netlist or _build(block) / "extracted" / f"{sizing['cell']}.spice"
    limit = block.budget["class_spread_ff"] * 1e-15
    print(f"capacitance: spread of the extracted capacitance within each class of nets "
          f"in {_shown(path)}")
    lines, passed = parasitics.spread_report(
        parasitics.spreads(parasitics.read(path, sizing["cell"]), sizing), limit)
    print("\n".join(lines))
    return 0 if passed else 1


def step_montecarlo(block, arguments):
    sizing = _read_sizing(block)
    for name in ("samples", "sets"):
        if getattr(arguments, name) < 2:
            raise ValueError(f"--{name} {getattr(arguments, name)}: at least 2 are needed")
    if arguments.seed < 0:
        raise ValueError(f"--seed {arguments.seed}: a seed is a whole number of 0 or more")
    files.check_folder(_build(block) / "kit")
    unit = sizing["capacitor_unit"]
    if unit["model"] != passives.CAPACITOR:
        raise ValueError(f"capacitor_unit.model: the MiM sigma is measured for "
                         f"{passives.CAPACITOR}, not {unit['model']}")
    started = time.monotonic()

    # Wiring from the extracted netlist replaces the sizing's own unit wiring
    options = {"load": block.load["capacitance"]}
    if arguments.netlist:
        options["couplings"], _ = extracted.wiring(arguments.netlist, sizing)
        options["expand"] = True
        wiring_text = f"wiring of {_shown(arguments.netlist)}"
    else:
        options["unit_wiring"] = unit["wiring_farads"]
        wiring_text = "the sizing's own unit wiring"

    resistor = sizing["resistor_unit"]
    resistor_sigma = passives.unit_sigma(resistor["w"], resistor["l"],
                                         samples=passives.MISMATCH_SAMPLES,
                                         folder=_build(block) / "kit" / "resistor_sigma")
    capacitor_sigma = passives.capacitor_sigma(unit["w"], unit["l"],
                                               folder=_build(block) / "kit" / "mim_sigma")
    print(f"montecarlo: {arguments.samples} samples at {montecarlo.CORNER}, seed {arguments.seed}, "
          f"{wiring_text}")
    print(f"unit sigma   resistor {100 * resistor_sigma:.3f} %, MiM {100 * capacitor_sigma:.4f} % "
          f"(kit, {passives.MISMATCH_SAMPLES} units each)")

    rows = montecarlo.run(sizing, block.tones, resistor_sigma, capacitor_sigma,
                          arguments.samples, arguments.seed, **options)
    worst = montecarlo.worst(rows)
    spreads = montecarlo.by_tone(rows, "spread_db")
    print(f"{'tone':>10s}  {'mean':>9s}  {'sigma':>9s}  {'worst':>9s}  {'sample':>6s}  "
          f"{'spread mean':>11s}  {'worst':>8s}")
    for tone, entry in montecarlo.by_tone(rows).items():
        print(f"{_mhz(tone):>10s}  {entry['mean']:5.3f} deg  {entry['sigma']:5.3f} deg  "
              f"{entry['worst']['err_deg']:5.3f} deg  {entry['worst']['sample']:6d}  "
              f"{spreads[tone]['mean']:8.3f} dB  {spreads[tone]['worst']['spread_db']:5.3f} dB")
    print(f"worst of {arguments.samples}: {worst['err_deg']:.3f} deg at {_mhz(worst['fif'])}, "
          f"sample {worst['sample']}")

    # One worst of N is a noisy figure, so further seeds give its spread
    sets = montecarlo.worst_of_sets(sizing, block.tones, resistor_sigma, capacitor_sigma,
                                    arguments.samples, arguments.seed, arguments.sets, **options)
    print(f"worst of {arguments.samples} over {arguments.sets} further sets, seeds "
          f"{sets[0]['seed']} to {sets[-1]['seed']}:")
    groups = [("both tones", [entry["worst"]["err_deg"] for entry in sets])]
    groups += [(_mhz(tone), [entry["by_tone"][tone] for entry in sets]) for tone in block.tones]
    for label, values in groups:
        found = montecarlo.summary(values)
        print(f"{label:>10s}  median {found['median']:5.3f} deg  range {found['least']:5.3f} to "
              f"{found['greatest']:5.3f} deg")
    print(f"montecarlo: {time.monotonic() - started:.1f} s")


def step_symmetry(block, arguments):
    sizing = _read_sizing(block)
    path = arguments.netlist or _build(block) / "netlist" / f"{sizing['cell']}.spice"
    print(f"symmetry: arms of every stage in {_shown(path)}")
    found = symmetry.survey(path, sizing)
    problems = found.problems + symmetry.compare(found, sizing)
    print(symmetry.format_report(problems, found), end="")
    return 1 if problems else 0


def step_wiring(block, arguments):
    sides = arguments.sides or [6.0, 7.2, 9.0]
    fit = arguments.fit or sides[:2]
    missing = [side for side in fit if side not in sides]
    if len(fit) != 2 or missing:
        raise ValueError(f"--fit needs two of the sides {sides}, got {fit}")
    # the sizing and the folder are checked before the long runs are announced
    _read_sizing(block)
    files.check_folder(_build(block) / "wiring")
    print(f"wiring: layout and extraction of the filter at MiM sides "
          f"{', '.join(f'{side:g}' for side in sides)} um, about a minute a side", flush=True)
    found = wiring.run(_sizing_path(block), sides, _build(block) / "wiring", project=block.root)
    print("\n".join(wiring.report(found, fit)))


def step_buffer(block, arguments):
    filter_sizing = _read_sizing(block)
    folder = _build(block) / "gmid"
    names = [corner["name"] for corner in buffer_sizing.corners_of(block)]
    tables = {name: gmid.load(name, folder) for name in names}
    kit_folder = files.check_folder(_build(block) / "kit")
    print(f"buffer: kit runs at {len(names)} corners and crossings, filter load and passives",
          flush=True)
    started = time.monotonic()
    figures = buffer_sizing.kit_runs(block, filter_sizing, buffer_sizing.base(filter_sizing),
                                     kit_folder)
    design = block.buffer["design_corner"]
    sizing = buffer_sizing.size(block, filter_sizing, tables, figures)
    sizing["figures"] = {name: {key: value for key, value in entry.items() if key != "load"}
                         for name, entry in figures.items()}
    rows = buffer_sizing.predict(block, sizing, tables, figures, mismatch.coefficients())
    sizing["predicted"] = rows
    sizing["area_um2"] = buffer_sizing.area(sizing)

    pair = sizing["pair"]
    print(f"buffer: sized at {design} for {block.buffer['margin_db']:g} dB above the -3 dB line "
          f"at 500 MHz, {block.buffer['summing_farads'] * 1e15:g} fF on each summing node")
    for entry in sizing["search"]:
        print(f"  nfet {entry['nfet_fingers']:2d} x 5 um, pfet {entry['pfet_fingers']:2d} x 5 um"
              f"  needs {entry['current_ma']:.3f} mA, pfet share of gm {entry['pfet_share']:.3f}")
    print(f"pair: pfet {pair['pfet_fingers']} and nfet {pair['nfet_fingers']} fingers of "
          f"{buffer_circuit.FINGER_UM:g} um, L {pair['length']:g} um, replica pfet "
          f"{sizing['bias']['replica_pfet_fingers']} fingers, reference resistor "
          f"{sizing['bias']['resistor_length']:g} um")
    print(f"{'corner':20s} {'vdd':>5s} {'pair':>8s} {'idd':>8s} {'at 1.8 V':>9s} {'bw':>9s} "
          f"{'20 MHz':>8s} {'500 MHz':>8s} {'margin':>8s} {'pfet':>6s}  zout at the tones")
    for row in rows:
        zout = ", ".join(f"{value:.1f}" for value in row["zout_ohms"].values())
        print(f"{row['corner']:20s} {row['vdd']:5.2f} {row['pair_current_ma']:6.3f}mA "
              f"{row['idd_ma']:6.3f}mA {row['idd_1v8_ma']:7.3f}mA {row['bw_mhz']:6.0f}MHz "
              f"{row['gain_db']:6.2f}dB {row['gain_500_db']:6.2f}dB {row['margin_db']:6.2f}dB "
              f"{row['pfet_share']:6.3f}  {zout} Ohm")
    print("bandwidth, gains and margin with the summing-node allowance; on the schematic:")
    for row in rows:
        schematic = row["schematic"]
        print(f"{row['corner']:20s} {schematic['bw_mhz']:6.0f}MHz {schematic['gain_db']:6.2f}dB "
              f"{schematic['gain_500_db']:6.2f}dB {schematic['margin_db']:6.2f}dB")
    print(f"area: about {sizing['area_um2']:,.0f} um2 for both buffers and the bias, against "
          f"{block.budget['buffers_area_um2']:,.0f} um2")

    # Supply, headroom and mismatch
    least = block.supply["vdd_min"]
    samples = block.buffer["mismatch_samples"]
    print(f"current at {least:g}, 1.8 and {block.supply['vdd_max']:g} V, the pair at {least:g} "
          f"against 1.8 V, and the spread at 1.8 V ({samples}-sample worst and three sigma):")
    print(f"{'corner':20s} {'idd':>26s} {'pair':>8s} {'sigma':>8s} {'worst':>8s} {'3 sigma':>8s}"
          f"  least headroom at {least:g} V")
    for row in rows:
        low = buffer_sizing.least_headroom(row["headroom"])
        change = 100 * (row["pair_1v62_ma"] / row["pair_1v8_ma"] - 1)
        print(f"{row['corner']:20s} {row['idd_1v62_ma']:6.3f} {row['idd_1v8_ma']:6.3f} "
              f"{row['idd_1v98_ma']:6.3f} mA {change:+6.2f} % {row['idd_sigma_ma']:6.3f}mA "
              f"{row['idd_worst_ma']:6.3f}mA {row['idd_guard_ma']:6.3f}mA  "
              f"{1e3 * low['margin']:5.0f} mV {low['device']}")
    print(f"headroom at {least:g} V, VDS less VDSAT (2 ID/gm), least over the corners and "
          f"crossings:")
    for name, entry in buffer_sizing.least_by_device(rows).items():
        print(f"  {name:20s} {1e3 * entry['margin']:5.0f} mV  VDS {entry['vds']:.3f} V  "
              f"VDSAT {entry['vdsat']:.3f} V  at {entry['corner']}")
    typical = next((row for row in rows if row["corner"] == "tt"), None)
    if typical is not None:
        parts = ", ".join(f"{name} {value:.3f}" for name, value in
                          list(typical["sigma_parts_ma"].items())[:6])
        print(f"largest parts of the sigma at tt, mA: {parts}")

    # Budgets of the plan, checked before anything is written
    failed = []
    typical = next((row for row in rows if row["corner"] == "tt"), None)
    if typical is None:
        failed.append("no corner is named tt, so the typical current budget is not checked")
    elif typical["idd_1v8_ma"] > block.budget["current_ma"]:
        failed.append(f"tt draws {typical['idd_1v8_ma']:.2f} mA, over "
                      f"{block.budget['current_ma']:g} mA")
    for row in rows:
        if row["pfet_share"] <= 0.5:
            failed.append(f"the nfet carries the larger share of the gm at {row['corner']}")
        if row["idd_1v8_ma"] > block.budget["current_max_ma"]:
            failed.append(f"{row['corner']} draws {row['idd_1v8_ma']:.2f} mA at 1.8 V, over "
                          f"{block.budget['current_max_ma']:g} mA")
    if sizing["area_um2"] > block.budget["buffers_area_um2"]:
        failed.append(f"the estimated area exceeds {block.budget['buffers_area_um2']:,.0f} um2")
    failed += buffer_sizing.budget_failures(block, rows)
    for line in failed:
        print(f"buffer: {line}")
    if failed:
        print("buffer: nothing written")
        return 1

    path = buffer_sizing.write(sizing, _build(block) / block.name / "buffer.json")
    print(_shown(path))

    # Schematics and symbols, then the netlist that xschem writes from them
    schematics = files.folder(_build(block) / "xschem")
    for cell in buffer_circuit.cells(sizing):
        xschem.write(cell, schematics)
    netlist_path = _build(block) / "netlist" / f"{buffer_circuit.PAIR}.spice"
    xschem.netlist(buffer_circuit.PAIR, schematics, netlist_path)
    print(f"{_shown(netlist_path)}, netlisted by xschem from {_shown(schematics)}")
    print(f"buffer: {time.monotonic() - started:.0f} s")
    return 0


def step_bufferbench(block, arguments):
    sizing = buffer_sizing.read(_build(block) / block.name / "buffer.json")
    folder = _build(block) / "buffer"
    paths = arguments.values_list or [folder / bench / "spec" / "values.csv"
                                      for bench in ("ac", "dc")]
    simulated = {}
    for path in paths:
        for key, value in buffer_compare.read_values(path).items():
            if key in simulated:
                raise buffer_compare.CompareError(f"{path}: {key[0]} at {key[1]} is given "
                                                  f"by two files")
            simulated[key] = value
    tolerance = block.buffer["prediction_pct"] / 100
    print(f"bufferbench: predicted bandwidth and current against the benches on the schematic "
          f"in {', '.join(str(_shown(path)) for path in paths)}")
    rows = buffer_compare.compare(sizing["predicted"], simulated, tolerance)
    for row in rows:
        print(f"{row['row']:18s} {row['corner']:20s} predicted {row['predicted']:9.3f} "
              f"bench {row['simulated']:9.3f} {row['unit']:3s} {100 * row['error']:+6.2f} % "
              f"{'within' if row['within'] else 'OUTSIDE'} {100 * tolerance:g} %")
    outside = sum(not row["within"] for row in rows)
    worst = max(rows, key=lambda row: abs(row["error"]))
    print(f"largest difference {100 * worst['error']:+.2f} % ({worst['row']} at "
          f"{worst['corner']})")
    print("BUFFER PREDICTION PASS" if not outside else
          f"BUFFER PREDICTION FAIL, {outside} of {len(rows)} figures outside the tolerance")
    return 1 if outside else 0


def step_buffermc(block, arguments):
    path = _shown(_build(block) / block.name / "buffer.json")
    folder = _shown(_build(block) / "buffer" / "mismatch")
    corners = block.buffer["mismatch_corners"]
    samples = block.buffer["mismatch_samples"]
    tolerance = block.buffer["sigma_pct"] / 100
    try:
        predicted = buffer_spread.predictions(buffer_sizing.read(path)["predicted"], corners,
                                              path)
        simulated = buffer_spread.read(folder, corners, samples)
        rows = buffer_spread.judge(predicted, simulated, tolerance, block.budget["current_ma"],
                            block.budget["current_max_ma"])
    except (buffer_spread.SpreadError, buffer_sizing.BufferSizingError, OSError) as error:
        print(f"buffermc: {error}")
        print("BUFFER MISMATCH FAIL, nothing compared")
        return 1

    print(f"buffermc: block current at 1.8 V over {samples} mismatch samples of the dc bench "
          f"in {folder}, against {path}")
    print(f"{'':20s} {'predicted, mA':>26s}   {'simulated, mA':>35s}   {'sample of':>13s}")
    print(f"{'corner':20s} {'nominal':>8s} {'sigma':>8s} {'worst':>8s}   {'mean':>8s} "
          f"{'sigma':>8s} {'worst':>8s} {'least':>8s}   {'worst':>6s} {'least':>6s}")
    for corner in corners:
        expected = predicted[corner]
        found = buffer_spread.summary(simulated[corner])
        print(f"{corner:20s} {expected['idd_1v8_ma']:8.3f} {expected['idd_sigma_ma']:8.3f} "
              f"{expected['idd_worst_ma']:8.3f}   {found['mean']:8.3f} {found['sigma']:8.3f} "
              f"{found['worst']:8.3f} {found['least']:8.3f}   {found['worst_sample']:6d} "
              f"{found['least_sample']:6d}")
    for row in rows:
        verdict = "within" if row["within"] else "OUTSIDE"
        if row["check"] == "sigma":
            print(f"{row['corner']:20s} sigma {row['value']:.3f} mA against {row['limit']:.3f} "
                  f"mA predicted, {100 * row['error']:+.1f} %, {verdict} {100 * tolerance:g} %")
        else:
            print(f"{row['corner']:20s} worst {row['value']:.3f} mA (sample {row['sample']}) "
                  f"against budget.{row['check']} {row['limit']:g} mA, {verdict}")
    failed = sum(not row["within"] for row in rows)
    print("BUFFER MISMATCH PASS" if not failed else
          f"BUFFER MISMATCH FAIL, {failed} of {len(rows)} checks failed")
    return 1 if failed else 0


def step_buffersupply(block, arguments):
    sizing_path = _build(block) / block.name / "buffer.json"
    folder = _build(block) / "buffer" / "crossings" / buffer_supply.BENCH
    tolerance = block.buffer["prediction_pct"] / 100
    print(f"buffersupply: predicted currents and headroom of {_shown(sizing_path)} against "
          f"the supply bench in {_shown(folder)}")
    print(buffer_supply.tolerances(block.buffer["prediction_pct"]))
    try:
        runs = buffer_supply.read_runs(folder)
        predicted = buffer_supply.predictions(buffer_sizing.read(sizing_path), _shown(sizing_path),
                                       list(runs))
        rows = buffer_supply.compare(runs, predicted, tolerance)
        unpredicted = buffer_supply.uncompared(runs)
    except (buffer_supply.SupplyError, buffer_sizing.BufferSizingError, OSError) as error:
        print(f"buffersupply: {error}")
        print("BUFFER SUPPLY FAIL")
        return 1
    for row in rows:
        print(buffer_supply.format_row(row))
    print("\n".join(unpredicted))
    outside = sum(not row["within"] for row in rows)
    print("BUFFER SUPPLY PASS" if not outside else
          f"BUFFER SUPPLY FAIL, {outside} of {len(rows)} figures outside the tolerance")
    return 1 if outside else 0


def step_gmid(block, arguments):
    corners = block.corners + block.crossings
    folder = _build(block) / "gmid"
    staged = _build(block) / "gmid.staged"
    if arguments.jobs is not None and arguments.jobs < 1:
        raise ValueError(f"--jobs {arguments.jobs}: at least one run is needed")
    for path in (staged, folder, arguments.plot):
        if path:
            files.check_folder(path)
    shutil.rmtree(staged, ignore_errors=True)
    sweep = gmid.Sweep()
    runs = len({gmid.condition(corner) for corner in corners})
    print(f"gmid: nfet and pfet, L {', '.join(f'{length:g}' for length in sweep.lengths)} um, "
          f"VSB {', '.join(f'{value:g}' for value in sweep.vsb)} V, "
          f"VGS {sweep.vgs[0]:g} to {sweep.vgs[1]:g} V by {sweep.vgs[2]:g}, VDS {sweep.vds[0]:g} "
          f"to {sweep.vds[1]:g} V by {sweep.vds[2]:g}, {len(corners)} corners from {runs} "
          f"conditions, a sweep and a ramp each, {gmid.workers(2 * runs, arguments.jobs)} "
          f"runs at a time", flush=True)
    started = time.monotonic()
    for (process, temp), paths, seconds in gmid.build(corners, staged, sweep, arguments.jobs):
        names = ", ".join(path.name for path in paths)
        print(f"  {process:>2s} {temp:6g} C  sweep {seconds[0]:5.1f} s  ramp {seconds[1]:5.1f} s"
              f"  {names}")
    print(f"gmid: {time.monotonic() - started:.1f} s")

    # Stored rows of each device against a separate operating point and AC run
    failed = 0
    print(f"gmid check: {100 * gmid.CHECK_TOLERANCE:g} % against the operating point and the "
          f"drain currents of the AC run, {100 * gmid.AC_TOLERANCE:g} % against its gate "
          f"currents, at")
    for point in gmid.CHECK_POINTS:
        print(f"  {point.name:9s} L={point.length:g} um, VDS {point.vds:g} V, VGS "
              f"{', '.join(f'{device} {value:g} V' for device, value in point.vgs.items())}, "
              f"VSB {point.vsb:g} V")
    for corner in corners:
        table = gmid.load(corner["name"], staged)
        rows = gmid.check(table, staged / "check" / corner["name"])
        misses = [row for row in rows if not row[6]]
        worst = max(rows, key=lambda row: row[5])
        print(f"  {corner['name']:18s} {len(rows) - len(misses)} of {len(rows)} within, "
              f"largest {100 * worst[5]:.3f} % ({worst[0]} {worst[1]} {worst[2]})")
        for point in gmid.CHECK_POINTS:
            local = max((row for row in rows if row[0] == point.name), key=lambda row: row[5])
            print(f"    {point.name:9s} largest {100 * local[5]:.3f} % ({local[1]} {local[2]})")
        for where, device, name, stored, separate, error, _ in misses:
            print(f"    {where} {device} {name}: table {stored:.6g}, separate run "
                  f"{separate:.6g}, {100 * error:.2f} %")
        failed += len(misses)
    if failed:
        print(f"gmid: the tables stay in {_shown(staged)}")
        print("GMID CHECK FAIL")
        return 1

    # Tables that a later step reads are placed only once every one has passed
    shutil.rmtree(folder, ignore_errors=True)
    staged.rename(folder)
    print(f"gmid: tables in {_shown(folder)}")
    if arguments.plot:
        tables = [gmid.load(corner["name"], folder) for corner in block.corners]
        for path in gmidplot.write(tables, arguments.plot):
            print(f"gmid: plot {_shown(path)}")
    print("GMID CHECK PASS")
    return 0


STEPS = {
    "buffer": step_buffer,
    "bufferbench": step_bufferbench,
    "buffersupply": step_buffersupply,
    "buffermc": step_buffermc,
    "capacitance": step_capacitance,
    "crossings": step_crossings,
    "extracted": step_extracted,
    "spec": step_spec,
    "study": step_study,
    "poles": step_poles,
    "filter": step_filter,
    "gmid": step_gmid,
    "montecarlo": step_montecarlo,
    "schematic": step_schematic,
    "layout": step_layout,
    "predict": step_predict,
    "symmetry": step_symmetry,
    "wiring": step_wiring,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="microsizer")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("specification")
    parser.add_argument("--spread", type=float, default=2.0, help="pole spread for 'poles'")
    parser.add_argument("--netlist", help="netlist for 'capacitance', 'extracted', "
                        "'symmetry' and 'montecarlo'")
    parser.add_argument("--values", help="values.csv of the sign-off run for 'extracted'")
    parser.add_argument("--bench-values", dest="values_list", nargs="+",
                        help="values.csv files of the ac and dc benches for 'bufferbench'")
    parser.add_argument("--most", type=int, default=20, help="couplings listed by 'extracted'")
    parser.add_argument("--sides", type=float, nargs="+", help="MiM sides in um for 'wiring'")
    parser.add_argument("--fit", type=float, nargs=2, help="two of the sides that 'wiring' fits")
    parser.add_argument("--samples", type=int, default=40, help="samples for 'montecarlo'")
    parser.add_argument("--seed", type=int, default=1, help="seed of the 'montecarlo' draw")
    parser.add_argument("--sets", type=int, default=50,
                        help="further sets that give the spread of the worst of 'montecarlo'")
    parser.add_argument("--simulated", action="store_true",
                        help="for 'study', the phase bench runs of signoff sim beside the model")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs for 'gmid', "
                        "by default one for each CPU that the process may use")
    parser.add_argument("--plot", help="folder for the gm/ID plots of the locked corners")
    arguments = parser.parse_args(argv)
    try:
        block = spec.load(arguments.specification)
        status = STEPS[arguments.step](block, arguments)
    except (spec.SpecError, sizing_file.SizingFileError, filter_step.SizingError,
            symmetry.SymmetryError, wiring.WiringError, measure.MeasureError,
            passives.KitError, montecarlo.MonteCarloError, parasitics.ParasiticsError,
            extracted.ExtractedError,
            layout.LayoutError, study.StudyError, gmid.GmidError, xschem.XschemError,
            buffer_sizing.BufferSizingError, buffer_bias.BiasError, buffer_kit.KitError,
            buffer_devices.DeviceError, buffer_model.ModelError, buffer_compare.CompareError,
            ValueError) as error:
        print(f"microsizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{_shown(error.filename)}: " if error.filename else ""
        print(f"microsizer: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
