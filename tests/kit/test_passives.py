# -----------------------------------------------------------------------------
# test_passives.py  Kit passives and the ngspice runner
# -----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from microsizer import ngspice
from microsizer.filter import search as sizing
from microsizer.kit import passives

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ppf8.limits.toml"
TYPICAL = {"name": "tt", "process": "tt", "temp": 27, "res": "typ", "cap": "typ", "vdd": 1.8}

# Widths of the kit's fixed-width wrappers, lengths of a few units each
RESISTORS = [(1.41, 9.6), (2.85, 12.0), (5.73, 20.0)]
TOLERANCE = 0.01
REFERENCE_AMPS = 100e-6
REFERENCE_SECONDS = 100e-9
SIDES = (4.0, 7.0, 10.0)


def locked_corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def check_against(values, references, tolerance=TOLERANCE):
    """Fail unless every value is within the tolerance of its reference."""
    assert len(values) == len(references), "value and reference counts differ"
    for value, reference in zip(values, references):
        error = abs(value / reference - 1.0)
        assert error <= tolerance, (f"{value:.6g} differs from {reference:.6g} "
                                    f"by {100 * error:.2f} percent")


# -----------------------------------------------------------------------------
# Reference operating points
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def resistor_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    tool = passives.resistor_ohms(RESISTORS, TYPICAL, folder=folder / "tool")

    # Base device with an explicit width, driven by a current source
    elements, control, names = [], ["set numdgt=12", "op"], []
    for index, (width, length) in enumerate(RESISTORS):
        elements.append(f"i{index} 0 n{index} {REFERENCE_AMPS:g}")
        elements.append(f"x{index} n{index} 0 0 sky130_fd_pr__res_high_po "
                        f"w={width} l={length}")
        control.append(f"let reference{index} = v(n{index})/{REFERENCE_AMPS:g}")
        control.append(f"print reference{index}")
        names.append(f"reference{index}")
    deck = "\n".join(["* res_high_po reference by current source",
                      ngspice.header("tt", "typ", "typ"), ".temp 27", *elements,
                      ".control", *control, ".endc", ".end", ""])
    found = ngspice.run(deck, folder / "reference", names)
    return tool, [found[name] for name in names]


@pytest.fixture(scope="module")
def factors(tmp_path_factory):
    corners = locked_corners()
    folder = tmp_path_factory.mktemp("factors")
    forward = passives.rc_factors((1.41, 9.6), SIDES,
                                  [corners["tt"], corners["ss_hot"], corners["ff_cold"]],
                                  folder=folder / "forward")
    backward = passives.rc_factors((1.41, 9.6), SIDES,
                                   [corners["ff_cold"], corners["ss_hot"], corners["tt"]],
                                   folder=folder / "backward")
    return forward, backward


# -----------------------------------------------------------------------------
# Resistor values
# -----------------------------------------------------------------------------

def test_resistor_matches_kit_operating_point(resistor_values):
    tool, reference = resistor_values
    check_against(tool, reference)


def test_resistor_comparison_catches_errors(resistor_values):
    tool, reference = resistor_values
    check_against([value * 1.009 for value in reference], reference)
    check_against([value * 0.991 for value in reference], reference)
    for scale in (1.02, 0.98, 2.0, 0.5):
        with pytest.raises(AssertionError):
            check_against([value * scale for value in reference], reference)
    with pytest.raises(AssertionError):
        check_against(list(reversed(tool)), reference)
    with pytest.raises(AssertionError):
        check_against(tool, list(reversed(reference)))


def test_resistor_grows_with_length_and_falls_with_width(tmp_path):
    short, long, wide = passives.resistor_ohms([(1.41, 8.0), (1.41, 16.0), (2.85, 8.0)], TYPICAL,
                                               folder=tmp_path)
    assert long > 1.8 * short
    assert wide < 0.6 * short


