# -----------------------------------------------------------------------------
# test_extracted.py  Extracted wiring in the nodal model
# -----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from microsizer import ngspice, spec
from microsizer.filter import extracted, measure, netlist

CASES = Path(__file__).resolve().parents[1] / "cases"
EXTRACTED = CASES / "symmetry_extracted.spice"
TONES = [140e6, 240e6]
TOLERANCE = {"err_deg": 0.02, "spread_db": 0.01}
HEADER = "row,where,value,unit,netlist\n"

# Added wiring: an output, a string-inner net of b1 and of b2, and two stage nets
ADDED = ["Cx0 out0 vss 5e-15",
         "Cx1 net_219_52_15_4 out2 3e-15",
         "Cx2 net_210_07_32_21 vss 2e-15",
         "Cx3 a1_0 a2_3 4e-15"]


@pytest.fixture(scope="module")
def sizing():
    return json.loads((CASES / "symmetry_sizing.json").read_text())


def _variant(tmp_path, add=(), replace=()):
    text = EXTRACTED.read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    text = text.replace(".ends", "\n".join(add) + "\n.ends", 1) if add else text
    path = tmp_path / "ppf8_filter.spice"
    path.write_text(text)
    return path


def _values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


# -----------------------------------------------------------------------------
# Inner nets of the strings
# -----------------------------------------------------------------------------

def test_every_inner_net_is_named(sizing):
    names = extracted.inner_names(EXTRACTED, sizing)
    assert len(names) == 8 * (6 + 4 + 6) + 8
    assert names["net_210_07_32_21"] == "b2_0_0_1"
    assert len(set(names.values())) == len(names)


def test_string_that_the_sizing_lacks_fails(tmp_path, sizing):
    # the b2 string of arm 0 loses its inner net and becomes one unit
    path = _variant(tmp_path, replace=[("X307 out0 net_210_07_32_21", "X307 out0 b1_0")])
    with pytest.raises(extracted.ExtractedError):
        extracted.inner_names(path, sizing)


def test_missing_and_garbled_netlists_fail(tmp_path, sizing):
    with pytest.raises(extracted.ExtractedError, match="not found"):
        extracted.inner_names(tmp_path / "none.spice", sizing)
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\x00\x81 not a netlist\n")
    with pytest.raises(extracted.ExtractedError):
        extracted.wiring(garbled, sizing)


def test_wiring_renames_inner_nets(tmp_path, sizing):
    couplings, floating = extracted.wiring(_variant(tmp_path, ADDED), sizing)
    assert ("b1_0m_0_6", "out2", 3e-15) in couplings
    assert ("b2_0_0_1", "vss", 2e-15) in couplings
    assert floating == []


def test_floating_net_on_vss_is_left_out(tmp_path, sizing):
    path = _variant(tmp_path, ["Cx9 net_loose vss 6e-15"])
    couplings, floating = extracted.wiring(path, sizing)
    assert floating == ["net_loose"]
    assert all("net_loose" not in item for item in couplings)


def test_foreign_net_on_a_filter_net_fails(tmp_path, sizing):
    path = _variant(tmp_path, ["Cx9 net_loose out3 1e-15"])
    with pytest.raises(extracted.ExtractedError, match="net_loose"):
        extracted.wiring(path, sizing)


# -----------------------------------------------------------------------------
# Against ngspice on the same extracted netlist
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(sizing, tmp_path_factory):
    """Figures of one ngspice run of the case with added wiring, kit devices at tt."""
    folder = tmp_path_factory.mktemp("extracted_bench")
    path = _variant(folder, ADDED)
    deck = netlist.phase_deck(sizing, TONES, "extracted filter against the nodal model",
                              ngspice.header("tt", "typ", "typ") + ".temp 27",
                              cell_text=path.read_text())
    found = ngspice.run(deck, folder / "run", figures=netlist.phase_figures(sizing, TONES))
    table = {}
    for index, tone in enumerate(TONES):
        phasors = np.array(netlist.phasors(found, index))
        table[("tt", tone)] = {"err_deg": measure.phase_error(phasors),
                               "spread_db": measure.amplitude_spread(phasors)}
    return path, table


def _predicted(sizing, path):
    couplings, _ = extracted.wiring(path, sizing)
    return extracted.predict(sizing, ["tt"], TONES, couplings, 50e-15)


