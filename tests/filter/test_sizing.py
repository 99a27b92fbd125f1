# -----------------------------------------------------------------------------
# test_sizing.py  Field checks of the sizing file
# -----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from microsizer.filter import sizing as sizing_file

CASES = Path(__file__).resolve().parents[1] / "cases"
CASE = CASES / "ppf8_filter_sizing.json"
CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture
def case():
    return json.loads(CASE.read_text())


@pytest.fixture
def built():
    """A sizing as the filter step writes it, crossings and every choice field included."""
    return json.loads((CASES / "symmetry_sizing.json").read_text())


def _fails(sizing, field, corners=None):
    with pytest.raises(sizing_file.SizingFileError, match=field.replace(".", r"\.")
                       .replace("[", r"\[").replace("]", r"\]")):
        sizing_file.check(sizing, corners)


def test_case_reads_with_and_without_choice():
    sizing_file.read(CASE)
    sizing_file.read(CASE, CORNERS)


# -----------------------------------------------------------------------------
# Fields
# -----------------------------------------------------------------------------

def test_length_that_is_no_number(case):
    case["resistor_unit"]["l"] = "abc"
    _fails(case, "resistor_unit.l")


def test_negative_capacitor_count(case):
    case["stages"][0]["capacitor"]["units"] = -3
    _fails(case, "stages[0].capacitor.units")


def test_counts_just_past_their_bounds(case):
    for value, good in ((0, False), (1, True), (1000, True), (1001, False), (2.0, False),
                        (True, False)):
        edited = copy.deepcopy(case)
        edited["stages"][1]["capacitor"]["units"] = value
        if good:
            sizing_file.check(edited)
        else:
            _fails(edited, "stages[1].capacitor.units")


def test_width_just_past_the_kit_range(case):
    for value, good in ((0.35, True), (0.349, False), (5.73, True), (5.731, False)):
        case["resistor_unit"]["w"] = value
        if good:
            sizing_file.check(case)
        else:
            _fails(case, "resistor_unit.w")


@pytest.mark.parametrize("edit, field", [
    (lambda s: s["resistor_unit"].update(model="nokit_res"), "resistor_unit.model"),
    (lambda s: s["capacitor_unit"].update(farads=float("nan")), "capacitor_unit.farads"),
    (lambda s: s["capacitor_unit"].pop("w"), "capacitor_unit.w"),
    (lambda s: s["stages"][3].update(kind="ladder"), "stages[3].kind"),
    (lambda s: s["stages"][2]["neighbour"].update(series="7"), "stages[2].neighbour.series"),
    (lambda s: s["stages"][1]["inputs"].__setitem__(2, "a9_2"), "stages[1].inputs[2]"),
    (lambda s: s["stages"][1]["outputs"].__setitem__(0, "a1_0"), "stages[1].outputs[0]"),
    (lambda s: s["stages"][3]["outputs"].__setitem__(7, "b9_7"), "stages[3].outputs[7]"),
    (lambda s: s["stages"][3]["capacitor"].update(shift=0), "stages[3].capacitor.shift"),
    (lambda s: s["stages"][0].pop("capacitor"), "stages[0].capacitor"),
    (lambda s: s.update(cell="ppf8 filter"), "cell"),
    (lambda s: s["ports"].remove("vss"), "ports"),
    (lambda s: s.update(stages=[]), "stages"),
])
def test_bad_field_is_named(case, edit, field):
    edit(case)
    _fails(case, field)


def test_every_step_needs_the_choice(case):
    del case["choice"]
    _fails(case, "sizing.choice: field is missing")
    _fails(case, "sizing.choice: field is missing", CORNERS)


def test_prediction_needs_every_corner(case):
    del case["choice"]["corner_factors"]["ss_hot"]
    _fails(case, "choice.corner_factors.ss_hot", CORNERS)
    case["choice"]["corner_factors"]["ss_hot"] = {"resistor": 1.2, "capacitor": "high",
                                                  "body_farads": 2e-15}
    _fails(case, "choice.corner_factors.ss_hot.capacitor", CORNERS)


