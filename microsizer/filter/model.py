# -----------------------------------------------------------------------------
# model.py  Nodal model of the sized polyphase filter
# -----------------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass, field

import numpy as np

from microsizer.filter import measure, netlist


# -----------------------------------------------------------------------------
# Drive and corner
# -----------------------------------------------------------------------------

@dataclass
class Drive:
    """Differential drive of vp and vn, each through its own source resistance."""

    amplitude: float = 1.0
    source_ohms: float = 50.0
    gain: dict = field(default_factory=lambda: {"vp": 1.0, "vn": 1.0})
    phase_deg: dict = field(default_factory=lambda: {"vp": 0.0, "vn": 0.0})
    impedance: dict = field(default_factory=dict)

    def voltage(self, port):
        sign = 1.0 if port == "vp" else -1.0
        angle = math.radians(self.phase_deg.get(port, 0.0))
        return 0.5 * sign * self.amplitude * self.gain.get(port, 1.0) * complex(
            math.cos(angle), math.sin(angle))

    def ohms(self, port, frequency):
        extra = self.impedance.get(port)
        return self.source_ohms + (extra(frequency) if callable(extra) else 0.0)


# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

def elements(sizing, resistor_factor=1.0, capacitor_factor=1.0, load=50e-15,
             extra=None, deviations=None, body_farads=None, couplings=None, unit_wiring=0.0,
             expand=False):
    """Branch list (kind, node, node, value) of the filter and its loads.

    A resistor string is one branch ("S", start, end, (unit ohms, body farads))
    and carries half of each unit's body capacitance to vss at each end of that
    unit, as the kit's model does. expand=True draws every unit as its own R
    branch with the body halves as C branches instead, on the inner nets that
    netlist.subcircuit names, so that couplings can reach them. body_farads
    overrides the unit's typical value. extra maps a net to added capacitance
    to ground. deviations maps an instance name of netlist.subcircuit to a
    relative error of that unit.
    """
    deviations = deviations or {}
    unit_ohms = sizing["resistor_unit"]["ohms"] * resistor_factor
    unit_farads = sizing["capacitor_unit"]["farads"] * capacitor_factor
    if body_farads is None:
        body_farads = sizing["resistor_unit"]["body_farads"]
    branches = []
    for stage in sizing["stages"]:
        name = stage["name"]
        for label, start, end, series, parallel in netlist.strings(stage):
            for branch in range(parallel):
                units = [unit_ohms * (1.0 + deviations.get(f"R{name}_{label}_{branch}_{k}", 0.0))
                         for k in range(series)]
                if not expand:
                    branches.append(("S", start, end, (units, body_farads)))
                    continue
                nodes = [start] + [f"{name}_{label}_{branch}_{k}" for k in range(1, series)]
                nodes.append(end)
                for k, ohms in enumerate(units):
                    branches.append(("R", nodes[k], nodes[k + 1], ohms))
                    branches.append(("C", nodes[k], "vss", 0.5 * body_farads))
                    branches.append(("C", nodes[k + 1], "vss", 0.5 * body_farads))
        for label, top, bottom, units in netlist.capacitors(stage):
            farads = sum(unit_farads * (1.0 + deviations.get(f"C{name}_{label}_{k}", 0.0))
                         + unit_wiring for k in range(units))
            branches.append(("C", top, bottom, farads))
    for port in outputs(sizing):
        branches.append(("C", port, "vss", load))

    # added capacitance only on nets of the filter
    known = {net for _, first, second, _ in branches for net in (first, second)}
    added = [(net, "vss", farads) for net, farads in (extra or {}).items()]
    for first, second, farads in added + list(couplings or ()):
        unknown = [net for net in (first, second) if net not in known]
        if unknown:
            raise ValueError(f"added capacitance on {unknown[0]}, which is no net of the "
                             "filter" + ("" if expand else " outside the resistor strings"))
        branches.append(("C", first, second, farads))
    return branches


def outputs(sizing):
    return sizing["stages"][-1]["outputs"]


def _string(value, omega):
    units, body = value
    return _string_cached(tuple(units), float(body), float(omega))


@functools.lru_cache(maxsize=4096)
def _string_cached(units, body, omega):
    """Two-port admittances (y11, y22, y12) of a resistor string with body capacitance."""
    shunt = 0.5j * omega * body
    chain = np.identity(2, dtype=complex)
    for ohms in units:
        unit = np.array([[1.0, 0.0], [shunt, 1.0]]) @ np.array([[1.0, ohms], [0.0, 1.0]]) \
            @ np.array([[1.0, 0.0], [shunt, 1.0]])
        chain = chain @ unit
    (a, b), (_, d) = chain
    return d / b, a / b, -1.0 / b