def test_model_with_wiring_meets_the_bench(sizing, bench):
    path, table = bench
    rows = extracted.compare(_predicted(sizing, path), table, TOLERANCE)
    assert len(rows) == 4
    assert all(row["within"] for row in rows), rows
    assert max(abs(row["difference"]) for row in rows) < 0.002


def test_doubled_capacitor_falls_outside(sizing, bench):
    path, table = bench
    doubled = copy.deepcopy(sizing)
    doubled["capacitor_unit"]["farads"] *= 2
    rows = extracted.compare(_predicted(doubled, path), table, TOLERANCE)
    assert not all(row["within"] for row in rows)


def test_swapped_sense_falls_outside(sizing, bench):
    path, table = bench
    swapped = copy.deepcopy(sizing)
    for stage in swapped["stages"]:
        if "capacitor" in stage:
            stage["capacitor"]["shift"] = -stage["capacitor"]["shift"]
    rows = extracted.compare(_predicted(swapped, path), table, TOLERANCE)
    assert all(not row["within"] for row in rows if row["figure"] == "err_deg")


def test_wiring_left_out_falls_outside(sizing, bench):
    path, table = bench
    bare = extracted.predict(sizing, ["tt"], TONES, [], 50e-15)
    rows = extracted.compare(bare, table, TOLERANCE)
    assert not all(row["within"] for row in rows)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _one(err, spread):
    return {("tt", 140e6): {"err_deg": err, "spread_db": spread}}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_just_inside_and_just_outside(sign):
    measured = _one(0.40, 0.10)
    inside = extracted.compare(_one(0.40 + sign * 0.019, 0.10 + sign * 0.009), measured,
                               TOLERANCE)
    assert all(row["within"] for row in inside)
    phase = extracted.compare(_one(0.40 + sign * 0.021, 0.10), measured, TOLERANCE)
    assert [row["within"] for row in phase] == [False, True]
    spread = extracted.compare(_one(0.40, 0.10 + sign * 0.011), measured, TOLERANCE)
    assert [row["within"] for row in spread] == [True, False]


def test_unsimulated_corner_fails():
    with pytest.raises(extracted.ExtractedError, match="no simulated figures at ss_hot"):
        extracted.compare({("ss_hot", 140e6): {"err_deg": 0.1, "spread_db": 0.1}},
                          _one(0.1, 0.1), TOLERANCE)
    with pytest.raises(extracted.ExtractedError, match="no simulated spread_db"):
        extracted.compare(_one(0.1, 0.1), {("tt", 140e6): {"err_deg": 0.1}}, TOLERANCE)


# -----------------------------------------------------------------------------
# Values of the sign-off run
# -----------------------------------------------------------------------------

def test_values_are_read_and_samples_skipped(tmp_path):
    path = _values(tmp_path, [
        "phase_error,tt fif=140000000.0,0.440456,deg,layout",
        "amplitude_spread,tt fif=140000000.0,0.097,dB,layout",
        "phase_error_mc,tt fif=140000000.0 sample 1,0.53,deg,layout",
        "phase_error,ss_hot fif=240000000.0,0.675349,deg,layout"])
    table = extracted.simulated(path)
    assert table[("tt", 140e6)] == {"err_deg": 0.440456, "spread_db": 0.097}
    assert table[("ss_hot", 240e6)] == {"err_deg": 0.675349}


@pytest.mark.parametrize("text, message", [
    ("", "not a values table"),
    ("row;where;value\n", "not a values table"),
    (HEADER, "no phase_error"),
    (HEADER + "phase_error,tt fif=140000000.0,abc,deg,layout\n", "cannot read value"),
    (HEADER + "phase_error,tt fif=140000000.0,nan,deg,layout\n", "not finite"),
    (HEADER + "phase_error,tt at 140 MHz,0.4,deg,layout\n", "cannot read where"),
    (HEADER + "phase_error,tt fif=140000000.0,0.4,deg\n", "expected 5 fields"),
    (HEADER + "phase_error,tt fif=140000000.0,0.4,deg,schematic\n", "not on the extracted"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.simulated(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="not found"):
        extracted.simulated(tmp_path / "values.csv")


def test_tolerance_is_the_one_of_the_specification():
    block = spec.load(Path(__file__).resolve().parents[2] / "specs" / "ppf8.toml")
    assert {"err_deg": block.budget["prediction_deg"],
            "spread_db": block.budget["prediction_db"]} == TOLERANCE
