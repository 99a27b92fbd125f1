# -----------------------------------------------------------------------------
# test_kit.py  Filter load, admittance reader and kit deck
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from microsizer.buffer import kit
from microsizer.buffer.kit import KitError
from microsizer.filter import sizing as filter_sizing_file

FILTER_CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"
TYPICAL = {"name": "tt", "process": "tt", "temp": 27.0, "res": "typ", "cap": "typ"}

# Rows as ngspice wrdata writes them: each vector after its own scale
GOOD_ROWS = (" 1.000000000000e+06  2.000000000000e-04  1.000000000000e+06  3.000000000000e-05 \n"
             " 1.000000000000e+07  2.500000000000e-04  1.000000000000e+07  3.500000000000e-04 \n"
             " 1.000000000000e+08  4.000000000000e-04  1.000000000000e+08  3.000000000000e-03 \n")


def _write(tmp_path, text):
    path = tmp_path / kit.ADMITTANCE
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Admittance file
# -----------------------------------------------------------------------------

def test_admittance_reads(tmp_path):
    hertz, conductance, farads = kit.read_admittance(_write(tmp_path, GOOD_ROWS))
    assert list(hertz) == [1e6, 1e7, 1e8]
    assert list(conductance) == [2e-4, 2.5e-4, 4e-4]
    assert farads[1] == pytest.approx(3.5e-4 / (2 * math.pi * 1e7))


def test_missing_admittance_fails(tmp_path):
    with pytest.raises(KitError, match="admittance data not found"):
        kit.read_admittance(tmp_path / kit.ADMITTANCE)


def test_garbled_admittance_fails(tmp_path):
    rows = GOOD_ROWS.splitlines(keepends=True)
    rows[1] = " 1.0e+07  2.5e-04  1.0e+07  abc \n"
    with pytest.raises(KitError, match="not readable as numbers"):
        kit.read_admittance(_write(tmp_path, "".join(rows)))


@pytest.mark.parametrize("order", [[0, 2, 1], [0, 1, 1]])
def test_frequencies_not_rising_fail(tmp_path, order):
    rows = GOOD_ROWS.splitlines(keepends=True)
    with pytest.raises(KitError, match="frequencies must be positive and rising"):
        kit.read_admittance(_write(tmp_path, "".join(rows[index] for index in order)))


def test_three_columns_fail(tmp_path):
    rows = [" ".join(line.split()[:3]) + "\n" for line in GOOD_ROWS.splitlines()]
    with pytest.raises(KitError, match=r"expected four columns .* got \(3, 3\)"):
        kit.read_admittance(_write(tmp_path, "".join(rows)))


def test_single_row_fails(tmp_path):
    with pytest.raises(KitError, match="two rows or more"):
        kit.read_admittance(_write(tmp_path, GOOD_ROWS.splitlines(keepends=True)[0]))


# -----------------------------------------------------------------------------
# Load
# -----------------------------------------------------------------------------

def test_load_interpolates_in_log_frequency():
    load = kit.Load([1e6, 1e8], [1e-3, 3e-3], [1e-12, 3e-12])
    middle = load(1e7)
    assert middle.real == pytest.approx(2e-3)
    assert middle.imag == pytest.approx(2 * math.pi * 1e7 * 2e-12)
    assert load(1e8).real == pytest.approx(3e-3)


@pytest.mark.parametrize("frequency", [0.99e6, 1.01e8])
def test_load_outside_its_sweep_fails(frequency):
    load = kit.Load([1e6, 1e8], [1e-3, 3e-3], [1e-12, 3e-12])
    with pytest.raises(KitError, match="outside the load's sweep"):
        load(frequency)


# -----------------------------------------------------------------------------
# Reference resistor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("length, ohms", [(10.0, 1000.0), (40.0, 4000.0), (25.0, 2500.0),
                                          (70.0, 7000.0)])
def test_reference_resistance_is_linear_in_length(length, ohms):
    figures = {"ohms": {"reference_short": 1000.0, "reference_long": 4000.0}}
    assert kit.reference_ohms(figures, length) == pytest.approx(ohms)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def filter_sizing():
    return filter_sizing_file.read(FILTER_CASE)


def test_deck_holds_filter_sources_and_resistors(filter_sizing, stored_sizing):
    text = kit.deck(TYPICAL, 1.8, filter_sizing, stored_sizing)
    lines = text.splitlines()
    assert lines[0] == "* buffer load and passives, corner tt"
    assert f".subckt {filter_sizing['cell']} " in text
    assert "vp vp 0 dc 0.9 ac 0.5 0" in lines
    assert "vn vn 0 dc 0.9 ac 0.5 180" in lines
    for name, (width, length) in kit.resistors(stored_sizing).items():
        found = [line for line in lines if line.startswith(f"xr_{name} ")]
        assert len(found) == 1
        assert "sky130_fd_pr__res_high_po" in found[0] and f"l={length:g}" in found[0]
    assert len([line for line in lines if line.startswith("xr_")]) == len(
        kit.resistors(stored_sizing))
    assert text.rstrip().endswith(".end")


