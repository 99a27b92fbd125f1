# -----------------------------------------------------------------------------
# poles.py  Pole grid and stage capacitors of the filter
# -----------------------------------------------------------------------------

import math
from functools import lru_cache
from numbers import Integral, Real

import sympy

OMEGA_LOW, OMEGA_HIGH = sympy.symbols("omega_1 omega_N", positive=True)


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _count(value):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 2:
        raise ValueError(f"count must be an integer of 2 or more, got {value!r}")
    return int(value)


def _ordered(low_name, low, high_name, high):
    low, high = _positive(low_name, low), _positive(high_name, high)
    if high <= low:
        raise ValueError(f"{high_name} ({high!r}) must be above {low_name} ({low!r})")
    return low, high


# -----------------------------------------------------------------------------
# Derivation
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None, typed=True)
def derivation(count):
    """Poles of a geometric grid as sympy expressions in OMEGA_LOW and OMEGA_HIGH."""
    count = _count(count)

    # Each inner pole is the geometric mean of its neighbours. In logarithms
    # the conditions are linear, which sympy solves exactly for any count.
    logs = sympy.symbols(f"x1:{count + 1}", real=True)
    means = [2 * logs[k] - logs[k - 1] - logs[k + 1] for k in range(1, count - 1)]
    solution = sympy.solve(means, logs[1:-1], dict=True)[0] if means else {}

    poles = []
    for log in logs:
        weight = log.subs(solution)
        poles.append(OMEGA_LOW ** weight.coeff(logs[0]) * OMEGA_HIGH ** weight.coeff(logs[-1]))
    return tuple(poles)


@lru_cache(maxsize=None, typed=True)
def _evaluate(count):
    return sympy.lambdify((OMEGA_LOW, OMEGA_HIGH), derivation(count), "math")


# -----------------------------------------------------------------------------
# Pole grid
# -----------------------------------------------------------------------------

def grid(f_low, f_high, count):
    """Pole frequencies in Hz from f_low to f_high, geometrically spaced."""
    f_low, f_high = _ordered("f_low", f_low, "f_high", f_high)

    # The grid is homogeneous of degree one, so it is evaluated in hertz
    # directly rather than in rad/s.
    return [float(pole) for pole in _evaluate(_count(count))(f_low, f_high)]


def centred(tone_low, tone_high, rc_low, rc_high, count, spread):
    """Pole grid centred on the band the tones cover over the RC span."""
    tone_low, tone_high = _ordered("tone_low", tone_low, "tone_high", tone_high)
    rc_low, rc_high = _positive("rc_low", rc_low), _positive("rc_high", rc_high)
    if rc_high < rc_low:
        raise ValueError(f"rc_high ({rc_high!r}) must not be below rc_low ({rc_low!r})")
    spread = _positive("spread", spread)
    if spread <= 1:
        raise ValueError(f"spread must be above 1, got {spread!r}")

    centre = math.sqrt(tone_low * rc_low * tone_high * rc_high)
    return grid(centre / math.sqrt(spread), centre * math.sqrt(spread), count)


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

def capacitors(resistances, poles):
    """Capacitance in F of each RC stage, C = 1 / (2 pi f R)."""
    resistances, poles = list(resistances), list(poles)
    if len(resistances) != len(poles):
        raise ValueError(f"resistances has {len(resistances)} values, "
                         f"poles has {len(poles)}")
    if not poles:
        raise ValueError("poles is empty")

    values = []
    for index, (resistance, pole) in enumerate(zip(resistances, poles)):
        resistance = _positive(f"resistances[{index}]", resistance)
        pole = _positive(f"poles[{index}]", pole)
        values.append(1 / (2 * math.pi * pole * resistance))
    return values


# -----------------------------------------------------------------------------
# Tolerance
# -----------------------------------------------------------------------------

def within(value, target, percent):
    """True if value lies within percent of target; a non-finite value fails."""
    if isinstance(target, bool) or not isinstance(target, Real) \
            or not math.isfinite(target) or target == 0:
        raise ValueError(f"target must be finite and non-zero, got {target!r}")
    percent = _positive("percent", percent)
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        return False
    return abs(value - target) <= abs(target) * percent / 100
