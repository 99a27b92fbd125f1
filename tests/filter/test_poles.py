# -----------------------------------------------------------------------------
# test_poles.py  Tests of the pole grid and stage capacitors
# -----------------------------------------------------------------------------

import math

import pytest
import sympy

from microsizer.filter import poles
from microsizer.filter.poles import OMEGA_HIGH, OMEGA_LOW

KOHM = 1e3
MHZ = 1e6
PF = 1e-12


# -----------------------------------------------------------------------------
# Reference filter
# -----------------------------------------------------------------------------

def reference_capacitors():
    return poles.capacitors([KOHM] * 4, poles.grid(100 * MHZ, 300 * MHZ, 4))


@pytest.mark.parametrize("stage, published", list(enumerate([1.60, 1.11, 0.77, 0.53])))
def test_published_capacitors(stage, published):
    assert poles.within(reference_capacitors()[stage] / PF, published, 2)


@pytest.mark.parametrize("stage, worked", list(enumerate([1.5915, 1.1035, 0.7651, 0.5305])))
def test_worked_capacitors(stage, worked):
    assert poles.within(reference_capacitors()[stage] / PF, worked, 0.1)


def test_equation_11():
    omega3 = sympy.Symbol("omega_3", positive=True)
    condition = sympy.Eq(omega3, sympy.sqrt(OMEGA_HIGH * sympy.sqrt(OMEGA_LOW * omega3)))
    (solved,) = sympy.solve(condition, omega3)
    derived = poles.derivation(4)
    assert sympy.simplify(derived[2] - solved) == 0
    assert sympy.simplify(derived[1] - sympy.sqrt(OMEGA_LOW * solved)) == 0


def test_closed_forms():
    derived = poles.derivation(4)
    third = sympy.Rational(1, 3)
    assert derived[0] == OMEGA_LOW
    assert sympy.simplify(derived[1] - (OMEGA_LOW**2 * OMEGA_HIGH) ** third) == 0
    assert sympy.simplify(derived[2] - (OMEGA_LOW * OMEGA_HIGH**2) ** third) == 0
    assert derived[3] == OMEGA_HIGH


@pytest.mark.parametrize("count", [3, 4, 5])
def test_geometric_means(count):
    derived = poles.derivation(count)
    assert (derived[0], derived[-1]) == (OMEGA_LOW, OMEGA_HIGH)
    for k in range(1, count - 1):
        assert sympy.simplify(derived[k] ** 2 - derived[k - 1] * derived[k + 1]) == 0


def test_derivation_cached():
    assert poles.derivation(4) is poles.derivation(4)
    with pytest.raises(ValueError, match="count"):
        poles.derivation(4.0)


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def test_three_poles_geometric():
    low, middle, high = poles.grid(100 * MHZ, 400 * MHZ, 3)
    assert (low, high) == (100 * MHZ, 400 * MHZ)
    assert middle == pytest.approx(200 * MHZ, rel=1e-12)
    assert middle / low == pytest.approx(high / middle, rel=1e-12)


def test_grid_plain_floats():
    assert all(type(pole) is float for pole in poles.grid(100 * MHZ, 300 * MHZ, 5))


def test_two_poles_are_the_ends():
    assert poles.grid(100 * MHZ, 300 * MHZ, 2) == [100 * MHZ, 300 * MHZ]


def test_centred():
    spread = 4.4
    grid = poles.centred(140 * MHZ, 240 * MHZ, 0.71, 1.40, 3, spread)
    assert poles.within(math.sqrt(grid[0] * grid[-1]) / MHZ, 182.8, 0.05)
    assert grid[1] == pytest.approx(math.sqrt(grid[0] * grid[-1]), rel=1e-12)
    assert grid[-1] / grid[0] == pytest.approx(spread, rel=1e-12)


def test_centred_equal_span():
    grid = poles.centred(100 * MHZ, 400 * MHZ, 1.0, 1.0, 3, 4.0)
    assert grid == pytest.approx([100 * MHZ, 200 * MHZ, 400 * MHZ], rel=1e-12)


# -----------------------------------------------------------------------------
# Tolerance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1.0205, 0.9795])
def test_just_past_limit_fails(offset):
    assert not poles.within(1.60 * offset, 1.60, 2)


@pytest.mark.parametrize("offset", [1.0195, 0.9805])
def test_just_inside_limit_passes(offset):
    assert poles.within(1.60 * offset, 1.60, 2)


def test_negative_target():
    assert poles.within(-1.019, -1.0, 2)
    assert not poles.within(-1.021, -1.0, 2)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.60"])
def test_garbled_value_fails(value):
    assert not poles.within(value, 1.60, 2)


@pytest.mark.parametrize("target, percent, name", [
    (0.0, 2, "target"), (math.nan, 2, "target"), ("1.60", 2, "target"),
    (1.60, 0, "percent"), (1.60, -2, "percent"),
])
def test_bad_tolerance_raises(target, percent, name):
    with pytest.raises(ValueError, match=name):
        poles.within(1.60, target, percent)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("f_low, f_high, count, name", [
    (0.0, 300 * MHZ, 4, "f_low"),
    (-100 * MHZ, 300 * MHZ, 4, "f_low"),
    (math.nan, 300 * MHZ, 4, "f_low"),
    (100 * MHZ, math.inf, 4, "f_high"),
    ("100e6", 300 * MHZ, 4, "f_low"),
    (300 * MHZ, 100 * MHZ, 4, "f_high"),
    (100 * MHZ, 100 * MHZ, 4, "f_high"),
    (100 * MHZ, 300 * MHZ, 1, "count"),
    (100 * MHZ, 300 * MHZ, 2.0, "count"),
    (100 * MHZ, 300 * MHZ, True, "count"),
])
def test_bad_grid_raises(f_low, f_high, count, name):
    with pytest.raises(ValueError, match=name):
        poles.grid(f_low, f_high, count)


@pytest.mark.parametrize("resistances, frequencies, name", [
    ([KOHM] * 3, [100 * MHZ] * 4, "resistances"),
    ([], [], "poles"),
    ([KOHM, 0.0], [100 * MHZ] * 2, r"resistances\[1\]"),
    ([KOHM, KOHM], [100 * MHZ, -1.0], r"poles\[1\]"),
    ([KOHM, KOHM], [100 * MHZ, None], r"poles\[1\]"),
])
def test_bad_capacitors_raises(resistances, frequencies, name):
    with pytest.raises(ValueError, match=name):
        poles.capacitors(resistances, frequencies)


@pytest.mark.parametrize("arguments, name", [
    ((240 * MHZ, 140 * MHZ, 0.71, 1.40, 3, 4.4), "tone_high"),
    ((140 * MHZ, 240 * MHZ, 1.40, 0.71, 3, 4.4), "rc_high"),
    ((140 * MHZ, 240 * MHZ, 0.0, 1.40, 3, 4.4), "rc_low"),
    ((140 * MHZ, 240 * MHZ, 0.71, 1.40, 3, 1.0), "spread"),
    ((140 * MHZ, 240 * MHZ, 0.71, 1.40, 1, 4.4), "count"),
])
def test_bad_centred_raises(arguments, name):
    with pytest.raises(ValueError, match=name):
        poles.centred(*arguments)
