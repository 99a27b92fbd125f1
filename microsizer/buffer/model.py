# -----------------------------------------------------------------------------
# model.py  Small-signal model of one buffer into the filter
# -----------------------------------------------------------------------------

import math

import numpy as np

NODES = ("in", "sum", "gp", "gn", "out")
REFERENCE_HERTZ = 20e6
EDGE_HERTZ = 500e6
TOP_HERTZ = 3e9
DROP_DB = 3.0
POINTS_PER_DECADE = 200


class ModelError(Exception):
    pass


def frequencies(low=1e6, high=TOP_HERTZ, per_decade=POINTS_PER_DECADE):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def _matrices(frequency, parts, load):
    """Nodal admittance matrix of the buffer at one frequency."""
    omega = 2 * math.pi * frequency
    size = len(NODES)
    matrix = np.zeros((size, size), dtype=complex)
    index = {name: position for position, name in enumerate(NODES)}

    def branch(first, second, admittance):
        a = index[first]
        matrix[a, a] += admittance
        if second is not None:
            b = index[second]
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    def controlled(node, gate, transconductance):
        matrix[index[node], index[gate]] += transconductance

    branch("in", None, 1 / parts["source_ohms"])
    branch("in", "sum", 1 / parts["input_ohms"])
    branch("sum", "out", 1 / parts["feedback_ohms"])

    # Resistor bodies split half to each end, to the substrate
    for node, farads in (("in", parts["input_body_farads"] / 2),
                         ("sum", (parts["input_body_farads"] + parts["feedback_body_farads"]) / 2),
                         ("out", parts["feedback_body_farads"] / 2)):
        branch(node, None, 1j * omega * farads)
    branch("sum", None, 1j * omega * parts["summing_farads"])

    for gate, kind in (("gp", "pfet"), ("gn", "nfet")):
        device = parts[kind]
        branch("sum", gate, 1j * omega * parts["coupling_farads"])
        branch(gate, None, 1 / parts["gate_ohms"])
        branch(gate, None, 1j * omega * (device["cgg"] - device["cgd"]))
        branch(gate, "out", 1j * omega * device["cgd"])
        controlled("out", gate, device["gm"])
        branch("out", None, device["gds"])

    # The servo's output current rises with the output, into the nfet gate
    controlled("gn", "out", -parts["servo_gm"])
    branch("out", None, load(frequency))
    return matrix, index


def gain(frequency, parts, load):
    """out over in with a unit source behind the source resistance."""
    matrix, index = _matrices(frequency, parts, load)
    current = np.zeros(len(NODES), dtype=complex)
    current[index["in"]] = 1 / parts["source_ohms"]
    voltages = np.linalg.solve(matrix, current)
    return voltages[index["out"]] / voltages[index["in"]]


def output_impedance(frequency, parts):
    """Impedance at out with the input source at rest and no load."""
    matrix, index = _matrices(frequency, parts, lambda _: 0.0)
    current = np.zeros(len(NODES), dtype=complex)
    current[index["out"]] = 1.0
    return np.linalg.solve(matrix, current)[index["out"]]


def bandwidth(grid, magnitudes, reference=REFERENCE_HERTZ, drop_db=DROP_DB):
    """First frequency above the reference where the gain falls drop_db below it."""
    grid = np.asarray(grid, dtype=float)
    decibels = 20 * np.log10(np.asarray(magnitudes, dtype=float))
    if not grid[0] <= reference <= grid[-1]:
        raise ModelError(f"reference {reference / 1e6:g} MHz lies outside the grid")
    logs = np.log10(grid)
    level = float(np.interp(math.log10(reference), logs, decibels)) - drop_db
    above = np.nonzero(grid > reference)[0]
    for position in above:
        if decibels[position] < level:
            before = position - 1
            fraction = (decibels[before] - level) / (decibels[before] - decibels[position])
            return 10 ** (logs[before] + fraction * (logs[position] - logs[before]))
    raise ModelError(f"the gain never falls {drop_db:g} dB below its {reference / 1e6:g} MHz "
                     f"value up to {grid[-1] / 1e6:g} MHz")


def margin(parts, load):
    """Gains at the reference and the band edge in dB, and the edge's margin over the -3 dB line."""
    reference, edge = (20 * math.log10(abs(gain(frequency, parts, load)))
                       for frequency in (REFERENCE_HERTZ, EDGE_HERTZ))
    return {"gain_db": reference, "gain_500_db": edge, "margin_db": edge - (reference - DROP_DB)}


def figures(parts, load, tones=()):
    """Bandwidth, gains at the reference and the band edge, margin and output impedance."""
    grid = frequencies()
    magnitudes = np.array([abs(gain(frequency, parts, load)) for frequency in grid])
    return {
        "bw_mhz": bandwidth(grid, magnitudes) / 1e6,
        **margin(parts, load),
        "zout_ohms": {f"{tone / 1e6:g}": abs(output_impedance(tone, parts)) for tone in tones},
    }