def test_missed_budget_is_refused(case):
    case["choice"]["meets_budget"] = False
    _fails(case, "choice.meets_budget", CORNERS)


# -----------------------------------------------------------------------------
# Unknown, missing and garbled fields
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edit, field", [
    (lambda s: s.update(cells="ppf8_filter"), "sizing.cells"),
    (lambda s: s["resistor_unit"].update(ohm=2500.0), "resistor_unit.ohm"),
    (lambda s: s["capacitor_unit"].update(wiring_farad=6e-15), "capacitor_unit.wiring_farad"),
    (lambda s: s["stages"][0].update(capacitors={}), "stages[0].capacitors"),
    (lambda s: s["stages"][2].update(capacitor={"units": 1, "shift": 1}), "stages[2].capacitor"),
    (lambda s: s["stages"][0]["resistor"].update(serie=1), "stages[0].resistor.serie"),
    (lambda s: s["stages"][2]["neighbour"].update(paralel=1), "stages[2].neighbour.paralel"),
    (lambda s: s["stages"][3]["capacitor"].update(unit=1), "stages[3].capacitor.unit"),
    (lambda s: s["choice"].update(meets_budjet=True), "choice.meets_budjet"),
    (lambda s: s["choice"].update(cell_width=120.0), "choice.cell_width"),
    (lambda s: s["choice"]["corner_factors"]["ff_cold"].update(resistr=1.0),
     "choice.corner_factors.ff_cold.resistr"),
    (lambda s: s["choice"]["corner_factors"]["ss_cold_low"].update(body_farad=1e-15),
     "choice.corner_factors.ss_cold_low.body_farad"),
])
def test_unknown_field_is_named_in_every_section(built, edit, field):
    edit(built)
    for corners in (None, CORNERS):
        _fails(built, f"{field}: unknown field", corners)


def test_misspelt_field_is_named_before_the_missing_one(built):
    unit = built["capacitor_unit"]
    unit["wiring_farad"] = unit.pop("wiring_farads")
    with pytest.raises(sizing_file.SizingFileError) as error:
        sizing_file.check(built, CORNERS)
    assert str(error.value) == "capacitor_unit.wiring_farad: unknown field"


# Every field that a step reads
REQUIRED = ["cell", "ports", "resistor_unit", "capacitor_unit", "stages", "choice",
            "resistor_unit.model", "resistor_unit.w", "resistor_unit.l", "resistor_unit.ohms",
            "resistor_unit.body_farads", "capacitor_unit.model", "capacitor_unit.w",
            "capacitor_unit.l", "capacitor_unit.farads", "capacitor_unit.wiring_farads",
            "stages[0].name", "stages[0].kind", "stages[0].inputs", "stages[0].outputs",
            "stages[0].resistor", "stages[0].capacitor", "stages[0].resistor.series",
            "stages[0].resistor.parallel", "stages[0].capacitor.units",
            "stages[0].capacitor.shift", "stages[2].neighbour", "stages[2].neighbour.series",
            "stages[2].neighbour.parallel", "choice.meets_budget", "choice.corner_factors",
            "choice.corner_factors.tt", "choice.corner_factors.tt.resistor",
            "choice.corner_factors.ss_hot.capacitor", "choice.corner_factors.ff_cold.body_farads",
            "choice.corner_factors.ss_cold_low.resistor",
            "choice.corner_factors.ff_high_passives.capacitor"]


def _remove(sizing, field):
    *path, last = re.findall(r"[a-z_0-9]+|\[\d+\]", field)
    table = sizing
    for step in path:
        table = table[int(step[1:-1])] if step.startswith("[") else table[step]
    del table[last]


@pytest.mark.parametrize("field", REQUIRED)
def test_every_field_that_a_step_reads_is_required(built, field):
    _remove(built, field)
    where = field if "." in field else f"sizing.{field}"
    _fails(built, f"{where}: field is missing", CORNERS)


