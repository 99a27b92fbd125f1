# -----------------------------------------------------------------------------
# test_symmetry.py  Arm symmetry of the filter netlists
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from microsizer.filter import symmetry

CASES = Path(__file__).resolve().parents[1] / "cases"
REFERENCE = CASES / "symmetry_reference.spice"
EXTRACTED = CASES / "symmetry_extracted.spice"
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def sizing():
    return json.loads((CASES / "symmetry_sizing.json").read_text())


def _variant(tmp_path, source, replace=(), add=()):
    """Copy of a case with lines replaced and devices added before .ends."""
    text = source.read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    lines = text.splitlines()
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    lines[end:end] = list(add)
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _longer_p_string(arm):
    """Reference edits giving the string from input j+1 of b1 arm an eighth unit."""
    replace = [(f"XRb1_{arm}p_0_6 b1_{arm}p_0_6 b1_{arm} ",
                f"XRb1_{arm}p_0_6 b1_{arm}p_0_6 b1_{arm}p_0_7 ")]
    add = [f"XRb1_{arm}p_0_7 b1_{arm}p_0_7 b1_{arm} vss {RESISTOR} L=9.65 mult=1 m=1"]
    return replace, add


# -----------------------------------------------------------------------------
# Clean netlists
# -----------------------------------------------------------------------------

def test_reference_passes(sizing):
    assert symmetry.check(REFERENCE, sizing) == []


def test_extracted_passes_with_dummies_apart(sizing):
    assert symmetry.check(EXTRACTED, sizing) == []
    found = symmetry.survey(EXTRACTED, sizing)
    assert found.dummies == {"capacitor": 72, "resistor": 10}
    assert [len(arm.strings) for arm in found.stages["b1"]] == [3] * 8


def test_report_lines(sizing):
    found = symmetry.survey(REFERENCE, sizing)
    text = symmetry.format_report([], found)
    assert text.splitlines()[-1] == "SYMMETRY PASS"
    assert "b1   8 arms" in text
    text = symmetry.format_report(["b1 arm 7: odd"])
    assert text.splitlines() == ["b1 arm 7: odd", "SYMMETRY FAIL (1 problems)"]


# -----------------------------------------------------------------------------
# Unit counts
# -----------------------------------------------------------------------------

def test_extra_unit_in_reference(tmp_path, sizing):
    replace, add = _longer_p_string(7)
    path = _variant(tmp_path, REFERENCE, replace, add)
    assert symmetry.check(path, sizing) == [
        "b1 arm 7: string from a2_0 has 8 units, the other arms 7"]


def test_extra_unit_in_extracted(tmp_path, sizing):
    path = _variant(tmp_path, EXTRACTED,
                    [("X152 b1_7 net_312_13_49_02", "X152 net_added net_312_13_49_02")],
                    [f"X900 b1_7 net_added vss {RESISTOR} l=9.65"])
    assert symmetry.check(path, sizing) == [
        "b1 arm 7: string from a2_0 has 8 units, the other arms 7"]


def test_missing_unit(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [
        (f"XRb1_7p_0_6 b1_7p_0_6 b1_7 vss {RESISTOR} L=9.65 mult=1 m=1\n", ""),
        ("b1_7p_0_5 b1_7p_0_6 vss", "b1_7p_0_5 b1_7 vss")])
    assert symmetry.check(path, sizing) == [
        "b1 arm 7: string from a2_0 has 6 units, the other arms 7"]


@pytest.mark.parametrize("arm", [0, 7])
@pytest.mark.parametrize("reverse", [False, True])
def test_odd_arm_first_or_last(tmp_path, sizing, arm, reverse):
    replace, add = _longer_p_string(arm)
    path = _variant(tmp_path, REFERENCE, replace, add)
    if reverse:
        lines = path.read_text().splitlines()
        body = [line for line in lines[2:-1] if line.startswith("X")]
        path.write_text("\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n")
    assert symmetry.check(path, sizing) == [
        f"b1 arm {arm}: string from a2_0 has 8 units, the other arms 7"]


# -----------------------------------------------------------------------------
# Unit sizes on the drawing grid
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("length, shown", [
    ("9.66", "l=9.66"),
    ("9.64", "l=9.64"),
    ("9.6526", "l=9.655"),
    ("9.6524", None),
    ("9.6500001", None),
])
def test_unit_length(tmp_path, sizing, length, shown):
    path = _variant(tmp_path, REFERENCE, [
        (f"XRb1_7p_0_3 b1_7p_0_3 b1_7p_0_4 vss {RESISTOR} L=9.65",
         f"XRb1_7p_0_3 b1_7p_0_3 b1_7p_0_4 vss {RESISTOR} L={length}")])
    expected = [] if shown is None else [
        f"b1 arm 7: string from a2_0, unit 4 from the output (XRb1_7p_0_3) has {shown}, "
        "the other arms l=9.65"]
    assert symmetry.check(path, sizing) == expected


