# -----------------------------------------------------------------------------
# devices.py  Device figures from the gm/ID tables at any bias
# -----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq

from microsizer.kit import gmid

QUANTITIES = ("id", "gm", "gds", "cgg")
GEOMETRIC = ("id", "gm", "gds")
VOLTS_TOLERANCE = 1e-9

# Below this gate voltage the pfet's drain leakage makes the current fall
# with VGS at high VDS, so current is never inverted there
LEAST_VGS = 0.25


class DeviceError(Exception):
    pass


class _Lookup:
    """Diode and inverse lookups built on at(), shared by shifted devices."""

    def least_diode_current(self, width=1.0):
        low = max(LEAST_VGS, self.vds[0])
        return self.current(low, low, width)

    def diode(self, current, width=1.0):
        """Gate voltage of a diode-connected device, where VDS equals VGS."""
        low, high = max(LEAST_VGS, self.vds[0]), min(self.vgs[-1], self.vds[-1])
        if self.current(high, high, width) < current:
            raise DeviceError(f"{self.name}: a diode of {width:g} um cannot carry "
                              f"{current:.4g} A below {high:g} V")
        if current < self.least_diode_current(width):
            raise DeviceError(f"{self.name}: a diode of {width:g} um carries more than "
                              f"{current:.4g} A at {low:g} V, the least VGS read")
        return brentq(lambda vgs: self.current(vgs, vgs, width) - current, low, high,
                      xtol=VOLTS_TOLERANCE)

    def saturation(self, vgs, vds, width=1.0, vsb=0.0):
        """The gm/ID estimate of the saturation voltage, 2 ID / gm."""
        values = self.at(vgs, vds, width, vsb)
        if not values["gm"] > 0:
            raise DeviceError(f"{self.name}: gm is {values['gm']:.3g} S at VGS {vgs:.4g} V")
        return 2 * values["id"] / values["gm"]


