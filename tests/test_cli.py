# -----------------------------------------------------------------------------
# test_cli.py  Command line of the sizing flow
# -----------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from microsizer import cli, files

ROOT = Path(__file__).resolve().parents[1]


def _project(tmp_path, edit=None):
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    text = (ROOT / "specs" / "ppf8.toml").read_text()
    (tmp_path / "specs" / "ppf8.toml").write_text(edit(text) if edit else text)


def test_bad_field_stops_and_writes_nothing(tmp_path, capsys, monkeypatch):
    _project(tmp_path, lambda text: text.replace("stage_ratio      = 2.0", "stage_ratio      = 20.0"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["filter", "specs/ppf8.toml"]) == 1
    assert "filter.stage_ratio" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_wrong_kit_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path, lambda text: text.replace('kit      = "sky130"', 'kit      = "nokit"'))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["spec", "specs/ppf8.toml"]) == 1
    assert "block.kit" in capsys.readouterr().err


def test_schematic_without_sizing_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["schematic", "specs/ppf8.toml"]) == 1
    assert "not found" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Sizing that must stop
# -----------------------------------------------------------------------------

def _tones(low, high):
    return lambda text: text.replace("frequencies = [140e6, 240e6]",
                                     f"frequencies = [{low}, {high}]")


def test_missed_budget_stops_and_writes_no_sizing(tmp_path, capsys, monkeypatch):
    _project(tmp_path, _tones("1.4e9", "2.4e9"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["filter", "specs/ppf8.toml"]) == 1
    error = capsys.readouterr().err
    assert "misses the topology budget" in error
    assert re.search(r"\d+\.\d\d deg \(budget 0\.65\) and \d+\.\d\d dB", error)
    assert not (tmp_path / "build" / "ppf8" / "filter.json").exists()


def test_filter_over_the_area_row_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path, _tones("1.4e6", "2.4e6"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["filter", "specs/ppf8.toml"]) == 1
    assert "over the area row of 60,000 um2" in capsys.readouterr().err
    assert not (tmp_path / "build" / "ppf8" / "filter.json").exists()


def test_filter_cell_over_the_bound_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path, _tones("14e6", "24e6"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["filter", "specs/ppf8.toml"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("microsizer: the preferred filter cell is predicted at 868.26 x "
                            "147.63 um = 128,181 um2, over the bound of 40,000 um2 (the area row "
                            "of 60,000 um2 in signoff/ppf8.limits.toml less "
                            "budget.buffers_area_um2 of 20,000 um2)")
    assert error.endswith("; no sizing is written\n")
    assert not (tmp_path / "build" / "ppf8" / "filter.json").exists()


# -----------------------------------------------------------------------------
# Sizing file read by the later steps
# -----------------------------------------------------------------------------

def _sized(tmp_path, edit=None):
    sizing = json.loads((ROOT / "tests" / "cases" / "ppf8_filter_sizing.json").read_text())
    if edit:
        edit(sizing)
    path = tmp_path / "build" / "ppf8" / "filter.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sizing))


@pytest.mark.parametrize("step", ["schematic", "predict"])
def test_bad_length_stops_every_step(tmp_path, capsys, monkeypatch, step):
    _project(tmp_path)
    _sized(tmp_path, lambda sizing: sizing["resistor_unit"].update(l="abc"))
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "specs/ppf8.toml"]) == 1
    assert "resistor_unit.l" in capsys.readouterr().err
    assert not (tmp_path / "build" / "netlist").exists()
    assert not (tmp_path / "build" / "ppf8" / "predict.json").exists()


@pytest.mark.parametrize("step", ["schematic", "predict", "layout"])
def test_negative_count_stops_every_step(tmp_path, capsys, monkeypatch, step):
    _project(tmp_path)
    _sized(tmp_path, lambda sizing: sizing["stages"][0]["capacitor"].update(units=-3))
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "specs/ppf8.toml"]) == 1
    assert "stages[0].capacitor.units" in capsys.readouterr().err