def test_resistor_rejects_bad_sizes(tmp_path):
    for sizes in ([], [(0.0, 9.6)], [(1.41, -1.0)], [(1.41, "9.6")]):
        with pytest.raises(passives.KitError):
            passives.resistor_ohms(sizes, TYPICAL, folder=tmp_path)


def test_capacitor_matches_charging_ramp(tmp_path):
    tool = passives.capacitor_farads(7.0, 7.0, TYPICAL, folder=tmp_path / "tool")
    deck = "\n".join([
        "* cap_mim_m3_1 reference by constant-current charge",
        ngspice.header("tt", "typ", "typ"), ".temp 27",
        f"i0 0 top {REFERENCE_AMPS:g}",
        "x0 top 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ".control", "set numdgt=12",
        f"tran {REFERENCE_SECONDS / 100:g} {REFERENCE_SECONDS:g} uic",
        f"let reference = {REFERENCE_AMPS:g}*{REFERENCE_SECONDS:g}/v(top)[length(v(top))-1]",
        "print reference", ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path / "reference", ["reference"])
    check_against([tool], [found["reference"]])


# -----------------------------------------------------------------------------
# Corner factors
# -----------------------------------------------------------------------------

def test_factors_follow_the_corners(factors):
    forward, _ = factors
    at = passives.at_side(forward, 7.0)
    assert at["tt"]["resistor"] == pytest.approx(1.0, abs=1e-9)
    assert at["tt"]["capacitor"] == pytest.approx(1.0, abs=1e-9)
    assert at["ss_hot"]["resistor"] > 1.0
    assert at["ss_hot"]["capacitor"] > 1.0
    assert at["ff_cold"]["resistor"] < 1.0
    assert at["ff_cold"]["capacitor"] < 1.0
    assert at["ss_hot"]["rc"] == pytest.approx(at["ss_hot"]["resistor"] * at["ss_hot"]["capacitor"])


def test_capacitor_factor_of_another_side_against_operating_points(factors, tmp_path):
    # The corner offset of the MiM side weighs more on a small unit, so the
    # factor at 4.6 um lies 1.3 percent from the one at 7 um at ss_hot.
    forward, _ = factors
    corners = locked_corners()
    side = 4.6
    typical = passives.capacitor_farads(side, side, TYPICAL, folder=tmp_path / "typical")
    for name in ("ss_hot", "ff_cold"):
        direct = passives.capacitor_farads(side, side, corners[name],
                                           folder=tmp_path / name) / typical
        assert passives.capacitor_factor(forward[name], side) == pytest.approx(direct, rel=2e-4)
        assert abs(passives.capacitor_factor(forward[name], 7.0) / direct - 1.0) > 0.005


def test_factors_do_not_depend_on_corner_order(factors):
    forward, backward = factors
    assert list(forward) == ["tt", "ss_hot", "ff_cold"]
    assert list(backward) == ["ff_cold", "ss_hot", "tt"]
    for name in forward:
        assert forward[name] == backward[name]


def test_factors_reject_bad_corners(tmp_path):
    corners = locked_corners()
    missing = {key: value for key, value in corners["tt"].items() if key != "res"}
    with pytest.raises(passives.KitError, match="res"):
        passives.rc_factors((1.41, 9.6), SIDES, [missing], folder=tmp_path)
    with pytest.raises(passives.KitError, match="twice|unique"):
        passives.rc_factors((1.41, 9.6), SIDES, [corners["tt"], corners["tt"]],
                            folder=tmp_path)
    with pytest.raises(passives.KitError, match="xx"):
        passives.rc_factors((1.41, 9.6), SIDES, [dict(corners["tt"], process="xx")],
                            folder=tmp_path)
    with pytest.raises(passives.KitError, match="temp"):
        passives.rc_factors((1.41, 9.6), SIDES, [dict(corners["tt"], temp="hot")],
                            folder=tmp_path)
    with pytest.raises(passives.KitError, match="three different"):
        passives.rc_factors((1.41, 9.6), (7.0, 7.0, 10.0), [corners["tt"]], folder=tmp_path)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def test_unit_sigma_agrees_with_sizing_formula(tmp_path):
    # The sizing picks the unit length from its formula of the kit's body and
    # head terms, so the simulated mismatch holds that formula.
    width, length = 1.41, 9.6
    sigma = passives.unit_sigma(width, length, folder=tmp_path / "first")
    again = passives.unit_sigma(width, length, folder=tmp_path / "again")
    assert sigma == again
    expected = sizing.unit_sigma(width, length)
    assert abs(sigma / expected - 1.0) <= 0.25, f"{sigma:.5f} against {expected:.5f}"


def test_unit_sigma_rejects_too_few_samples(tmp_path):
    with pytest.raises(passives.KitError, match="samples"):
        passives.unit_sigma(1.41, 9.6, samples=1, folder=tmp_path)


# The kit's MiM area term scales by 1 + 4.7e-3 AGAUSS / sqrt(wc lc) with the
# plate grown by 0.15 um a side, so a 7.2 um unit has 0.064 percent.
MIM_MISMATCH = 4.7e-3
MIM_GROWTH = 0.15
MIM_TOLERANCE = 0.15


def mim_formula(width, length):
    return MIM_MISMATCH / math.sqrt((width + MIM_GROWTH) * (length + MIM_GROWTH))


@pytest.fixture(scope="module")
def mim_sigmas(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_sigma")
    return {side: passives.capacitor_sigma(side, side, folder=folder / f"side_{side:g}")
            for side in (7.2, 2.0)}


def test_capacitor_sigma_agrees_with_kit_formula(mim_sigmas):
    for side, sigma in mim_sigmas.items():
        check_against([sigma], [mim_formula(side, side)], MIM_TOLERANCE)


def test_capacitor_sigma_comparison_catches_a_factor_of_two(mim_sigmas):
    sides = list(mim_sigmas)
    for scale in (2.0, 0.5, math.sqrt(2.0)):
        with pytest.raises(AssertionError):
            check_against([mim_sigmas[sides[0]] * scale], [mim_formula(sides[0], sides[0])],
                          MIM_TOLERANCE)
    with pytest.raises(AssertionError):
        check_against([mim_sigmas[sides[0]]], [mim_formula(sides[1], sides[1])], MIM_TOLERANCE)
    with pytest.raises(AssertionError):
        check_against([mim_sigmas[sides[1]]], [mim_formula(sides[0], sides[0])], MIM_TOLERANCE)


def test_capacitor_sigma_repeats_with_its_seed(tmp_path):
    first = passives.capacitor_sigma(7.2, 7.2, samples=100, seed=3, folder=tmp_path / "first")
    again = passives.capacitor_sigma(7.2, 7.2, samples=100, seed=3, folder=tmp_path / "again")
    other = passives.capacitor_sigma(7.2, 7.2, samples=100, seed=4, folder=tmp_path / "other")
    assert first == again
    assert first != other


@pytest.mark.parametrize("arguments, message", [
    ({"width": "7.2"}, "w = '7.2'"),
    ({"width": 0.0}, "w = 0.0"),
    ({"length": -7.2}, "l = -7.2"),
    ({"length": float("nan")}, "l = nan"),
    ({"samples": 1}, "samples = 1"),
    ({"samples": 2.5}, "samples = 2.5"),
    ({"samples": True}, "samples = True"),
    ({"seed": 0}, "seed = 0"),
    ({"seed": "7"}, "seed = '7'"),
    ({"seed": True}, "seed = True"),
    ({"corner": dict(TYPICAL, process="xx")}, "xx"),
])
def test_capacitor_sigma_rejects_garbled_arguments(tmp_path, arguments, message):
    given = dict({"width": 7.2, "length": 7.2, "samples": 100, "seed": 7}, **arguments)
    with pytest.raises(passives.KitError, match=re.escape(message)):
        passives.capacitor_sigma(given.pop("width"), given.pop("length"), folder=tmp_path, **given)


# -----------------------------------------------------------------------------
# Model header
# -----------------------------------------------------------------------------

def test_header_loads_kit_files_by_absolute_path():
    text = ngspice.header("ss", "low", "low", mismatch=True, seed=3)
    root = str(Path(os.environ["PDK_ROOT"]).resolve())
    includes = [line.split(None, 1)[1] for line in text.splitlines()
                if line.startswith(".include")]
    assert includes
    for path in includes:
        assert path.startswith(root) and not path.startswith("/work")
        assert Path(path).is_file()
    for name in ("parameters_fet_ss", "parameters_res_low", "parameters_cap_low"):
        assert any(name in path for path in includes)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=3" in text
    assert ".param MC_MM_SWITCH=0" in ngspice.header("tt", "typ", "typ")


def test_header_rejects_unknown_values():
    with pytest.raises(ngspice.NgspiceError, match="xx"):
        ngspice.header("xx", "typ", "typ")
    with pytest.raises(ngspice.NgspiceError, match="mid"):
        ngspice.header("tt", "mid", "typ")
    with pytest.raises(ngspice.NgspiceError, match="mid"):
        ngspice.header("tt", "typ", "mid")
    with pytest.raises(ngspice.NgspiceError, match="seed"):
        ngspice.header("tt", "typ", "typ", mismatch=True)


def test_header_rejects_wrong_kit():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        ngspice.header("tt", "typ", "typ", kit="nokit")


def test_header_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.header("tt", "typ", "typ")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.header("tt", "typ", "typ")


def test_header_equals_kit_library_sections(tmp_path):
    bench = "\n".join([
        ".temp 85",
        "vg g 0 0.9", "vd d 0 0.9", "x0 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "vr r 0 1", "xr r 0 0 sky130_fd_pr__res_high_po_1p41 l=9.6",
        "vc c 0 dc 0 ac 1", "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ".control", "set numdgt=12", "op",
        "let amps = i(vd)", "print amps", "let ohms = -1/i(vr)", "print ohms",
        "ac lin 1 1e6 1e6", "let siemens = mag(i(vc))", "print siemens",
        ".endc", ".end", ""])
    library = ngspice.library() / "sky130.lib.spice"
    names = ["amps", "ohms", "siemens"]
    for section, corner in (("ss", ("ss", "typ", "typ")), ("hl", ("tt", "high", "low"))):
        kit_run = ngspice.run(f"* kit section {section}\n.lib {library} {section}\n{bench}",
                              tmp_path / f"lib_{section}", names)
        own_run = ngspice.run(f"* header for {section}\n{ngspice.header(*corner)}{bench}",
                              tmp_path / f"header_{section}", names)
        assert own_run == kit_run


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

DIVIDER = """\
* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set numdgt=12
op
let half = v(b)
print half
{extra}
.endc
.end
"""


def test_runner_returns_printed_figures(tmp_path):
    found = ngspice.run(DIVIDER.format(extra=""), tmp_path, ["half"])
    assert found["half"] == pytest.approx(0.75)
    assert (tmp_path / "ngspice.log").is_file()


def test_runner_fails_on_syntax_error(tmp_path):
    deck = DIVIDER.format(extra="").replace("r2 b 0 3k", "x2 b 0 nosuch")
    with pytest.raises(ngspice.NgspiceError, match="nosuch"):
        ngspice.run(deck, tmp_path, ["half"])


def test_runner_fails_on_unknown_command(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no such command"):
        ngspice.run(DIVIDER.format(extra="frobnicate"), tmp_path, ["half"])


def test_runner_fails_on_missing_figure(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="quarter"):
        ngspice.run(DIVIDER.format(extra=""), tmp_path, ["half", "quarter"])


def test_runner_fails_on_garbled_figure(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        ngspice.run(DIVIDER.format(extra='echo "garbled = 1.2.3"'), tmp_path, ["garbled"])