@pytest.mark.parametrize("width, fails", [("7.21", True), ("7.2024", False)])
def test_capacitor_width_in_extracted(tmp_path, sizing, width, fails):
    path = _variant(tmp_path, EXTRACTED, [(f"X216 out7 b1_1 {CAPACITOR} l=7.2 w=7.2",
                                           f"X216 out7 b1_1 {CAPACITOR} l=7.2 w={width}")])
    expected = ["b2 arm 7: capacitor to b1_1 has 1 unit with w=7.21 l=7.2, "
                "the other arms w=7.2 l=7.2"] if fails else []
    assert symmetry.check(path, sizing) == expected


def test_flipped_capacitor(tmp_path, sizing):
    path = _variant(tmp_path, EXTRACTED, [(f"X216 out7 b1_1 {CAPACITOR}",
                                           f"X216 b1_1 out7 {CAPACITOR}")])
    assert symmetry.check(path, sizing) == [
        "b2 arm 7: capacitor to b1_1 has 1 unit with top plate on the input, "
        "the other arms on the output"]


# -----------------------------------------------------------------------------
# Start nets under rotation of the ring
# -----------------------------------------------------------------------------

def test_string_on_wrong_input(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [("XRb1_3m_0_0 a2_1 ", "XRb1_3m_0_0 a2_2 ")])
    assert symmetry.check(path, sizing) == [
        "b1 arm 3: strings start at a2_1, a2_2, a2_2, the ring asks for a2_1, a2_1, a2_2"]


def test_string_on_wrong_input_extracted(tmp_path, sizing):
    path = _variant(tmp_path, EXTRACTED, [("X123 a2_0 a1_0 ", "X123 a2_0 a1_1 ")])
    assert symmetry.check(path, sizing) == [
        "a2 arm 0: strings start at a1_1, the ring asks for a1_0"]


def test_capacitor_on_wrong_input(tmp_path, sizing):
    replace = [(f"XCa2_0_{unit} a2_0 a1_1 ", f"XCa2_0_{unit} a2_0 a1_2 ") for unit in range(3)]
    path = _variant(tmp_path, REFERENCE, replace)
    assert symmetry.check(path, sizing) == [
        "a2 arm 0: capacitors go to a1_2, the ring asks for a1_1"]


# -----------------------------------------------------------------------------
# Majority
# -----------------------------------------------------------------------------

def _wider_b2_groups(arms):
    return [f"XCb2_{arm}_1 out{arm} b1_{(arm + 2) % 8} {CAPACITOR} W=7.2 L=7.2 MF=1 m=1"
            for arm in arms]


def test_three_of_eight_odd(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, add=_wider_b2_groups([5, 0, 2]))
    assert symmetry.check(path, sizing) == [
        f"b2 arm {arm}: capacitor to b1_{arm + 2} has 2 units, the majority 1"
        for arm in (0, 2, 5)]


def test_four_of_eight_is_no_majority(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, add=_wider_b2_groups([0, 1, 2, 3]))
    problems = symmetry.check(path, sizing)
    assert problems[0] == "b2: no majority among 8 arms, 2 different"
    assert [problem.split(":")[0] for problem in problems[1:]] == [
        f"b2 arm {arm}" for arm in range(8)]
    assert problems[1] == "b2 arm 0: strings 2 units from b1_0, capacitors 2 units to b1_2"


# -----------------------------------------------------------------------------
# Devices that fit no string
# -----------------------------------------------------------------------------

def test_dangling_internal_net(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [("XRb1_7p_0_3 b1_7p_0_3", "XRb1_7p_0_3 b1_7p_x")])
    problems = symmetry.check(path, sizing)
    assert "XRb1_7p_0_2: internal net b1_7p_0_3 leads nowhere" in problems
    assert "XRb1_7p_0_3: internal net b1_7p_x leads nowhere" in problems


def test_branch_of_internal_net(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE,
                    add=[f"XRspur b1_7p_0_3 vss vss {RESISTOR} L=9.65 mult=1 m=1"])
    problems = symmetry.check(path, sizing)
    assert ("XRb1_7p_0_2, XRb1_7p_0_3, XRspur: internal net b1_7p_0_3 branches to 3 units"
            in problems)


