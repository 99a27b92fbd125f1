# -----------------------------------------------------------------------------
# gmid.py  gm/ID tables of nfet_01v8 and pfet_01v8
# -----------------------------------------------------------------------------

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from microsizer import files, ngspice
from microsizer.kit.passives import SAFE_NAME, KitError, checked_corner

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
VGS_STEPS = (0.0, 1.8, 0.01)
VDS_STEPS = (0.1, 1.8, 0.1)

# One finger, with drain and source diffusions 0.29 um long
WIDTH     = 5.0
DIFFUSION = 0.29

GENERATOR = "microsizer gmid"
COLUMNS = ("device", "length", "vds", "vgs", "id", "gm", "gds", "vth", "cgg", "cgs", "cgd")
QUANTITIES = COLUMNS[4:]
PARAMETERS = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
HEADER_KEYS = ("corner", "process", "temp", "width", "models")
DEFAULT_FOLDER = Path("build") / "gmid"

# Check bias, in moderate inversion for both devices, with gate and drain
# magnitudes as for every row of the table
CHECK_LENGTH    = 0.5
CHECK_VDS       = 0.9
CHECK_VGS       = {"nfet": 0.8, "pfet": 1.1}
CHECK_TOLERANCE = 0.01
AC_HERTZ        = 1e6

# The gate currents of the AC run see the terminals, which sit a fraction of
# a percent away from the kit's charge derivatives, so they get a wider band.
# It still holds a lost overlap or a flipped sign by a wide margin.
AC_TOLERANCE = 0.02
DRIVES       = ("g", "d", "s")
BRANCH_DIP   = 0.01


class GmidError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sweep grid
# -----------------------------------------------------------------------------

def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


@dataclass(frozen=True)
class Sweep:
    lengths: tuple = LENGTHS
    vgs: tuple = VGS_STEPS
    vds: tuple = VDS_STEPS
    width: float = WIDTH

    def vgs_values(self):
        return steps(*self.vgs)

    def vds_values(self):
        return steps(*self.vds)


def _device(device):
    if device not in DEVICES:
        raise GmidError(f"device '{device}' is unknown, expected one of {', '.join(DEVICES)}")
    return DEVICES[device]


def instance(device, index):
    return f"x{device[0]}{index}"


def parameter(device, index, name):
    return f"@m.{instance(device, index)}.m{DEVICES[device]}[{name}]"


def geometry(width, length):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"w={width:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def condition(corner):
    """Process and temperature, the part of a corner that the devices see."""
    try:
        corner = checked_corner(corner)
    except KitError as error:
        raise GmidError(str(error)) from None
    return corner["process"], float(corner["temp"])


def models(process, kit):
    try:
        return ngspice.header(process, "typ", "typ", kit=kit)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error)) from None


def sweep_deck(process, temp, sweep, kit="sky130A"):
    """One deck that sweeps VGS inside VDS for every device and length."""
    vgs, vds = sweep.vgs_values(), sweep.vds_values()
    lines = [f"* gm/ID sweep, process {process}, {temp:g} C", models(process, kit),
             f".temp {temp:g}",
             f"vg g 0 {vgs[0]:g}",
             f"vd d 0 {vds[0]:g}",
             "* pfet gate and drain mirror the nfet's, with source and body at ground",
             "eg gp 0 g 0 -1",
             "ed dp 0 d 0 -1"]
    saved = ["v(g)", "v(d)"]
    for index, length in enumerate(sweep.lengths):
        shape = geometry(sweep.width, length)
        lines.append(f"{instance('nfet', index)} d g 0 0 {DEVICES['nfet']} {shape}")
        lines.append(f"{instance('pfet', index)} dp gp 0 0 {DEVICES['pfet']} {shape}")
        for device in DEVICES:
            saved += [parameter(device, index, name) for name in PARAMETERS]

    # A single VDS is swept as a one-point outer loop
    outer = f"vd {vds[0]:g} {vds[-1]:g} {sweep.vds[2]:g}" if len(vds) > 1 \
        else f"vd {vds[0]:g} {vds[0]:g} 1"
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"save {' '.join(saved)}",
              f"dc vg {vgs[0]:g} {vgs[-1]:g} {sweep.vgs[2]:g} {outer}",
              f"wrdata sweep.txt {' '.join(saved)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def figures_of(value):
    """Table figures from the kit's device parameters of one instance."""
    # The kit reports intrinsic capacitances as charge derivatives
    # (cgs = dQg/dVs < 0) and the overlaps apart, so both are summed into the
    # capacitances that a gate drive sees.
    return {
        "id": np.abs(value["id"]),
        "gm": value["gm"],
        "gds": value["gds"],
        "vth": np.abs(value["vth"]),
        "cgg": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
        "cgs": -value["cgs"] + value["cgso"],
        "cgd": -value["cgd"] + value["cgdo"],
    }