def solve(sizing, frequency, drive=None, **options):
    """Output phasors of the filter at one frequency."""
    drive = drive or Drive()
    branches = elements(sizing, **options)
    nets = {"vss": 0}
    for _, first, second, _ in branches:
        for net in (first, second):
            nets.setdefault(net, len(nets))
    for port in ("vp", "vn"):
        if port not in nets:
            raise ValueError(f"the sizing has no input {port}")

    omega = 2.0 * math.pi * frequency
    size = len(nets)
    matrix = np.zeros((size, size), dtype=complex)
    currents = np.zeros(size, dtype=complex)
    for kind, first, second, value in branches:
        i, j = nets[first], nets[second]
        if kind == "S":
            near, far, across = _string(value, omega)
            matrix[i, i] += near
            matrix[j, j] += far
            matrix[i, j] += across
            matrix[j, i] += across
            continue
        admittance = 1.0 / value if kind == "R" else 1j * omega * value
        matrix[i, i] += admittance
        matrix[j, j] += admittance
        matrix[i, j] -= admittance
        matrix[j, i] -= admittance
    for port in ("vp", "vn"):
        conductance = 1.0 / drive.ohms(port, frequency)
        index = nets[port]
        matrix[index, index] += conductance
        currents[index] += drive.voltage(port) * conductance

    voltages = np.linalg.solve(matrix[1:, 1:], currents[1:])
    return np.array([voltages[nets[port] - 1] for port in outputs(sizing)])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(sizing, frequency, **options):
    """Phase error, amplitude spread, wanted and common-mode gain at one tone."""
    phasors = solve(sizing, frequency, **options)
    count = phasors.size
    wanted = np.mean(phasors * np.exp(1j * 2 * np.pi * np.arange(count) / count))
    common = np.mean(phasors)
    return {
        "err_deg": measure.phase_error(phasors),
        "spread_db": measure.amplitude_spread(phasors),
        "gain": float(abs(wanted)),
        "common_gain": float(abs(common)),
    }


def residuals(phasors):
    """Relative size of every phase sequence of a phasor set, wanted one = 1.

    Order m is the set in which output k lags output k-1 by m times 360/N
    degrees, so the wanted sequence is order 1 and common mode is order 0.
    """
    values = np.asarray(phasors, dtype=complex)
    count = values.size
    spectrum = np.fft.fft(values) / count
    wanted = abs(spectrum[count - 1])
    if not wanted > 1e-9 * np.max(np.abs(spectrum)):
        raise ValueError("the outputs hold none of the wanted sequence")
    return {order: float(abs(spectrum[(-order) % count]) / wanted)
            for order in range(-(count // 2) + 1, count // 2 + 1)}


def sequences(sizing, frequency, **options):
    """Relative size of every phase sequence at the outputs, wanted one = 1."""
    return residuals(solve(sizing, frequency, **options))


def corner_options(sizing, corner):
    """Model options of one corner, from the corner factors of the sizing."""
    choice = sizing.get("choice")
    factors = choice.get("corner_factors") if isinstance(choice, dict) else None
    entry = factors.get(corner) if isinstance(factors, dict) else None
    keys = ("resistor", "capacitor", "body_farads")
    if not isinstance(entry, dict) or any(key not in entry for key in keys):
        raise ValueError(f"choice.corner_factors.{corner}: the sizing holds no R, C and body "
                         "factors for this corner")
    return {"resistor_factor": entry["resistor"], "capacitor_factor": entry["capacitor"],
            "body_farads": entry["body_farads"]}


def sized_corners(sizing, names):
    """Corners of the given names with the factors that the sizing holds for them."""
    return [dict(corner_options(sizing, name), name=name) for name in names]


def corner_figures(sizing, tones, corners, **options):
    """Figures for every corner and tone, keyed by (corner name, tone)."""
    table = {}
    for corner in corners:
        for tone in tones:
            table[(corner["name"], tone)] = figures(
                sizing, tone, resistor_factor=corner["resistor_factor"],
                capacitor_factor=corner["capacitor_factor"],
                body_farads=corner.get("body_farads"), **options)
    return table
