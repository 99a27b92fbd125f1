# -----------------------------------------------------------------------------
# devices.py  Device figures from the gm/ID tables at any bias
# -----------------------------------------------------------------------------

import numpy as np

from microsizer.kit import gmid

QUANTITIES = ("id", "gm", "gds", "cgg")

# Below this gate voltage the pfet's drain leakage makes the current fall
# with VGS at high VDS, so current is never inverted there
LEAST_VGS = 0.25


class DeviceError(Exception):
    pass


class Device:
    """One device type and length of a table, on its VDS by VGS grid at VSB 0.

    Values are per um of width, linear between grid points, so that a width
    scales every figure.
    """

    def __init__(self, table, device, length):
        rows = gmid.curve(table, device, length)
        self.name = f"{device} L={length:g} um at {table.corner}"
        self.vgs = np.array(sorted(set(rows["vgs"])))
        self.vds = np.array(sorted(set(rows["vds"])))
        shape = (len(self.vds), len(self.vgs))
        if len(rows) != shape[0] * shape[1]:
            raise DeviceError(f"{self.name}: the table is not a full VDS by VGS grid")
        rows = rows.sort_values(["vds", "vgs"])
        self.grid = {name: rows[name].to_numpy().reshape(shape) / table.width
                     for name in QUANTITIES}
        self.grid["cgd_kit"] = rows["cgd_kit"].to_numpy().reshape(shape) / table.width

    def _column(self, name, vds):
        if not self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9:
            raise DeviceError(f"{self.name}: VDS {vds:.4g} V is outside {self.vds[0]:g} to "
                              f"{self.vds[-1]:g} V")
        upper = int(np.clip(np.searchsorted(self.vds, vds), 1, len(self.vds) - 1))
        weight = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
        grid = self.grid[name]
        return (1.0 - weight) * grid[upper - 1] + weight * grid[upper]

    def at(self, vgs, vds, width=1.0):
        """id, gm, gds and cgg of a device of the given width."""
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise DeviceError(f"{self.name}: VGS {vgs:.4g} V is outside {self.vgs[0]:g} to "
                              f"{self.vgs[-1]:g} V")
        return {name: width * float(np.interp(vgs, self.vgs, self._column(name, vds)))
                for name in QUANTITIES}

    def vgs_for(self, current, vds, width=1.0):
        """Gate voltage at which a device of the given width carries the current."""
        density = current / width
        column = self._column("id", vds)
        usable = self.vgs >= LEAST_VGS
        vgs, ids = self.vgs[usable], column[usable]
        if np.any(np.diff(ids) <= 0):
            raise DeviceError(f"{self.name}: current does not rise with VGS at VDS {vds:.3g} V")
        if not ids[0] <= density <= ids[-1]:
            raise DeviceError(f"{self.name}: {density:.4g} A/um lies outside {ids[0]:.3g} to "
                              f"{ids[-1]:.3g} A/um at VDS {vds:.3g} V")
        return float(np.interp(np.log(density), np.log(ids), vgs))

    def least_diode_current(self, width=1.0):
        low = max(LEAST_VGS, self.vds[0])
        return self.at(low, low, width)["id"]

    def diode(self, current, width=1.0):
        """Gate voltage of a diode-connected device, where VDS equals VGS."""
        low, high = max(LEAST_VGS, self.vds[0]), min(self.vgs[-1], self.vds[-1])
        if self.at(high, high, width)["id"] < current:
            raise DeviceError(f"{self.name}: a diode of {width:g} um cannot carry "
                              f"{current:.4g} A below {high:g} V")
        if current < self.least_diode_current(width):
            raise DeviceError(f"{self.name}: a diode of {width:g} um carries more than "
                              f"{current:.4g} A at {low:g} V, the least VGS read")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.at(middle, middle, width)["id"] < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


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