@pytest.mark.parametrize("field", ["resistor_unit.sigma", "choice.topology", "choice.rc_span",
                                   "choice.pole_spread", "choice.poles_hz",
                                   "choice.stage_ohms", "choice.capacitor_units",
                                   "choice.total_capacitor_units", "choice.device_area_um2",
                                   "choice.sides_outside_rc_span", "choice.predicted_err_deg",
                                   "choice.predicted_spread_db", "choice.corner_factors.tt.rc",
                                   "choice.corner_factors.tt.ohms",
                                   "choice.corner_factors.tt.farads"])
def test_field_that_no_step_reads_may_be_left_out(built, field):
    _remove(built, field)
    sizing_file.check(built, CORNERS)


def test_body_capacitance_is_required_of_the_locked_corners_only(built):
    factors = built["choice"]["corner_factors"]
    assert "body_farads" not in factors["ss_cold_low"]
    sizing_file.check(built, CORNERS)
    sizing_file.check(built, ["tt"])
    _fails(built, "choice.corner_factors.ss_cold_low.body_farads: field is missing",
           CORNERS + ["ss_cold_low"])


@pytest.mark.parametrize("edit, field", [
    (lambda s: s["capacitor_unit"].update(wiring_farads="6e-15"), "capacitor_unit.wiring_farads"),
    (lambda s: s["capacitor_unit"].update(wiring_farads=-1e-15), "capacitor_unit.wiring_farads"),
    (lambda s: s["resistor_unit"].update(body_farads=None), "resistor_unit.body_farads"),
    (lambda s: s["resistor_unit"].update(sigma="low"), "resistor_unit.sigma"),
    (lambda s: s["choice"].update(meets_budget="yes"), "choice.meets_budget"),
    (lambda s: s["choice"].update(corner_factors=[]), "choice.corner_factors"),
    (lambda s: s["choice"]["corner_factors"].update(tt=1.0), "choice.corner_factors.tt"),
    (lambda s: s["choice"]["corner_factors"]["ff_hot_low"].update(rc="x"),
     "choice.corner_factors.ff_hot_low.rc"),
    (lambda s: s["choice"].update(topology="ladder"), "choice.topology"),
    (lambda s: s["choice"].update(rc_span=[0.7]), "choice.rc_span"),
    (lambda s: s["choice"].update(capacitor_units=[9, 3.5, 1]), "choice.capacitor_units[1]"),
    (lambda s: s["choice"].update(sides_outside_rc_span=-1), "choice.sides_outside_rc_span"),
    (lambda s: s.update(generator=""), "sizing.generator"),
    (lambda s: s["stages"].__setitem__(1, "a2"), "stages[1]"),
])
def test_garbled_value_is_named(built, edit, field):
    edit(built)
    _fails(built, field, CORNERS)


@pytest.mark.parametrize("key", ["cell_width_um", "cell_height_um", "cell_area_um2"])
def test_cell_size_of_the_layout_is_a_positive_number(built, key):
    sizing_file.check(built, CORNERS)
    for value, good in ((1e-3, True), (240.5, True), (0.0, False), (-1.0, False),
                        ("wide", False), (True, False), (float("inf"), False)):
        built["choice"][key] = value
        if good:
            sizing_file.check(built, CORNERS)
        else:
            _fails(built, f"choice.{key}", CORNERS)


def test_wiring_just_past_its_bound(built):
    for value, good in ((0.0, True), (1e-13, True), (1.001e-13, False)):
        built["capacitor_unit"]["wiring_farads"] = value
        if good:
            sizing_file.check(built, CORNERS)
        else:
            _fails(built, "capacitor_unit.wiring_farads", CORNERS)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(sizing_file.SizingFileError, match="not found"):
        sizing_file.read(tmp_path / "none.json")
    empty = tmp_path / "empty.json"
    empty.write_text("")
    with pytest.raises(sizing_file.SizingFileError, match="not valid JSON"):
        sizing_file.read(empty)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": ')
    with pytest.raises(sizing_file.SizingFileError, match="garbled.json: not valid JSON"):
        sizing_file.read(garbled)
    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2]")
    with pytest.raises(sizing_file.SizingFileError, match="listed.json: sizing: expected a table"):
        sizing_file.read(listed)