def test_deck_names_the_measured_figures(filter_sizing, stored_sizing):
    text = kit.deck(TYPICAL, 1.8, filter_sizing, stored_sizing)
    for name in kit.resistors(stored_sizing):
        assert f"print ohms_{name}" in text
    assert f"wrdata {kit.ADMITTANCE} conductance susceptance" in text
    assert "print body_farads coupling_farads cgd_nfet cgd_pfet" in text


def test_deck_of_unknown_process_fails(filter_sizing, stored_sizing):
    corner = dict(TYPICAL, name="odd", process="nokit")
    with pytest.raises(KitError, match="corner odd: process 'nokit' is unknown"):
        kit.deck(corner, 1.8, filter_sizing, stored_sizing)


def test_resistors_cover_unit_reference_gate_divider_and_startup(stored_sizing):
    found = kit.resistors(stored_sizing)
    assert set(found) == {"unit", "reference_short", "reference_long", "gate", "divider",
                          "startup"}
    assert found["unit"] == (1.41, 9.65)
    assert [found["reference_short"][1], found["reference_long"][1]] == list(
        kit.REFERENCE_LENGTHS)
    assert np.all(np.array(list(found.values())) > 0)


# -----------------------------------------------------------------------------
# Narrow servo load
# -----------------------------------------------------------------------------

def test_deck_holds_the_load_diodes_at_one_density(filter_sizing, stored_sizing):
    lines = kit.deck(TYPICAL, 1.8, filter_sizing, stored_sizing).splitlines()
    narrow = kit.circuit.SERVO["load_width"]
    assert f"iln ln 0 dc {kit.LOAD_DENSITY * narrow:g}" in lines
    assert f"ilf lf 0 dc {kit.LOAD_DENSITY * 5.0:g}" in lines
    assert any(line.startswith("xln ln ln sl sl sky130_fd_pr__pfet_01v8 w=1 l=2 ")
               for line in lines)
    assert "print load_shift" in lines


def test_load_shift_moves_the_table_onto_the_narrow_load(tmp_path, parts_kit):
    # The narrow diode of the kit against the table's finger with the shift
    from microsizer import ngspice
    from microsizer.buffer.devices import Shifted
    from microsizer.kit import gmid

    narrow, length = kit.circuit.SERVO["load_width"], kit.circuit.SERVO["load_length"]
    deck = "\n".join(["* load diodes", ngspice.header("tt", "typ", "typ"), ".temp 27",
                      "vsl sl 0 dc 1.8",
                      f"xln ln ln sl sl sky130_fd_pr__pfet_01v8 {gmid.geometry(narrow, length)}",
                      f"iln ln 0 dc {kit.LOAD_DENSITY * narrow:g}",
                      f"xlf lf lf sl sl sky130_fd_pr__pfet_01v8 {gmid.geometry(5.0, length)}",
                      f"ilf lf 0 dc {kit.LOAD_DENSITY * 5.0:g}",
                      ".control", "op", "let load_shift = v(lf) - v(ln)",
                      "let narrow_vsg = 1.8 - v(ln)", "print load_shift narrow_vsg", ".endc",
                      ".end"])
    found = ngspice.run(deck, tmp_path, ["load_shift", "narrow_vsg"])
    assert -0.1 < found["load_shift"] < -0.03
    device = Shifted(parts_kit("pfet", length), found["load_shift"])
    assert device.diode(kit.LOAD_DENSITY * narrow, narrow) == pytest.approx(
        found["narrow_vsg"], abs=3e-3)
    plain = parts_kit("pfet", length).diode(kit.LOAD_DENSITY * narrow, narrow)
    assert abs(plain - found["narrow_vsg"]) > 0.03


@pytest.mark.parametrize("shift, fails", [(-0.29, False), (-0.31, True), (0.31, True),
                                          (None, True), (float("nan"), True)])
def test_load_shift_past_its_bound_fails(monkeypatch, tmp_path, filter_sizing, stored_sizing,
                                         shift, fails):
    names = [f"ohms_{name}" for name in kit.resistors(stored_sizing)]
    names += ["body_farads", "coupling_farads", "cgd_nfet", "cgd_pfet"]

    def run(deck, folder, figures):
        (Path(folder) / kit.ADMITTANCE).write_text(GOOD_ROWS)
        return dict({name: 1.0 for name in names}, load_shift=shift)

    monkeypatch.setattr(kit.ngspice, "run", run)
    tmp_path.mkdir(exist_ok=True)
    if fails:
        with pytest.raises(KitError, match="load_shift came out as"):
            kit.run(TYPICAL, 1.8, filter_sizing, stored_sizing, tmp_path)
    else:
        assert kit.run(TYPICAL, 1.8, filter_sizing, stored_sizing, tmp_path)["load_shift"] == shift
