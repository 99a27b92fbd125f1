# -----------------------------------------------------------------------------
# test_wiring.py  Extracted wiring across MiM units against the side
# -----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from microsizer.filter import wiring
from microsizer.filter.layout import units as units_layout

CASES = Path(__file__).resolve().parents[1] / "cases"
SIZING = CASES / "wiring_sizing.json"
EXTRACTED = CASES / "wiring_extracted.spice"


@pytest.fixture
def sizing():
    return json.loads(SIZING.read_text())


def _write(tmp_path, text):
    path = tmp_path / "ppf8_filter.spice"
    path.write_text(text)
    return path


def _group(units, farads, stage="a2", arm="0", shared=False):
    return {"stage": stage, "arm": arm, "top": "t", "bottom": "b", "units": units,
            "farads": farads, "shared": shared}


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_groups_read_in_either_net_order(sizing):
    found = {(item["stage"], item["arm"]): item for item in wiring.groups(EXTRACTED, sizing)}
    assert len(found) == 8
    assert found[("a1", "1")]["farads"] == pytest.approx(15.3e-15)
    assert found[("a1", "3")]["farads"] == pytest.approx(15.3e-15)
    assert found[("a2", "2")]["farads"] == pytest.approx(5.3e-15)
    assert found[("a2", "3")]["bottom"] == "a1_0"
    assert found[("a1", "1")]["units"] == 3


def test_bottom_on_own_string_start_is_shared(sizing):
    shared = {(item["stage"], item["arm"]) for item in wiring.groups(EXTRACTED, sizing)
              if item["shared"]}
    assert shared == {("a1", "0"), ("a1", "2")}


def test_missing_empty_and_garbled_netlist(tmp_path, sizing):
    text = EXTRACTED.read_text()
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.groups(tmp_path / "none.spice", sizing)
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.groups(_write(tmp_path, ""), sizing)
    with pytest.raises(wiring.WiringError, match="unreadable value"):
        wiring.groups(_write(tmp_path, text.replace("5.3f\nC6", "5.3q\nC6")), sizing)
    with pytest.raises(wiring.WiringError, match="no capacitance between a2_3 and a1_0"):
        wiring.groups(_write(tmp_path, text.replace("C8 a2_3 a1_0 5.3f\n", "")), sizing)


def test_unreadable_sizing(sizing):
    with pytest.raises(wiring.WiringError, match="sizing: sizing.ports: field is missing"):
        wiring.groups(EXTRACTED, {"cell": "ppf8_filter"})
    del sizing["stages"][0]["inputs"]
    with pytest.raises(wiring.WiringError, match=r"stages\[0\]\.inputs: field is missing"):
        wiring.groups(EXTRACTED, sizing)


def test_unit_count_just_below_one(sizing):
    sizing["stages"][1]["capacitor"]["units"] = 0
    with pytest.raises(wiring.WiringError, match=r"stages\[1\]\.capacitor\.units: 0 is outside"):
        wiring.groups(EXTRACTED, sizing)
    sizing["stages"][1]["capacitor"]["units"] = 1
    wiring.groups(EXTRACTED, sizing)


# -----------------------------------------------------------------------------
# Fit per side
# -----------------------------------------------------------------------------

def test_unit_fit_recovers_line_and_leaves_out_shared(sizing):
    fit = wiring.unit_fit(wiring.groups(EXTRACTED, sizing))
    assert fit["per_unit"] == pytest.approx(5e-15)
    assert fit["fixed"] == pytest.approx(0.3e-15)
    assert fit["ratio"] == pytest.approx((2 * 15.3 + 4 * 5.3) / 10 * 1e-15)
    assert fit["groups"] == 6


def test_unit_fit_worst_both_orders():
    line = [_group(1, 5e-15, arm="0"), _group(3, 15e-15, arm="1"), _group(5, 25e-15, arm="2")]
    high, low = _group(3, 15.4e-15, arm="3"), _group(3, 14.8e-15, arm="4")
    for order in ([high, low], [low, high]):
        fit = wiring.unit_fit(line + order)
        assert fit["worst"]["arm"] == "3"
        assert fit["worst"]["residual"] > 0


def test_unit_fit_needs_two_unit_counts():
    with pytest.raises(wiring.WiringError, match="two unit counts"):
        wiring.unit_fit([_group(3, 15e-15), _group(3, 16e-15), _group(1, 6e-15, shared=True)])
    fit = wiring.unit_fit([_group(3, 15e-15), _group(1, 5e-15)])
    assert fit["per_unit"] == pytest.approx(5e-15)
    assert fit["fixed"] == pytest.approx(0.0, abs=1e-21)


# -----------------------------------------------------------------------------
# Law over the side
# -----------------------------------------------------------------------------

def test_law_both_orders_and_prediction():
    points = [(5.0, 1e-15 + 0.6e-15 * 5.0), (9.0, 1e-15 + 0.6e-15 * 9.0)]
    for order in (points, points[::-1]):
        fitted = wiring.law(order)
        assert fitted["fixed"] == pytest.approx(1e-15)
        assert fitted["slope"] == pytest.approx(0.6e-15)
        assert fitted["sides"] == [5.0, 9.0]
    assert wiring.predict(wiring.law(points), 7.2) == pytest.approx(1e-15 + 0.6e-15 * 7.2)


def test_law_area_form():
    points = [(4.0, 2e-15 + 0.05e-15 * 16), (10.0, 2e-15 + 0.05e-15 * 100)]
    fitted = wiring.law(points, form="area")
    assert fitted["fixed"] == pytest.approx(2e-15)
    assert wiring.predict(fitted, 7.2) == pytest.approx(2e-15 + 0.05e-15 * 7.2 ** 2)