def test_unknown_kind_and_plain_resistor(tmp_path, sizing):
    path = _variant(tmp_path, EXTRACTED, add=[
        "X901 a1_0 vp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "Rtie a1_0 0 1e15"])
    problems = symmetry.check(path, sizing)
    assert any(problem.startswith("X901: line") and "sky130_fd_pr__nfet_01v8" in problem
               for problem in problems)
    assert any(problem.startswith("Rtie: line") for problem in problems)


def test_capacitor_on_internal_net(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE,
                    add=[f"XCodd b1_7p_0_3 vss {CAPACITOR} W=7.2 L=7.2 MF=1 m=1"])
    problems = symmetry.check(path, sizing)
    assert ("XCodd: capacitor plate on internal net b1_7p_0_3, which no stage net reaches"
            in problems)


def test_body_on_internal_net(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [(
        "XRb1_7p_0_1 b1_7p_0_1 b1_7p_0_2 vss", "XRb1_7p_0_1 b1_7p_0_1 b1_7p_0_2 b1_7p_0_5")])
    assert "XRb1_7p_0_1: body on internal net b1_7p_0_5" in symmetry.check(path, sizing)


def test_loop_of_internal_nets(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, add=[
        f"XRring_0 ring_a ring_b vss {RESISTOR} L=9.65 mult=1 m=1",
        f"XRring_1 ring_b ring_a vss {RESISTOR} L=9.65 mult=1 m=1"])
    assert symmetry.check(path, sizing) == [
        "XRring_0, XRring_1: units on a loop of internal nets"]


def test_other_model_in_one_arm(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [(
        f"XRa2_2_0_0 a1_2 a2_2 vss {RESISTOR}",
        "XRa2_2_0_0 a1_2 a2_2 vss sky130_fd_pr__res_high_po_0p69")])
    assert symmetry.check(path, sizing) == [
        "a2 arm 2: string from a1_2, unit 1 from the output (XRa2_2_0_0) has model "
        f"sky130_fd_pr__res_high_po_0p69, the other arms {RESISTOR}"]


def test_continuation_lines(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [(
        f"XRa2_2_0_0 a1_2 a2_2 vss {RESISTOR} L=9.65 mult=1 m=1",
        f"XRa2_2_0_0 a1_2 a2_2\n+ vss {RESISTOR}\n+ L = 9.65 mult=1 m=1")])
    assert symmetry.check(path, sizing) == []


def test_string_off_every_output(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, add=[f"XRodd vp vn vss {RESISTOR} L=9.65 mult=1 m=1"])
    assert symmetry.check(path, sizing) == ["XRodd: runs from vp to vn and reaches no stage output"]


# -----------------------------------------------------------------------------
# Unreadable inputs
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path, sizing):
    with pytest.raises(symmetry.SymmetryError, match="netlist not found"):
        symmetry.check(tmp_path / "none.spice", sizing)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, sizing, text):
    path = tmp_path / "empty.spice"
    path.write_text(text)
    with pytest.raises(symmetry.SymmetryError, match="netlist is empty"):
        symmetry.check(path, sizing)


def test_no_subcircuit(tmp_path, sizing):
    path = _variant(tmp_path, REFERENCE, [(".subckt ppf8_filter", ".subckt other")])
    with pytest.raises(symmetry.SymmetryError, match="no subcircuit ppf8_filter"):
        symmetry.check(path, sizing)


def test_no_ends(tmp_path, sizing):
    path = tmp_path / "open.spice"
    path.write_text(REFERENCE.read_text().replace(".ends ppf8_filter", ""))
    with pytest.raises(symmetry.SymmetryError, match="has no .ends"):
        symmetry.check(path, sizing)


@pytest.mark.parametrize("line, message", [
    ("XRa1_0_0_0 vp", r":4: cannot read device line 'XRa1_0_0_0 vp'"),
    (f"XRa1_0_0_0 vp a1_0 vss {RESISTOR} L=9.6x5",
     r":4: value '9.6x5' of L on XRa1_0_0_0 is not a plain number"),
    (f"XRa1_0_0_0 vp a1_0 vss {RESISTOR} L=", r":4: cannot read parameter 'L='"),
    (f"XRa1_0_0_0 vp a1_0 L=9.65 vss {RESISTOR}", r":4: cannot read device line"),
    ("Q1 a b c npn", r":4: cannot read line 'Q1 a b c npn'"),
])
def test_garbled_line(tmp_path, sizing, line, message):
    path = _variant(tmp_path, REFERENCE, [(
        f"XRa1_0_0_0 vp a1_0 vss {RESISTOR} L=9.65 mult=1 m=1", line)])
    with pytest.raises(symmetry.SymmetryError, match=message):
        symmetry.check(path, sizing)


@pytest.mark.parametrize("line", ["Cw0 a1_0 a1_1", "Cw0 a1_0 a1_1 lots", "Rfloat0 n 0 1e15 x"])
def test_garbled_plain_element(tmp_path, sizing, line):
    path = _variant(tmp_path, EXTRACTED, add=[line])
    with pytest.raises(symmetry.SymmetryError, match=f"cannot read line '{line}'"):
        symmetry.check(path, sizing)


def test_bad_sizing(sizing):
    odd = json.loads(json.dumps(sizing))
    odd["stages"][2]["kind"] = "notch"
    with pytest.raises(symmetry.SymmetryError, match=r"stages\[2\]\.kind: 'notch'"):
        symmetry.check(REFERENCE, odd)
    with pytest.raises(symmetry.SymmetryError, match="sizing.ports: field is missing"):
        symmetry.check(REFERENCE, {"cell": "ppf8_filter"})
    del odd["stages"][2]["neighbour"]["parallel"]
    odd["stages"][2]["kind"] = "interpolating"
    with pytest.raises(symmetry.SymmetryError, match=r"stages\[2\]\.neighbour\.parallel"):
        symmetry.check(REFERENCE, odd)
