# -----------------------------------------------------------------------------
# matching.py  Spread of the block current from the kit's mismatch
# -----------------------------------------------------------------------------

import math

from scipy import integrate, stats

from microsizer.buffer import bias, circuit, kit
from microsizer.kit import mismatch

# Threshold and resistance steps of the central differences
STEP_V = 1e-3
STEP_RELATIVE = 1e-3

INSTANCES = {circuit.BIAS: ("bias",), circuit.BUFFER: bias.BUFFERS}


class MatchingError(Exception):
    pass


def transistors(sizing):
    """Every transistor of the bias and both buffers as (name, kind, width, length)."""
    found = []
    for cell in circuit.cells(sizing):
        for prefix in INSTANCES.get(cell.name, ()):
            for item in cell.instances:
                if item.symbol.endswith("fet_01v8"):
                    found.append((f"{prefix}.{item.name}", item.symbol[:4],
                                  item.parameters["W"], item.parameters["L"]))
    return found


def head_share(figures, length):
    """Share of the reference resistor's value in its head, from the two kit lengths."""
    short, long = kit.REFERENCE_LENGTHS
    low, high = figures["ohms"]["reference_short"], figures["ohms"]["reference_long"]
    per_um = (high - low) / (long - short)
    total = kit.reference_ohms(figures, length)
    if not (per_um > 0 and total > 0):
        raise MatchingError(f"reference resistor of {total:g} Ohm rising {per_um:g} Ohm/um")
    share = 1 - per_um * (length + mismatch.BODY_LENGTH_UM) / total
    if not 0 <= share < 1:
        raise MatchingError(f"reference resistor: head share {share:g} lies outside 0 to 1")
    return share


def spread(devices, sizing, vdd, passives, figures, coefficients):
    """Sigma of the supply current and each instance's part of it, in A.

    Each part is the central difference of the operating point over a
    threshold or resistance step times that instance's sigma. The start-up
    switches, the divider and the feedback resistors set no current and are
    left out.
    """
    def supply(offsets=None, ohms=None):
        values = dict(passives, reference_ohms=ohms or passives["reference_ohms"])
        return bias.operating_point(devices, sizing, vdd, values, offsets)["idd"]

    parts = {}
    for name, kind, width, length in transistors(sizing):
        slope = (supply({name: STEP_V}) - supply({name: -STEP_V})) / (2 * STEP_V)
        parts[name] = abs(slope) * mismatch.threshold_sigma(coefficients, kind, width, length)

    ohms = passives["reference_ohms"]
    length = sizing["bias"]["resistor_length"]
    slope = (supply(ohms=ohms * (1 + STEP_RELATIVE))
             - supply(ohms=ohms * (1 - STEP_RELATIVE))) / (2 * STEP_RELATIVE)
    parts["bias.Rs"] = abs(slope) * mismatch.resistor_sigma(
        coefficients, circuit.REFERENCE["resistor_width"], length, head_share(figures, length))
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def expected_maximum(samples):
    """Mean of the greatest of a number of standard normal samples."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise MatchingError(f"samples {samples!r} is not a positive whole number")

    def density(x):
        return x * samples * stats.norm.pdf(x) * stats.norm.cdf(x) ** (samples - 1)

    value, _ = integrate.quad(density, -12, 12, limit=200)
    return value