def test_predict_without_choice_names_it(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path, lambda sizing: sizing.pop("choice"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["predict", "specs/ppf8.toml"]) == 1
    error = capsys.readouterr().err
    assert "choice: field is missing" in error
    assert "Traceback" not in error


def test_unwritable_build_folder_gives_one_line(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)

    # A file where the netlist folder belongs stops the writer as a read-only
    # folder would, also for root.
    (tmp_path / "build" / "netlist").write_text("")
    assert cli.main(["schematic", "specs/ppf8.toml"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("microsizer: ") and error.count("\n") == 1

    # The rename of the finished temporary file is refused as a read-only
    # folder would refuse it, which root never sees.
    def refuse(source, target):
        raise PermissionError(13, "Permission denied", str(source), None, str(target))

    monkeypatch.setattr(files.os, "replace", refuse)
    assert cli.main(["predict", "specs/ppf8.toml"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "predict.json: Permission denied" in error
    assert sorted(path.name for path in (tmp_path / "build" / "ppf8").iterdir()) == ["filter.json"]


# -----------------------------------------------------------------------------
# Build folder and printed figures
# -----------------------------------------------------------------------------

def test_build_folder_follows_the_project_not_the_shell(tmp_path, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path / "specs")
    assert cli.main(["crossings", "ppf8.toml"]) == 0
    assert (tmp_path / "build" / "ppf8" / "crossings.toml").is_file()
    assert not (tmp_path / "specs" / "build").exists()


def test_tones_print_with_the_digits_they_need(tmp_path, capsys, monkeypatch):
    assert cli._mhz(1.4e6) == "1.4 MHz"
    assert cli._mhz(140e6) == "140 MHz"
    assert cli._mhz(2.45e9) == "2450 MHz"
    _project(tmp_path, _tones("1.4e6", "2.4e6"))
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["predict", "specs/ppf8.toml"]) == 0
    printed = capsys.readouterr().out
    assert "1.4 MHz" in printed and "2.4 MHz" in printed


# -----------------------------------------------------------------------------
# Arm symmetry
# -----------------------------------------------------------------------------

def test_symmetry_step_passes_clean_and_fails_a_long_string(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    cases = ROOT / "tests" / "cases"
    sizing = json.loads((cases / "symmetry_sizing.json").read_text())
    (tmp_path / "build" / "ppf8").mkdir(parents=True)
    (tmp_path / "build" / "ppf8" / "filter.json").write_text(json.dumps(sizing))
    clean = cases / "symmetry_reference.spice"
    monkeypatch.chdir(tmp_path)
    assert cli.main(["symmetry", "specs/ppf8.toml", "--netlist", str(clean)]) == 0
    assert capsys.readouterr().out.endswith("SYMMETRY PASS\n")

    text = clean.read_text().replace("XRb1_7p_0_6 b1_7p_0_6 b1_7 ",
                                     "XRb1_7p_0_6 b1_7p_0_6 b1_7p_0_7 ")
    text = text.replace(".ends", f"XRb1_7p_0_7 b1_7p_0_7 b1_7 vss {sizing['resistor_unit']['model']} "
                                 f"L={sizing['resistor_unit']['l']} mult=1 m=1\n.ends")
    long = tmp_path / "long.spice"
    long.write_text(text)
    assert cli.main(["symmetry", "specs/ppf8.toml", "--netlist", str(long)]) == 1
    printed = capsys.readouterr().out
    assert "b1 arm 7: string from a2_0 has 8 units, the other arms 7" in printed
    assert printed.endswith("SYMMETRY FAIL (1 problems)\n")

    assert cli.main(["symmetry", "specs/ppf8.toml", "--netlist", "absent.spice"]) == 1
    assert "absent.spice: netlist not found" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Own checks on an extracted netlist
# -----------------------------------------------------------------------------

def _extracted(tmp_path, extra="", wiring=True):
    """The extracted case, with its wiring lines or without them, and lines added."""
    lines = (ROOT / "tests" / "cases" / "symmetry_extracted.spice").read_text().splitlines()
    if not wiring:
        lines = [line for line in lines if not line.startswith("Cw")]
    text = "\n".join(lines) + "\n"
    path = tmp_path / "ppf8_filter.spice"
    path.write_text(text.replace(".ends", extra + ".ends", 1))
    return path


def test_capacitance_step_fails_past_the_class_spread(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    # the case keeps only its first wiring lines, so they give way to 10 fF on every class net
    nets = [f"a1_{k}" for k in range(4)] + [f"a2_{k}" for k in range(4)] + \
        [f"b1_{k}" for k in range(8)] + [f"out{k}" for k in range(8)] + ["vp", "vn"]
    even = "".join(f"Ce{index} {net} vss 10f\n" for index, net in enumerate(nets))
    path = _extracted(tmp_path, even, wiring=False)
    assert cli.main(["capacitance", "specs/ppf8.toml", "--netlist", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "class b2    spread   0.00 fF" in printed
    assert "CAPACITANCE PASS" in printed
    path = _extracted(tmp_path, even + "Cx0 out0 vss 5f\n", wiring=False)
    assert cli.main(["capacitance", "specs/ppf8.toml", "--netlist", str(path)]) == 1
    printed = capsys.readouterr().out
    assert "class b2    spread   5.00 fF (out0 over out1)  OVER 2 fF" in printed
    assert "CAPACITANCE FAIL" in printed


def test_capacitance_step_without_netlist_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["capacitance", "specs/ppf8.toml"]) == 1
    assert "extracted netlist not found" in capsys.readouterr().err


def test_extracted_step_without_values_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    path = _extracted(tmp_path)
    assert cli.main(["extracted", "specs/ppf8.toml", "--netlist", str(path)]) == 1
    assert "values of the sign-off run not found" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def test_montecarlo_prints_worst_statistics_and_spread(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    arguments = ["montecarlo", "specs/ppf8.toml", "--samples", "5", "--seed", "3", "--sets", "3"]
    assert cli.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "5 samples at tt, seed 3, the sizing's own unit wiring" in printed
    assert re.search(r"MiM 0\.0\d\d\d % \(kit", printed)
    assert re.search(r"worst of 5: \d\.\d{3} deg at (140|240) MHz, sample [1-5]\n", printed)
    assert "over 3 further sets, seeds 4 to 6" in printed
    for label in ("both tones", "140 MHz", "240 MHz"):
        assert re.search(rf"{label}  median \d\.\d{{3}} deg  range \d\.\d{{3}} to", printed)
    assert (tmp_path / "build" / "kit" / "mim_sigma" / "deck.spice").is_file()

    # Extra wiring on one output of an extracted netlist moves the worst
    extracted = _extracted(tmp_path, "Cx0 out0 vss 20f\n")
    assert cli.main(arguments + ["--netlist", str(extracted)]) == 0
    wired = capsys.readouterr().out
    assert "wiring of ppf8_filter.spice" in wired
    first = re.search(r"worst of 5: (\S+) deg", printed).group(1)
    assert re.search(r"worst of 5: (\S+) deg", wired).group(1) != first


@pytest.mark.parametrize("flags, message", [
    (["--samples", "1"], "--samples 1"),
    (["--samples", "0"], "--samples 0"),
    (["--sets", "1"], "--sets 1"),
    (["--seed", "-2"], "--seed -2"),
    (["--netlist", "absent.spice"], "absent.spice: extracted netlist not found"),
])
def test_montecarlo_bad_arguments_stop(tmp_path, capsys, monkeypatch, flags, message):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["montecarlo", "specs/ppf8.toml", *flags]) == 1
    error = capsys.readouterr().err
    assert message in error and "Traceback" not in error


def test_montecarlo_garbled_seed_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        cli.main(["montecarlo", "specs/ppf8.toml", "--seed", "abc"])
    assert stop.value.code == 2
    assert "--seed: invalid int value: 'abc'" in capsys.readouterr().err


def test_montecarlo_needs_a_sizing(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["montecarlo", "specs/ppf8.toml"]) == 1
    assert "filter.json: sizing file not found" in capsys.readouterr().err
    _sized(tmp_path)
    (tmp_path / "build" / "ppf8" / "filter.json").write_text("{garbled")
    assert cli.main(["montecarlo", "specs/ppf8.toml"]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_montecarlo_netlist_of_another_cell_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\nC0 a b 1f\n.ends\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["montecarlo", "specs/ppf8.toml", "--netlist", str(other)]) == 1
    assert "no subcircuit ppf8_filter" in capsys.readouterr().err


def _values_beside_model(tmp_path, netlist, shift_deg=0.0, shift_db=0.0):
    """values.csv holding the model's own figures, shifted at tt and 240 MHz."""
    from microsizer.filter import extracted
    sizing = json.loads((tmp_path / "build" / "ppf8" / "filter.json").read_text())
    couplings, _ = extracted.wiring(netlist, sizing)
    predicted = extracted.predict(sizing, ["tt", "ss_hot", "ff_cold"], [140e6, 240e6],
                                  couplings, 50e-15)
    lines = ["row,where,value,unit,netlist"]
    for (corner, tone), figures in predicted.items():
        moved = (corner, tone) == ("tt", 240e6)
        error = figures["err_deg"] + (shift_deg if moved else 0.0)
        spread = figures["spread_db"] + (shift_db if moved else 0.0)
        lines.append(f"phase_error,{corner} fif={tone!r},{error:.9g},deg,layout")
        lines.append(f"amplitude_spread,{corner} fif={tone!r},{spread:.9g},dB,layout")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("shift_deg, shift_db, status", [
    (0.019, 0.0, 0), (-0.019, 0.009, 0), (0.021, 0.0, 1), (-0.021, 0.0, 1), (0.0, 0.011, 1),
    (0.0, -0.011, 1)])
def test_extracted_step_verdict_at_the_tolerance(tmp_path, capsys, monkeypatch,
                                                 shift_deg, shift_db, status):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    netlist = _extracted(tmp_path)
    values = _values_beside_model(tmp_path, netlist, shift_deg, shift_db)
    assert cli.main(["extracted", "specs/ppf8.toml", "--netlist", str(netlist),
                     "--values", str(values)]) == status
    printed = capsys.readouterr().out
    assert ("PREDICTION PASS" in printed) == (status == 0)
    assert ("PREDICTION FAIL, 1 of 12 figures outside the tolerance" in printed) == (status == 1)


# -----------------------------------------------------------------------------
# Strict sizing file, steps out of order and files in place of folders
# -----------------------------------------------------------------------------

def _tree(folder):
    """Every path under folder with its bytes, or the bytes of folder if it is a file."""
    if folder.is_file():
        return folder.read_bytes()
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def test_misspelt_wiring_stops_predict_and_keeps_its_output(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    _sized(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["predict", "specs/ppf8.toml"]) == 0
    capsys.readouterr()
    path = tmp_path / "build" / "ppf8" / "filter.json"
    sizing = json.loads(path.read_text())
    unit = sizing["capacitor_unit"]
    unit["wiring_farad"] = unit.pop("wiring_farads")
    path.write_text(json.dumps(sizing, indent=1) + "\n")

    before = _tree(tmp_path / "build")
    assert cli.main(["predict", "specs/ppf8.toml"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == ("microsizer: build/ppf8/filter.json: capacitor_unit.wiring_farad: "
                           "unknown field\n")
    assert _tree(tmp_path / "build") == before


@pytest.mark.parametrize("step", ["schematic", "layout", "predict", "symmetry", "capacitance",
                                  "montecarlo", "extracted", "study", "wiring"])
def test_step_before_filter_asks_for_it(tmp_path, capsys, monkeypatch, step):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "specs/ppf8.toml"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == ("microsizer: build/ppf8/filter.json: sizing file not found, run "
                           "`microsizer filter specs/ppf8.toml` first\n")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("blocker, step", [
    ("build/layout", "layout"), ("build/netlist", "schematic"), ("build/ppf8", "filter"),
    ("build/ppf8", "crossings"), ("build/ppf8", "predict"), ("build/ppf8", "layout"),
    ("build/kit", "filter"), ("build/kit", "montecarlo"), ("build/study", "study"),
    ("build/wiring", "wiring"), ("build", "gmid"), ("build", "filter"), ("build", "schematic"),
    ("build", "crossings")])
def test_file_in_place_of_a_build_folder_is_named(tmp_path, capsys, monkeypatch, blocker, step):
    _project(tmp_path)
    if blocker not in ("build", "build/ppf8"):
        _sized(tmp_path)
    (tmp_path / blocker).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocker).write_text("a file\n")
    before = _tree(tmp_path / "build")
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "specs/ppf8.toml"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"microsizer: {blocker}: expected a folder, found a file\n"
    assert _tree(tmp_path / "build") == before


def test_plot_folder_that_is_a_file_stops_gmid_before_its_runs(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    (tmp_path / "plots").write_text("a file\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["gmid", "specs/ppf8.toml", "--plot", "plots"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == "microsizer: plots: expected a folder, found a file\n"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("frequencies, shown", [
    ("[140e6, 140e6]", "expected ascending tones, 140 MHz is not above 140 MHz"),
    ("[140e6, 240e6, 240e6]", "expected ascending tones, 240 MHz is not above 240 MHz"),
    ("[140e6]", "expected two tones or more"),
])
@pytest.mark.parametrize("step", ["spec", "poles", "filter", "study"])
def test_tones_that_do_not_ascend_stop_in_the_specification(tmp_path, capsys, monkeypatch,
                                                             frequencies, shown, step):
    _project(tmp_path, lambda text: text.replace("frequencies = [140e6, 240e6]",
                                                 f"frequencies = {frequencies}"))
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "specs/ppf8.toml"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"microsizer: tones.frequencies: {shown}")
    assert printed.err.count("\n") == 1
    assert not (tmp_path / "build").exists()
