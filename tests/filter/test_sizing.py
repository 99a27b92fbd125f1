# -----------------------------------------------------------------------------
# test_sizing.py  Field checks of the sizing file
# -----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from microsizer.filter import sizing as sizing_file

CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"
CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture
def case():
    return json.loads(CASE.read_text())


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


def test_prediction_needs_the_choice(case):
    del case["choice"]
    sizing_file.check(case)
    _fails(case, "choice", CORNERS)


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