def _parse_sweep(path, sweep):
    if not path.is_file():
        raise GmidError(f"{path}: the sweep wrote no data")
    raw = pd.read_csv(path, sep=r"\s+")
    expected = len(sweep.vgs_values()) * len(sweep.vds_values())
    if len(raw) != expected:
        raise GmidError(f"{path}: {len(raw)} rows, expected {expected}")
    if raw.isna().any().any():
        raise GmidError(f"{path}: empty or unparsed values")

    frames = []
    for index, length in enumerate(sweep.lengths):
        for device in DEVICES:
            value = {name: raw[parameter(device, index, name)].to_numpy(dtype=float)
                     for name in PARAMETERS}
            frames.append(pd.DataFrame({
                "device": device,
                "length": length,
                "vds": raw["v(d)"].abs().round(6),
                "vgs": raw["v(g)"].abs().round(6),
                **figures_of(value),
            }))
    return pd.concat(frames, ignore_index=True)[list(COLUMNS)]


def table_header(corner_name, process, temp, sweep, kit, note=""):
    files = f"{kit} continuous models, parameters_fet_{process}.spice and corners/{process}.spice"
    return [f"# written by {GENERATOR} from {files}{note}",
            f"# corner: {corner_name}",
            f"# process: {process}",
            f"# temp: {temp:g}",
            f"# width: {sweep.width:g}",
            f"# models: {kit} {process}",
            "# units: length um, vds and vgs V (magnitudes, source and body at ground), "
            "id A, gm and gds S, vth V, capacitances F with overlaps"]


def write_table(path, frame, header):
    path = Path(path)
    files.folder(path.parent)
    partial = path.with_suffix(".partial")
    with open(partial, "w") as handle:
        handle.write("\n".join(header) + "\n")
        frame.to_csv(handle, index=False, float_format="%.10g")
    partial.replace(path)
    return path


# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------

def run_sweep(process, temp, sweep, folder, kit="sky130A"):
    """One ngspice process over every device, length and bias of one condition."""
    folder = Path(folder)
    data = folder / "sweep.txt"
    data.unlink(missing_ok=True)
    try:
        ngspice.run(sweep_deck(process, temp, sweep, kit), folder)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error)) from None
    return _parse_sweep(data, sweep)


def workers(count, jobs=None):
    return max(1, min(count, jobs or os.cpu_count() or 1))


def build(corners, folder=DEFAULT_FOLDER, sweep=Sweep(), jobs=None, kit="sky130A"):
    """Tables of every corner, one ngspice process per process and temperature.

    Corners that differ only in supply or passives share the devices' models,
    so they share one run and each gets its own table.
    """
    folder = Path(folder)
    conditions = {}
    for corner in corners:
        conditions.setdefault(condition(corner), []).append(corner["name"])
    if not conditions:
        raise GmidError("no corners to sweep")
    for process, _ in conditions:
        models(process, kit)

    def one(key):
        process, temp = key
        label = f"{process}_{temp:g}".replace("-", "m")
        started = time.monotonic()
        frame = run_sweep(process, temp, sweep, folder / "run" / label, kit)
        seconds = time.monotonic() - started
        paths = []
        for name in conditions[key]:
            shared = [other for other in conditions[key] if other != name]
            note = f", run shared with {', '.join(shared)}" if shared else ""
            paths.append(write_table(folder / f"{name}.csv", frame,
                                     table_header(name, process, temp, sweep, kit, note)))
        return key, paths, seconds

    with ThreadPoolExecutor(max_workers=workers(len(conditions), jobs)) as pool:
        return list(pool.map(one, conditions))


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