class Device(_Lookup):
    """One device type and length of a table, on its VSB by VDS by VGS grid.

    Values are per um of width, linear between grid points, so that a width
    scales every figure. Between the stored VSB values the current, gm and gds
    are interpolated geometrically and cgg linearly.
    """

    def __init__(self, table, device, length):
        self.name = f"{device} L={length:g} um at {table.corner}"
        grids = [self._grid(table, device, length, 0.0)]
        rows = table.frame[table.frame["device"] == device]
        stored = sorted(set(rows.loc[np.isclose(rows["length"], length), "vsb"]))
        self.vsb = np.array([0.0] + [vsb for vsb in stored if vsb > 0.0])
        grids += [self._grid(table, device, length, vsb) for vsb in self.vsb[1:]]
        self.grid = {name: np.stack([grid[name] for grid in grids]) for name in grids[0]}

    def _grid(self, table, device, length, vsb):
        rows = gmid.curve(table, device, length, vsb)
        vgs = np.array(sorted(set(rows["vgs"])))
        vds = np.array(sorted(set(rows["vds"])))
        if vsb == 0.0:
            self.vgs, self.vds = vgs, vds
        elif not (np.array_equal(vgs, self.vgs) and np.array_equal(vds, self.vds)):
            raise DeviceError(f"{self.name}: VSB {vsb:g} V is on another VDS by VGS grid")
        shape = (len(vds), len(vgs))
        if len(rows) != shape[0] * shape[1]:
            raise DeviceError(f"{self.name}: the table at VSB {vsb:g} V is not a full VDS by "
                              f"VGS grid")
        rows = rows.sort_values(["vds", "vgs"])
        grid = {name: rows[name].to_numpy().reshape(shape) / table.width for name in QUANTITIES}
        grid["cgd_kit"] = rows["cgd_kit"].to_numpy().reshape(shape) / table.width
        return grid

    def _column(self, name, vds, vsb=0.0):
        """One quantity along VGS at a VDS and VSB, linear in VDS."""
        if not self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9:
            raise DeviceError(f"{self.name}: VDS {vds:.4g} V is outside {self.vds[0]:g} to "
                              f"{self.vds[-1]:g} V")
        if not self.vsb[0] - 1e-9 <= vsb <= self.vsb[-1] + 1e-9:
            raise DeviceError(f"{self.name}: VSB {vsb:.4g} V is outside {self.vsb[0]:g} to "
                              f"{self.vsb[-1]:g} V")
        grid = self.grid[name]
        upper = int(np.clip(np.searchsorted(self.vds, vds), 1, len(self.vds) - 1))
        weight = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
        if len(self.vsb) == 1 or vsb <= self.vsb[0]:
            return (1.0 - weight) * grid[0, upper - 1] + weight * grid[0, upper]
        planes = [(1.0 - weight) * grid[index, upper - 1] + weight * grid[index, upper]
                  for index in range(len(self.vsb))]
        top = int(np.clip(np.searchsorted(self.vsb, vsb), 1, len(self.vsb) - 1))
        share = (vsb - self.vsb[top - 1]) / (self.vsb[top] - self.vsb[top - 1])
        lower, higher = planes[top - 1], planes[top]

        # Body bias moves the threshold, so below it the current changes by a
        # factor for each step of VSB and is interpolated geometrically
        if name in GEOMETRIC:
            usable = (lower > 0) & (higher > 0)
            with np.errstate(divide="ignore", invalid="ignore"):
                mixed = lower ** (1.0 - share) * higher ** share
            return np.where(usable, mixed, (1.0 - share) * lower + share * higher)
        return (1.0 - share) * lower + share * higher

    def _gate(self, vgs):
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise DeviceError(f"{self.name}: VGS {vgs:.4g} V is outside {self.vgs[0]:g} to "
                              f"{self.vgs[-1]:g} V")

    def at(self, vgs, vds, width=1.0, vsb=0.0):
        """id, gm, gds and cgg of a device of the given width."""
        self._gate(vgs)
        return {name: width * float(np.interp(vgs, self.vgs, self._column(name, vds, vsb)))
                for name in QUANTITIES}

    def current(self, vgs, vds, width=1.0, vsb=0.0):
        """Drain current alone, for the solvers that call it most."""
        self._gate(vgs)
        return width * float(np.interp(vgs, self.vgs, self._column("id", vds, vsb)))

    def vgs_for(self, current, vds, width=1.0, vsb=0.0):
        """Gate voltage at which a device of the given width carries the current."""
        density = current / width
        column = self._column("id", vds, vsb)
        usable = self.vgs >= LEAST_VGS
        vgs, ids = self.vgs[usable], column[usable]
        if np.any(np.diff(ids) <= 0):
            raise DeviceError(f"{self.name}: current does not rise with VGS at VDS {vds:.3g} V")
        if not ids[0] <= density <= ids[-1]:
            raise DeviceError(f"{self.name}: {density:.4g} A/um lies outside {ids[0]:.3g} to "
                              f"{ids[-1]:.3g} A/um at VDS {vds:.3g} V")
        return float(np.interp(np.log(density), np.log(ids), vgs))


class Shifted(_Lookup):
    """A device whose threshold lies offset volts further from zero.

    The offset stands for an instance's threshold mismatch or for the
    threshold difference of a width off the table's finger, so the device
    carries at a gate voltage what the unshifted one carries offset volts
    lower.
    """

    def __init__(self, device, offset):
        self.device = device
        self.offset = offset
        self.name = device.name
        self.vgs = device.vgs + offset
        self.vds = device.vds
        self.vsb = device.vsb

    def at(self, vgs, vds, width=1.0, vsb=0.0):
        return self.device.at(vgs - self.offset, vds, width, vsb)

    def current(self, vgs, vds, width=1.0, vsb=0.0):
        return self.device.current(vgs - self.offset, vds, width, vsb)

    def vgs_for(self, current, vds, width=1.0, vsb=0.0):
        return self.device.vgs_for(current, vds, width, vsb) + self.offset


class Kit:
    """Devices of one table, made on first use."""

    def __init__(self, table):
        self.table = table
        self.corner = table.corner
        self._made = {}

    def __call__(self, device, length):
        key = (device, length)
        if key not in self._made:
            self._made[key] = Device(self.table, device, length)
        return self._made[key]