def test_law_sides_just_inside_and_past_span():
    wiring.law([(7.0, 5e-15), (7.0 + wiring.MIN_SPAN, 6e-15)])
    with pytest.raises(wiring.WiringError, match="closer than"):
        wiring.law([(7.0, 5e-15), (7.0 + wiring.MIN_SPAN - 0.01, 6e-15)])


def test_law_refuses_bad_input():
    with pytest.raises(wiring.WiringError, match="exactly two"):
        wiring.law([(5.0, 5e-15), (7.0, 6e-15), (9.0, 7e-15)])
    with pytest.raises(wiring.WiringError, match="exactly two"):
        wiring.law([])
    with pytest.raises(wiring.WiringError, match="unknown"):
        wiring.law([(5.0, 5e-15), (9.0, 7e-15)], form="cubic")
    with pytest.raises(wiring.WiringError, match="not a positive side"):
        wiring.law([(-5.0, 5e-15), (9.0, 7e-15)])
    with pytest.raises(wiring.WiringError, match="not a positive side"):
        wiring.law([(5.0, float("nan")), (9.0, 7e-15)])


def test_check_at_third_side():
    fitted = wiring.law([(5.0, 4e-15), (9.0, 6e-15)])
    result = wiring.check(fitted, 7.0, 4.5e-15)
    assert result["predicted"] == pytest.approx(5e-15)
    assert result["error"] == pytest.approx(0.5e-15)
    assert result["relative"] == pytest.approx(0.5 / 4.5)
    with pytest.raises(wiring.WiringError, match="fitted on"):
        wiring.check(fitted, 9.0, 6e-15)
    with pytest.raises(wiring.WiringError, match="not positive"):
        wiring.check(fitted, 7.0, 0.0)


def test_report_of_three_sides():
    found = {}
    for side in (5.0, 7.2, 9.0):
        unit = 1e-15 + 0.6e-15 * side
        found[side] = [_group(9, 9 * unit, "a1", "1"), _group(9, 9 * unit + 4e-15, "a1", "0", True),
                       _group(3, 3 * unit, "a2", "0"), _group(1, unit, "b2", "0")]
    lines = wiring.report(found, [5.0, 9.0], forms=("perimeter",))
    assert sum("shared" in line for line in lines) == 3
    checks = [line for line in lines if line.strip().startswith("at  7.20 um")]
    assert len(checks) == 2
    assert all(re.search(r"error [+-]0\.000 fF", line) for line in checks)
    both = wiring.report(found, [5.0, 9.0])
    assert sum(line.strip().startswith("at  7.20 um") for line in both) == 4
    assert sum("(area)" in line for line in both) == 2


def test_stage_ratios_leave_out_shared():
    found = [_group(9, 45e-15, "a1", "1"), _group(9, 60e-15, "a1", "0", True),
             _group(3, 15.3e-15, "a2", "0"), _group(3, 15.9e-15, "a2", "1")]
    ratios = wiring.stage_ratios(found)
    assert ratios["a1"] == pytest.approx(5e-15)
    assert ratios["a2"] == pytest.approx(5.2e-15)


# -----------------------------------------------------------------------------
# Runner, failures before and around the tools
# -----------------------------------------------------------------------------

def test_run_refuses_sides_and_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="no sides"):
        wiring.run(SIZING, [], tmp_path)
    with pytest.raises(wiring.WiringError, match="repeat"):
        wiring.run(SIZING, [5.0, 5.0], tmp_path)
    with pytest.raises(wiring.WiringError, match="sizing file not found"):
        wiring.run(tmp_path / "none.json", [5.0], tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(wiring.WiringError, match="PDK_ROOT"):
        wiring.run(SIZING, [5.0], tmp_path)


def test_missing_configuration_builds_nothing(tmp_path, sizing):
    with pytest.raises(wiring.WiringError, match="configuration not found"):
        wiring.build_side(sizing, 5.0, tmp_path / "root", project=tmp_path)
    assert not (tmp_path / "root").exists()


def _fake_signoff(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_extract_fails_on_exit_code(tmp_path, monkeypatch):
    _fake_signoff(tmp_path, monkeypatch, "echo refused; exit 3")
    with pytest.raises(wiring.WiringError, match="failed with code 3"):
        wiring.extract(tmp_path, "signoff/ppf8.toml", "ppf8_filter")
    assert "refused" in (tmp_path / "extract.log").read_text()


def test_extract_fails_without_netlist(tmp_path, monkeypatch):
    _fake_signoff(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(wiring.WiringError, match="wrote no"):
        wiring.extract(tmp_path, "signoff/ppf8.toml", "ppf8_filter")


def test_extract_without_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="not on the PATH"):
        wiring.extract(tmp_path, "signoff/ppf8.toml", "ppf8_filter")


# -----------------------------------------------------------------------------
# Law that the sizing takes
# -----------------------------------------------------------------------------

# fF per unit of the landed counts, from 'microsizer wiring specs/ppf8.toml
# --sides 6.0 7.2 5.6 9.0 10.0 --fit 6.0 7.2'
EXTRACTED_PER_UNIT = {5.6: 3.721, 6.0: 4.165, 7.2: 5.652, 9.0: 8.375, 10.0: 10.125}


@pytest.mark.parametrize("side, measured", sorted(EXTRACTED_PER_UNIT.items()))
def test_sizing_law_against_extraction(side, measured):
    assert units_layout.mim_wiring(side) * 1e15 == pytest.approx(measured, abs=0.06)