@dataclass
class Table:
    path: Path
    corner: str
    process: str
    temp: float
    width: float
    frame: pd.DataFrame


def _read_header(path):
    header = {}
    try:
        with open(path, encoding="utf-8") as handle:
            first = handle.readline()
            if not first.startswith(f"# written by {GENERATOR}"):
                raise GmidError(f"{path}: first line does not name {GENERATOR}")
            count = 1
            for line in handle:
                if not line.startswith("#"):
                    break
                count += 1
                key, _, value = line[1:].partition(":")
                if key.strip() in header:
                    raise GmidError(f"{path}: line {count} repeats the key '{key.strip()}'")
                header[key.strip()] = value.strip()
    except UnicodeDecodeError as error:
        raise GmidError(f"{path}: not UTF-8 text ({error.reason})") from None
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise GmidError(f"{path}: header lacks {', '.join(missing)}")
    return header, count


def _header_number(path, header, key):
    try:
        value = float(header[key])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise GmidError(f"{path}: {key} '{header[key]}' is not a number")
    return value


def read_table(path):
    """A validated table file."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table")
    header, count = _read_header(path)
    temp = _header_number(path, header, "temp")
    width = _header_number(path, header, "width")
    if not width > 0:
        raise GmidError(f"{path}: width {width:g} is not positive")

    # Lines are counted from one, with the column line after the header
    first_row = count + 2
    try:
        frame = pd.read_csv(path, skiprows=count, index_col=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise GmidError(f"{path}: {str(error).strip()}") from None
    if list(frame.columns) != list(COLUMNS):
        raise GmidError(f"{path}: columns {', '.join(map(str, frame.columns))}, "
                        f"expected {', '.join(COLUMNS)}")
    if frame.empty:
        raise GmidError(f"{path}: no rows")
    unknown = sorted(set(frame["device"]) - set(DEVICES))
    if unknown:
        raise GmidError(f"{path}: unknown device {', '.join(map(str, unknown))}")
    numbers = frame[list(COLUMNS[1:])].apply(pd.to_numeric, errors="coerce")
    bad = numbers.isna().any(axis=1) | ~np.isfinite(numbers).all(axis=1)
    if bad.any():
        raise GmidError(f"{path}: line {int(bad.idxmax()) + first_row} holds a value that "
                        f"is not a number")
    frame[list(COLUMNS[1:])] = numbers
    positive = ["length", "id", "gm", "gds", "cgg"]
    bad = (frame[positive] <= 0).any(axis=1)
    if bad.any():
        raise GmidError(f"{path}: line {int(bad.idxmax()) + first_row} holds a length, current, "
                        f"conductance or gate capacitance that is not positive")

    # Every device and length must cover the same full grid
    grid = None
    for key, group in frame.groupby(["device", "length"]):
        points = set(zip(group["vds"], group["vgs"]))
        if len(points) != len(group):
            raise GmidError(f"{path}: {key[0]} L={key[1]:g} repeats a bias point")
        vds, vgs = sorted(set(group["vds"])), sorted(set(group["vgs"]))
        if len(points) != len(vds) * len(vgs) or len(vgs) < 2:
            raise GmidError(f"{path}: {key[0]} L={key[1]:g} does not fill a VGS by VDS grid")
        grid = grid or (vds, vgs)
        if (vds, vgs) != grid:
            raise GmidError(f"{path}: {key[0]} L={key[1]:g} has another grid than the rest")
    return Table(path, header["corner"], header["process"], temp, width, frame)


def load(corner, folder=DEFAULT_FOLDER):
    """Table of a named corner from a table folder."""
    folder = Path(folder)
    path = folder / f"{corner}.csv"
    if not SAFE_NAME.match(str(corner)) or not path.is_file():
        known = sorted(entry.stem for entry in folder.glob("*.csv")) if folder.is_dir() else []
        raise GmidError(f"no table for corner '{corner}' in {folder}, "
                        f"found {', '.join(known) or 'none'}")
    table = read_table(path)
    if table.corner != corner:
        raise GmidError(f"{path}: header names corner '{table.corner}', not '{corner}'")
    return table


def curve(table, device, length):
    """Rows of one device and length with the sizing figures added."""
    _device(device)
    rows = table.frame[table.frame["device"] == device]
    if rows.empty:
        raise GmidError(f"{table.path}: no rows for {device}")
    lengths = sorted(set(rows["length"]))
    match = [value for value in lengths if abs(value - length) < 1e-9]
    if not match:
        raise GmidError(f"{table.path}: no {device} of L={length:g} um, the table holds "
                        f"{', '.join(f'{value:g}' for value in lengths)}")
    rows = rows[rows["length"] == match[0]].sort_values(["vds", "vgs"]).reset_index(drop=True)
    return _figures(rows, table.width)


def _figures(rows, width):
    rows = rows.copy()
    with np.errstate(divide="ignore", invalid="ignore"):
        rows["gm_id"] = rows["gm"] / rows["id"]
        rows["id_w"] = rows["id"] / width
        rows["gm_gds"] = rows["gm"] / rows["gds"]
        rows["ft"] = rows["gm"] / (2 * math.pi * rows["cgg"])
    for name in ("cgg", "cgs", "cgd"):
        rows[f"{name}_w"] = rows[name] / width
    return rows


FIGURES = ("vgs", "vth", "gm_id", "id_w", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w")
LARGER_IS_BETTER = ("gm_id", "id_w", "gm_gds", "ft")


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def _vds_pair(rows, vds):
    grid = sorted(set(rows["vds"]))
    if not grid[0] - 1e-9 <= vds <= grid[-1] + 1e-9:
        raise GmidError(f"VDS {vds:g} V is outside the table's {grid[0]:g} to {grid[-1]:g} V")
    upper = next(index for index, value in enumerate(grid) if value >= vds - 1e-9)
    if abs(grid[upper] - vds) < 1e-9:
        return [(grid[upper], 1.0)]
    low, high = grid[upper - 1], grid[upper]
    weight = (vds - low) / (high - low)
    return [(low, 1.0 - weight), (high, weight)]


def _at(rows, vgs):
    values = rows["vgs"].to_numpy()
    if not values[0] - 1e-9 <= vgs <= values[-1] + 1e-9:
        raise GmidError(f"VGS {vgs:g} V is outside the table's {values[0]:g} to "
                        f"{values[-1]:g} V")
    return {name: float(np.interp(vgs, values, rows[name].to_numpy())) for name in FIGURES}


def falling_branch(rows):
    """Rows of one VDS on the last falling branch of gm/ID, from its top to the highest VGS.

    Leakage flattens gm/ID in deep weak inversion, and the kit's pfet shows a
    hump (a second rise, up to about 8 percent at L 0.15 um), so gm/ID is not
    single-valued below the branch. Walking back from the highest VGS, a dip
    of less than BRANCH_DIP below the greatest gm/ID so far is passed over,
    because the long pfet wobbles by a fraction of a percent there.
    """
    ratio = rows["gm_id"].to_numpy()
    start, greatest = len(ratio) - 1, ratio[-1]
    for index in range(len(ratio) - 2, -1, -1):
        if ratio[index] < greatest * (1.0 - BRANCH_DIP):
            break
        if ratio[index] > greatest:
            start, greatest = index, ratio[index]
    return rows.iloc[start:]


def _inverted(rows, gm_id):
    branch = falling_branch(rows)
    ratio, vgs = branch["gm_id"].to_numpy(), branch["vgs"].to_numpy()
    if len(ratio) < 2 or not ratio[-1] <= gm_id <= ratio[0]:
        raise GmidError(f"gm/ID {gm_id:g} /V is outside the falling branch, {ratio[-1]:.3g} to "
                        f"{ratio[0]:.3g} /V, at VDS {rows['vds'].iloc[0]:g} V")

    # The crossing nearest strong inversion, where a wobble gives two
    last = int(np.nonzero(ratio >= gm_id)[0][-1])
    if last == len(ratio) - 1:
        return _at(rows, vgs[last])
    high, low = ratio[last], ratio[last + 1]
    fraction = (high - gm_id) / (high - low)
    return _at(rows, vgs[last] + fraction * (vgs[last + 1] - vgs[last]))


def _blend(rows, vds, pick):
    found = {}
    for grid_vds, weight in _vds_pair(rows, vds):
        values = pick(rows[rows["vds"] == grid_vds].reset_index(drop=True))
        for name, value in values.items():
            found[name] = found.get(name, 0.0) + weight * value
    found["vds"] = vds
    return found


def at_vgs(rows, vgs, vds):
    """Figures of a curve at a gate and drain bias, linear between grid rows."""
    return _blend(rows, vds, lambda block: _at(block, vgs))


def at_gm_id(rows, gm_id, vds):
    """Figures of a curve where gm/ID takes a value in moderate or strong inversion."""
    if not gm_id > 0:
        raise GmidError(f"gm/ID {gm_id!r} is not positive")
    return _blend(rows, vds, lambda block: _inverted(block, gm_id))


# -----------------------------------------------------------------------------
# Least and greatest over corners
# -----------------------------------------------------------------------------

def extreme(figures, sense):
    """Corner and value of the least or greatest figure of a corner-to-value map."""
    if sense not in ("least", "greatest"):
        raise GmidError(f"sense '{sense}' is neither least nor greatest")
    if not figures:
        raise GmidError("no figures to compare")
    for corner, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise GmidError(f"corner {corner}: figure {value!r} is not a number")
    pick = min if sense == "least" else max
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def across(tables, device, length, vds, figure, gm_id=None, vgs=None):
    """One figure of every table at a gm/ID or a VGS."""
    if (gm_id is None) == (vgs is None):
        raise GmidError("give exactly one of gm_id and vgs")
    if figure not in FIGURES:
        raise GmidError(f"figure '{figure}' is unknown, expected one of {', '.join(FIGURES)}")
    found = {}
    for table in tables:
        rows = curve(table, device, length)
        point = at_gm_id(rows, gm_id, vds) if gm_id is not None else at_vgs(rows, vgs, vds)
        found[table.corner] = point[figure]
    return found


def _wanted_large(figure):
    if figure not in LARGER_IS_BETTER:
        raise GmidError(f"figure '{figure}' has no worst or best, take the least or greatest "
                        f"of across() with extreme()")


def worst(tables, device, length, vds, figure, gm_id=None, vgs=None):
    """Corner with the least of a figure that the sizing wants large."""
    _wanted_large(figure)
    return extreme(across(tables, device, length, vds, figure, gm_id, vgs), "least")


def best(tables, device, length, vds, figure, gm_id=None, vgs=None):
    """Corner with the greatest of a figure that the sizing wants large."""
    _wanted_large(figure)
    return extreme(across(tables, device, length, vds, figure, gm_id, vgs), "greatest")


# -----------------------------------------------------------------------------
# Check against a separate run
# -----------------------------------------------------------------------------

def check_deck(process, temp, width, kit="sky130A"):
    """Each device alone at the check bias, an operating point and a 1 MHz AC run.

    Three copies of each device are driven at the gate, the drain and the
    source, so the gate current of each gives cgg, cgd and cgs.
    """
    lines = [f"* gm/ID check, process {process}, {temp:g} C", models(process, kit),
             f".temp {temp:g}"]
    control = ["op"]
    for device, sign in (("nfet", 1), ("pfet", -1)):
        gate, drain = sign * CHECK_VGS[device], sign * CHECK_VDS
        shape = geometry(width, CHECK_LENGTH)
        for index, driven in enumerate(DRIVES):
            tag = f"{device}_{driven}"
            drives = {terminal: " ac 1" if terminal == driven else "" for terminal in DRIVES}
            lines += [f"vg{tag} g{tag} 0 {gate:g}{drives['g']}",
                      f"vd{tag} d{tag} 0 {drain:g}{drives['d']}",
                      f"vs{tag} s{tag} 0 0{drives['s']}",
                      f"{instance(device, index)} d{tag} g{tag} s{tag} 0 {DEVICES[device]} "
                      f"{shape}"]
        control += [f"let {device}_{name} = {parameter(device, 0, name)}" for name in PARAMETERS]
        control += [f"print {device}_{name}" for name in PARAMETERS]
    control.append(f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}")
    for device in DEVICES:
        for driven, name in zip(DRIVES, ("cgg", "cgd", "cgs")):
            control += [f"let {device}_{name}_ac = abs(imag(i(vg{device}_{driven})))/"
                        f"{2 * math.pi * AC_HERTZ!r}",
                        f"print {device}_{name}_ac"]
    lines += ["", ".control", "option numdgt=12", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def reference(process, temp, width, folder, kit="sky130A"):
    """Figures of the separate run, in the table's terms."""
    alternating = [f"{name}_ac" for name in ("cgg", "cgd", "cgs")]
    names = [f"{device}_{name}" for device in DEVICES for name in PARAMETERS + tuple(alternating)]
    try:
        found = ngspice.run(check_deck(process, temp, width, kit), folder, names)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error)) from None
    figures = {}
    for device in DEVICES:
        figures[device] = figures_of({name: found[f"{device}_{name}"] for name in PARAMETERS})
        figures[device].update({name: found[f"{device}_{name}"] for name in alternating})
    return figures


