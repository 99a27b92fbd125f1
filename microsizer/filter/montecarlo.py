# -----------------------------------------------------------------------------
# montecarlo.py  Unit mismatch Monte Carlo on the nodal model
# -----------------------------------------------------------------------------

import math
import statistics

import numpy as np

from microsizer.filter import model, netlist

CORNER = "tt"
FIGURE = "err_deg"

# The Monte Carlo sets these model options itself
OWN_OPTIONS = ("deviations", "resistor_factor", "capacitor_factor", "body_farads")


class MonteCarloError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def _whole(value, least, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MonteCarloError(f"{what} = {value!r}, expected a whole number of at least {least}")
    return int(value)


def _sigma(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not 0.0 <= value < 0.5:
        raise MonteCarloError(f"{what} = {value!r}, expected a relative sigma from 0 to 0.5")
    return float(value)


def _tones(tones):
    if isinstance(tones, (str, bytes)) or not hasattr(tones, "__iter__"):
        raise MonteCarloError(f"tones = {tones!r}, expected a list of frequencies")
    tones = list(tones)
    if not tones:
        raise MonteCarloError("no tones given")
    for tone in tones:
        if isinstance(tone, bool) or not isinstance(tone, (int, float)) \
                or not math.isfinite(tone) or tone <= 0:
            raise MonteCarloError(f"tone {tone!r} is not a positive frequency")
    return tones


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def unit_names(sizing):
    """Resistor and capacitor units as the netlist writer names them.

    Dummies are drawn in the layout only and never appear here.
    """
    resistors, capacitors = [], []
    for line in netlist.subcircuit(sizing, ideal=True).splitlines():
        name = line.split(None, 1)[0] if line.strip() else ""
        if name[:1] == "R":
            resistors.append(name)
        elif name[:1] == "C":
            capacitors.append(name)
    if not resistors or not capacitors:
        raise MonteCarloError("the sizing holds no resistor or no capacitor unit")
    return resistors, capacitors


def draw(sizing, resistor_sigma, capacitor_sigma, samples, seed):
    """Relative error of every unit for each sample, keyed by unit name.

    Sample k draws the same errors whatever the sample count, because the
    generator fills one row a sample.
    """
    samples = _whole(samples, 1, "samples")
    seed = _whole(seed, 0, "seed")
    resistor = _sigma(resistor_sigma, "resistor sigma")
    capacitor = _sigma(capacitor_sigma, "capacitor sigma")
    resistors, capacitors = unit_names(sizing)

    names = resistors + capacitors
    scale = np.array([resistor] * len(resistors) + [capacitor] * len(capacitors))
    normal = np.random.default_rng(seed).standard_normal((samples, len(names)))
    return [dict(zip(names, (row * scale).tolist())) for row in normal]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def evaluate(sizing, tones, draws, corner=CORNER, **options):
    """Model figures of each drawn sample at each tone, as rows numbered from 1.

    options go to the nodal model unchanged (couplings, unit_wiring, load).
    """
    tones = _tones(tones)
    taken = [key for key in OWN_OPTIONS if key in options]
    if taken:
        raise MonteCarloError(f"option {taken[0]} is set by the Monte Carlo itself")
    try:
        factors = model.corner_options(sizing, corner)
    except ValueError as error:
        raise MonteCarloError(str(error)) from None
    draws = list(draws)
    if not draws:
        raise MonteCarloError("no samples to evaluate")

    rows = []
    for index, deviations in enumerate(draws, start=1):
        for tone in tones:
            found = model.figures(sizing, tone, deviations=deviations, **factors, **options)
            rows.append({"sample": index, "fif": tone, **found})
    return rows


def run(sizing, tones, resistor_sigma, capacitor_sigma, samples=40, seed=1, corner=CORNER,
        **options):
    """Figures of samples drawn with a fixed seed, as rows of sample, tone and figures."""
    return evaluate(sizing, tones, draw(sizing, resistor_sigma, capacitor_sigma, samples, seed),
                    corner, **options)


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def _values(rows, figure):
    rows = list(rows)
    if not rows:
        raise MonteCarloError("no samples to judge")
    for row in rows:
        if figure not in row:
            raise MonteCarloError(f"sample {row.get('sample', '?')} has no figure {figure}")
    return rows


def worst(rows, figure=FIGURE):
    """Row with the greatest figure; the first such row on a tie."""
    rows = _values(rows, figure)
    best = rows[0]
    for row in rows[1:]:
        if row[figure] > best[figure]:
            best = row
    return best


def by_tone(rows, figure=FIGURE):
    """Mean, sigma and worst row of a figure at each tone, in tone order."""
    rows = _values(rows, figure)
    found = {}
    for tone in dict.fromkeys(row["fif"] for row in rows):
        group = [row for row in rows if row["fif"] == tone]
        if len(group) < 2:
            raise MonteCarloError(f"{len(group)} sample at {tone:g} Hz, a sigma needs two")
        values = [row[figure] for row in group]
        found[tone] = {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
                       "worst": worst(group, figure)}
    return found


def summary(values):
    """Median, least and greatest of a list of numbers."""
    values = list(values)
    if not values:
        raise MonteCarloError("no values to summarise")
    return {"median": statistics.median(values), "least": min(values),
            "greatest": max(values)}


# -----------------------------------------------------------------------------
# Spread of the worst of N
# -----------------------------------------------------------------------------

def worst_of_sets(sizing, tones, resistor_sigma, capacitor_sigma, samples, seed, sets,
                  corner=CORNER, **options):
    """Worst figure of each further set of samples, seeds seed + 1 to seed + sets.

    Returns one entry a set with its seed, its worst row and its worst value
    at each tone.
    """
    sets = _whole(sets, 2, "sets")
    seed = _whole(seed, 0, "seed")
    found = []
    for offset in range(1, sets + 1):
        rows = run(sizing, tones, resistor_sigma, capacitor_sigma, samples, seed + offset,
                   corner, **options)
        found.append({"seed": seed + offset, "worst": worst(rows),
                      "by_tone": {tone: entry["worst"][FIGURE]
                                  for tone, entry in by_tone(rows).items()}})
    return found