def grid_row(table, device, length, vds, vgs):
    """The stored row at one bias, never interpolated."""
    frame = table.frame
    rows = frame[(frame["device"] == device) & ((frame["length"] - length).abs() < 1e-9)
                 & ((frame["vds"] - vds).abs() < 1e-9) & ((frame["vgs"] - vgs).abs() < 1e-9)]
    if len(rows) != 1:
        raise GmidError(f"{table.path}: no single {device} row at L={length:g} um, "
                        f"VDS {vds:g} V, VGS {vgs:g} V")
    return rows.iloc[0]


def compare(stored, separate, tolerance=CHECK_TOLERANCE, ac_tolerance=AC_TOLERANCE):
    """Rows of (device, figure, table, separate run, relative error, within)."""
    rows = []
    for device, figures in separate.items():
        for name, value in figures.items():
            quantity = name.removesuffix("_ac")
            limit = ac_tolerance if quantity != name else tolerance
            table_value = stored[device][quantity]
            if not (math.isfinite(value) and math.isfinite(table_value)) or value == 0:
                raise GmidError(f"{device} {name}: {table_value!r} against {value!r} "
                                f"cannot be compared")
            error = abs(table_value / value - 1.0)
            rows.append((device, name, table_value, value, error, error <= limit))
    return rows


def check(table, folder, kit="sky130A"):
    """The table's row at the check bias of each device against a separate run."""
    stored = {device: grid_row(table, device, CHECK_LENGTH, CHECK_VDS, CHECK_VGS[device])
              for device in DEVICES}
    separate = reference(table.process, table.temp, table.width, folder, kit)
    return compare(stored, separate)
