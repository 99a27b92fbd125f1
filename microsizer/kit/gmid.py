# -----------------------------------------------------------------------------
# gmid.py  gm/ID tables of nfet_01v8 and pfet_01v8
# -----------------------------------------------------------------------------

import math
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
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
VSB_VALUES = (0.0, 0.2, 0.4, 0.6)

# One finger, with drain and source diffusions 0.29 um long
WIDTH     = 5.0
DIFFUSION = 0.29

GENERATOR = "microsizer gmid"
KEYS = ("device", "length", "vsb", "vds", "vgs")
COLUMNS = KEYS + ("id", "gm", "gds", "cgg", "vth",
                  "gm_kit", "gds_kit", "gmb_kit", "cgg_kit", "cgs_kit", "cgd_kit")
QUANTITIES = COLUMNS[len(KEYS):]
PARAMETERS = ("gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
HEADER_KEYS = ("corner", "process", "temp", "width", "models")
DEFAULT_FOLDER = Path("build") / "gmid"

# Terminal gm and gds are central differences over copies of each device
# whose gate or drain sits one step off the grid. Half a millivolt keeps the
# truncation error in weak inversion under 0.01 percent and stays well above
# the resolution of the solved currents.
STEP   = 0.5e-3
COPIES = {"": (0, 0), "gu": (1, 0), "gl": (-1, 0), "du": (0, 1), "dl": (0, -1)}

# Terminal cgg is the gate current of a slow gate ramp. Backward Euler
# makes each current the charge step over its time step, which is the chord
# slope of the gate charge and belongs to the middle of the step. The ramp
# starts below the grid so that the first row is read after the start-up
# steps, and ends one step above it. The gate currents are femtoamperes,
# far below the default current tolerance of 1 pA, and each is a charge
# step of a few tenths of a percent, so both tolerances are tightened. At
# the defaults the solver stops early and cgg moves by up to 0.8 percent
# with the other devices in the deck.
RAMP_STEP  = 0.01
RAMP_START = -0.05
RAMP_RATE  = 1.0

# Check biases, in moderate inversion, in strong inversion at the shortest
# length as the push-pull pair runs, and in moderate inversion with the
# body below the source as in an error amplifier's input pair
@dataclass(frozen=True)
class CheckPoint:
    name: str
    length: float
    vds: float
    vgs: dict
    vsb: float


CHECK_POINTS = (
    CheckPoint("moderate", 0.5, 0.9, {"nfet": 0.8, "pfet": 1.1}, 0.0),
    CheckPoint("strong", 0.15, 0.9, {"nfet": 1.2, "pfet": 1.2}, 0.0),
    CheckPoint("body", 0.5, 0.9, {"nfet": 0.8, "pfet": 1.1}, 0.4),
)
CHECK_TOLERANCE = 0.01
AC_HERTZ        = 1e6

# Gate currents of the AC run against cgg and against the kit's cgs and cgd
# with overlaps. The kit's pair lies a fraction of a percent off the
# terminals in moderate inversion, so it is held there only, and the band
# still catches a lost overlap or a flipped sign by a wide margin.
AC_TOLERANCE = 0.02
AC_FIGURES   = {"cgg": "cgg", "cgs_ac": "cgs_kit", "cgd_ac": "cgd_kit"}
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
    vsb: tuple = VSB_VALUES
    width: float = WIDTH

    def vgs_values(self):
        return steps(*self.vgs)

    def vds_values(self):
        return steps(*self.vds)


def _device(device):
    if device not in DEVICES:
        raise GmidError(f"device '{device}' is unknown, expected one of {', '.join(DEVICES)}")
    return DEVICES[device]


def sign(device):
    return 1 if device == "nfet" else -1


def parameter(label, device, name):
    """The saved vector of one device parameter of instance x<label>."""
    return f"@m.x{label}.m{DEVICES[device]}[{name}]"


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


def _bodies(sweep):
    lines = []
    for index, vsb in enumerate(sweep.vsb):
        lines += [f"vbn{index} bn{index} 0 {-vsb:g}", f"vbp{index} bp{index} 0 {vsb:g}"]
    return lines


def copy_label(device, length_index, vsb_index, copy):
    return f"{device[0]}{length_index}b{vsb_index}{copy}"


def sweep_deck(process, temp, sweep, kit="sky130A"):
    """One DC deck over every device, length and body bias, with the copies of the differences."""
    vgs, vds = sweep.vgs_values(), sweep.vds_values()
    lines = [f"* gm/ID sweep, process {process}, {temp:g} C", models(process, kit),
             f".temp {temp:g}",
             f"vg g 0 {vgs[0]:g}",
             f"vd d 0 {vds[0]:g}",
             "* pfet gate and drain mirror the nfet's, with the source at ground",
             "eg gp 0 g 0 -1",
             "ed dp 0 d 0 -1",
             *_bodies(sweep)]

    # Gate and drain nodes one step off the grid
    for copy, (gate, drain) in COPIES.items():
        if gate:
            lines += [f"vg{copy} g{copy} g {gate * STEP:g}",
                      f"vgp{copy} gp{copy} gp {-gate * STEP:g}"]
        if drain:
            lines += [f"vd{copy} d{copy} d {drain * STEP:g}",
                      f"vdp{copy} dp{copy} dp {-drain * STEP:g}"]

    saved = ["v(g)", "v(d)"]
    for index, length in enumerate(sweep.lengths):
        shape = geometry(sweep.width, length)
        for body, _ in enumerate(sweep.vsb):
            for device in DEVICES:
                mirror = "" if device == "nfet" else "p"
                for copy, (gate, drain) in COPIES.items():
                    label = copy_label(device, index, body, copy)
                    gate_node = f"g{mirror}{copy if gate else ''}"
                    drain_node = f"d{mirror}{copy if drain else ''}"
                    lines += [f"vm{label} m{label} {drain_node} 0",
                              f"x{label} m{label} {gate_node} 0 b{device[0]}{body} "
                              f"{DEVICES[device]} {shape}"]
                    saved.append(f"i(vm{label})")
                label = copy_label(device, index, body, "")
                saved += [parameter(label, device, name) for name in PARAMETERS]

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


def ramp_deck(process, temp, sweep, kit="sky130A"):
    """One transient deck whose gate ramp gives the terminal cgg of every row."""
    vgs, vds = sweep.vgs_values(), sweep.vds_values()
    start, end = vgs[0] + RAMP_START, vgs[-1] + RAMP_STEP
    stop = (end - start) / RAMP_RATE
    lines = [f"* gm/ID gate ramp, process {process}, {temp:g} C", models(process, kit),
             f".temp {temp:g}",
             f"vr r 0 pwl(0 {start:g} {stop:g} {end:g})",
             "er rp 0 r 0 -1",
             *_bodies(sweep)]
    for index, value in enumerate(vds):
        lines += [f"vdn{index} dn{index} 0 {value:g}", f"vdp{index} dp{index} 0 {-value:g}"]

    saved = ["v(r)"]
    for index, length in enumerate(sweep.lengths):
        shape = geometry(sweep.width, length)
        for body, _ in enumerate(sweep.vsb):
            for drain, _ in enumerate(vds):
                for device in DEVICES:
                    label = copy_label(device, index, body, f"d{drain}")
                    ramp = "r" if device == "nfet" else "rp"
                    lines += [f"vq{label} q{label} {ramp} 0",
                              f"x{label} d{device[0]}{drain} q{label} 0 b{device[0]}{body} "
                              f"{DEVICES[device]} {shape}"]
                    saved.append(f"i(vq{label})")
    lines += ["",
              ".option method=gear maxord=1 reltol=1e-5 abstol=1e-20",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"save {' '.join(saved)}",
              f"tran {RAMP_STEP / RAMP_RATE:g} {stop:g} 0 {RAMP_STEP / RAMP_RATE:g}",
              f"wrdata ramp.txt {' '.join(saved)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def figures_of(value):
    """The kit's figures of one instance, with overlaps in the capacitances."""
    # The kit reports intrinsic capacitances as charge derivatives
    # (cgs = dQg/dVs < 0) and the overlaps apart, so both are summed into the
    # capacitances that a gate drive sees.
    return {
        "vth": np.abs(value["vth"]),
        "gm_kit": value["gm"],
        "gds_kit": value["gds"],
        "gmb_kit": value["gmbs"],
        "cgg_kit": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
        "cgs_kit": -value["cgs"] + value["cgso"],
        "cgd_kit": -value["cgd"] + value["cgdo"],
    }


def _read_data(path, rows, exact=True):
    if not path.is_file():
        raise GmidError(f"{path}: the run wrote no data")
    raw = pd.read_csv(path, sep=r"\s+")
    if len(raw) < rows or (exact and len(raw) != rows):
        raise GmidError(f"{path}: {len(raw)} rows, expected {'' if exact else 'at least '}{rows}")
    if raw.isna().any().any():
        raise GmidError(f"{path}: empty or unparsed values")
    return raw


def _parse_sweep(path, sweep):
    raw = _read_data(path, len(sweep.vgs_values()) * len(sweep.vds_values()))
    frames = []
    for index, length in enumerate(sweep.lengths):
        for body, vsb in enumerate(sweep.vsb):
            for device in DEVICES:
                current = {}
                for copy in COPIES:
                    meter = f"i(vm{copy_label(device, index, body, copy)})"
                    current[copy] = -sign(device) * raw[meter].to_numpy(dtype=float)
                label = copy_label(device, index, body, "")
                value = {name: raw[parameter(label, device, name)].to_numpy(dtype=float)
                         for name in PARAMETERS}
                frames.append(pd.DataFrame({
                    "device": device,
                    "length": length,
                    "vsb": vsb,
                    "vds": raw["v(d)"].abs().round(6),
                    "vgs": raw["v(g)"].abs().round(6),
                    "id": current[""],
                    "gm": (current["gu"] - current["gl"]) / (2 * STEP),
                    "gds": (current["du"] - current["dl"]) / (2 * STEP),
                    **figures_of(value),
                }))
    return pd.concat(frames, ignore_index=True)


def _parse_ramp(path, sweep):
    vgs, vds = sweep.vgs_values(), sweep.vds_values()
    raw = _read_data(path, len(vgs), exact=False)
    ramp = raw["v(r)"].to_numpy(dtype=float)
    middle = (ramp[1:] + ramp[:-1]) / 2
    if np.any(np.diff(ramp) <= 0) or middle[0] > vgs[0] or middle[-1] < vgs[-1] - 1e-9:
        raise GmidError(f"{path}: the gate ramp does not rise through {vgs[0]:g} to {vgs[-1]:g} V")

    frames = []
    for index, length in enumerate(sweep.lengths):
        for body, vsb in enumerate(sweep.vsb):
            for drain, value in enumerate(vds):
                for device in DEVICES:
                    label = copy_label(device, index, body, f"d{drain}")
                    current = -sign(device) * raw[f"i(vq{label})"].to_numpy(dtype=float)[1:]
                    frames.append(pd.DataFrame({
                        "device": device, "length": length, "vsb": vsb, "vds": value,
                        "vgs": vgs, "cgg": np.interp(vgs, middle, current) / RAMP_RATE}))
    return pd.concat(frames, ignore_index=True)


def merge(swept, ramped):
    """Rows of the DC sweep with the cgg of the gate ramp, in table order."""
    swept, ramped = (frame.assign(vds=frame["vds"].round(6), vgs=frame["vgs"].round(6))
                     for frame in (swept, ramped))
    merged = swept.merge(ramped, on=list(KEYS), how="left", validate="one_to_one")
    if merged["cgg"].isna().any():
        row = merged[merged["cgg"].isna()].iloc[0]
        raise GmidError(f"the gate ramp holds no {row['device']} row at L={row['length']:g} um, "
                        f"VSB {row['vsb']:g} V, VDS {row['vds']:g} V, VGS {row['vgs']:g} V")
    return merged[list(COLUMNS)]


def table_header(corner_name, process, temp, sweep, kit, note=""):
    files = f"{kit} continuous models, parameters_fet_{process}.spice and corners/{process}.spice"
    return [f"# written by {GENERATOR} from {files}{note}",
            f"# corner: {corner_name}",
            f"# process: {process}",
            f"# temp: {temp:g}",
            f"# width: {sweep.width:g}",
            f"# models: {kit} {process}",
            "# units: length um, vsb vds and vgs V (magnitudes, source at ground), id A at "
            "the drain terminal, gm and gds S as its derivatives, cgg F from the gate "
            "current of a ramp, vth V, *_kit the kit's device parameters with overlaps"]


def table_text(frame):
    return frame.to_csv(index=False, float_format="%.10g")


def _write_tables(tables, frame):
    """Tables of the corners that share one run, the rows formatted once."""
    text = table_text(frame)
    return [write_table(path, frame, header, text) for path, header in tables]


def write_table(path, frame, header, text=None):
    """A table file, from the rows or from their text when corners share a run."""
    path = Path(path)
    files.folder(path.parent)
    partial = path.with_suffix(".partial")
    with open(partial, "w") as handle:
        handle.write("\n".join(header) + "\n")
        handle.write(table_text(frame) if text is None else text)
    partial.replace(path)
    return path


# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------

def _ngspice(deck, folder, data):
    folder = Path(folder)
    (folder / data).unlink(missing_ok=True)
    try:
        ngspice.run(deck, folder)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error)) from None
    return folder / data


def run_dc(process, temp, sweep, folder, kit="sky130A"):
    """The DC sweep of one condition, every figure but cgg."""
    path = _ngspice(sweep_deck(process, temp, sweep, kit), folder, "sweep.txt")
    frame = _parse_sweep(path, sweep)

    # The raw data runs to 55 MB a condition, the deck and log stay
    path.unlink()
    return frame


def run_ramp(process, temp, sweep, folder, kit="sky130A"):
    """The gate ramp of one condition, cgg at every row."""
    path = _ngspice(ramp_deck(process, temp, sweep, kit), folder, "ramp.txt")
    frame = _parse_ramp(path, sweep)
    path.unlink()
    return frame


def run_sweep(process, temp, sweep, folder, kit="sky130A"):
    """Rows of one condition, the sweep and the ramp run one after the other."""
    folder = Path(folder)
    return merge(run_dc(process, temp, sweep, folder / "sweep", kit),
                 run_ramp(process, temp, sweep, folder / "ramp", kit))


def workers(count, jobs=None):
    return max(1, min(count, jobs or ngspice.cpus()))


def build(corners, folder=DEFAULT_FOLDER, sweep=Sweep(), jobs=None, kit="sky130A"):
    """Tables of every corner, one sweep and one ramp run per process and temperature.

    Corners that differ only in supply or passives share the devices' models,
    so they share the runs and each gets its own table. The sweep and the
    ramp are separate decks, because a circuit evaluates every device at
    every point of every analysis.
    """
    folder = Path(folder)
    conditions = {}
    for corner in corners:
        conditions.setdefault(condition(corner), []).append(corner["name"])
    if not conditions:
        raise GmidError("no corners to sweep")
    for process, _ in conditions:
        models(process, kit)

    def one(job):
        (process, temp), run = job
        label = f"{process}_{temp:g}".replace("-", "m")
        started = time.monotonic()
        action = run_dc if run == "sweep" else run_ramp
        frame = action(process, temp, sweep, folder / "run" / label / run, kit)
        return frame, time.monotonic() - started

    def write(key):
        frame = merge(done[(key, "sweep")][0], done[(key, "ramp")][0])
        tables = []
        for name in conditions[key]:
            shared = [other for other in conditions[key] if other != name]
            note = f", run shared with {', '.join(shared)}" if shared else ""
            tables.append((folder / f"{name}.csv",
                           table_header(name, key[0], key[1], sweep, kit, note)))
        return writers.submit(_write_tables, tables, frame)

    # Formatting a table holds the interpreter for about 10 s, so the tables
    # are written by their own processes while the runs of other conditions
    # go on. Spawned processes are used because this one runs threads.
    runs = [(key, run) for key in conditions for run in ("sweep", "ramp")]
    count = workers(len(runs), jobs)
    done, written = {}, {}
    with ThreadPoolExecutor(max_workers=count) as pool, \
            ProcessPoolExecutor(max_workers=min(count, len(conditions)),
                                mp_context=multiprocessing.get_context("spawn")) as writers:
        futures = {pool.submit(one, job): job for job in runs}
        for future in as_completed(futures):
            key, run = futures[future]
            done[(key, run)] = future.result()
            if all((key, other) in done for other in ("sweep", "ramp")):
                written[key] = write(key)
        written = {key: (key, future.result(), (done[(key, "sweep")][1], done[(key, "ramp")][1]))
                   for key, future in written.items()}
    return [written[key] for key in conditions]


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
    # Terminal gm turns negative in the off state at high VDS, where the
    # gate-induced drain leakage outgrows the channel current
    positive = ["length", "id", "cgg", "cgg_kit"]
    bad = (frame[positive] <= 0).any(axis=1)
    if bad.any():
        raise GmidError(f"{path}: line {int(bad.idxmax()) + first_row} holds a length, current "
                        f"or gate capacitance that is not positive")
    bad = frame["vsb"] < 0
    if bad.any():
        raise GmidError(f"{path}: line {int(bad.idxmax()) + first_row} holds a negative VSB")

    # Every device, length and body bias must cover the same full grid
    grid = None
    for key, group in frame.groupby(["device", "length", "vsb"]):
        where = f"{key[0]} L={key[1]:g} VSB={key[2]:g}"
        points = set(zip(group["vds"], group["vgs"]))
        if len(points) != len(group):
            raise GmidError(f"{path}: {where} repeats a bias point")
        vds, vgs = sorted(set(group["vds"])), sorted(set(group["vgs"]))
        if len(points) != len(vds) * len(vgs) or len(vgs) < 2:
            raise GmidError(f"{path}: {where} does not fill a VGS by VDS grid")
        grid = grid or (vds, vgs)
        if (vds, vgs) != grid:
            raise GmidError(f"{path}: {where} has another grid than the rest")
    bodies = None
    for key, group in frame.groupby(["device", "length"]):
        found = sorted(set(group["vsb"]))
        bodies = bodies or found
        if found != bodies:
            raise GmidError(f"{path}: {key[0]} L={key[1]:g} um holds VSB "
                            f"{', '.join(f'{value:g}' for value in found)} V, the rest "
                            f"{', '.join(f'{value:g}' for value in bodies)} V")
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


FIGURE_SETS = {
    "terminal": {"gm": "gm", "gds": "gds", "cgg": "cgg"},
    "kit": {"gm": "gm_kit", "gds": "gds_kit", "cgg": "cgg_kit"},
}


def _match(values, wanted, what, table, device):
    match = [value for value in values if abs(value - wanted) < 1e-9]
    if not match:
        name, unit = what.split()
        raise GmidError(f"{table.path}: no {device} of {name}={wanted:g} {unit}, the table holds "
                        f"{', '.join(f'{value:g}' for value in values)}")
    return match[0]


def curve(table, device, length, vsb=0.0, figures="terminal"):
    """Rows of one device, length and body bias with the sizing figures added.

    The terminal figures are the default. figures="kit" takes gm, gds and cgg
    from the kit's device parameters instead, at the same terminal current.
    """
    _device(device)
    if figures not in FIGURE_SETS:
        raise GmidError(f"figures '{figures}' are unknown, expected one of "
                        f"{', '.join(FIGURE_SETS)}")
    rows = table.frame[table.frame["device"] == device]
    if rows.empty:
        raise GmidError(f"{table.path}: no rows for {device}")
    length = _match(sorted(set(rows["length"])), length, "L um", table, device)
    rows = rows[rows["length"] == length]
    vsb = _match(sorted(set(rows["vsb"])), vsb, "VSB V", table, device)
    rows = rows[rows["vsb"] == vsb].sort_values(["vds", "vgs"]).reset_index(drop=True)
    rows = rows.assign(**{name: rows[column] for name, column in FIGURE_SETS[figures].items()})
    return _figures(rows, table.width)


def _figures(rows, width):
    rows = rows.copy()
    with np.errstate(divide="ignore", invalid="ignore"):
        rows["gm_id"] = rows["gm"] / rows["id"]
        rows["id_w"] = rows["id"] / width
        rows["gm_gds"] = rows["gm"] / rows["gds"]
        rows["ft"] = rows["gm"] / (2 * math.pi * rows["cgg"])
    for name in ("cgg", "cgs_kit", "cgd_kit"):
        rows[f"{name}_w"] = rows[name] / width
    return rows


FIGURES = ("vgs", "vth", "gm_id", "id_w", "gm_gds", "ft", "cgg_w", "cgs_kit_w", "cgd_kit_w")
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


def across(tables, device, length, vds, figure, gm_id=None, vgs=None, vsb=0.0,
           figures="terminal"):
    """One figure of every table at a gm/ID or a VGS."""
    if (gm_id is None) == (vgs is None):
        raise GmidError("give exactly one of gm_id and vgs")
    if figure not in FIGURES:
        raise GmidError(f"figure '{figure}' is unknown, expected one of {', '.join(FIGURES)}")
    found = {}
    for table in tables:
        rows = curve(table, device, length, vsb, figures)
        point = at_gm_id(rows, gm_id, vds) if gm_id is not None else at_vgs(rows, vgs, vds)
        found[table.corner] = point[figure]
    return found


def _wanted_large(figure):
    if figure not in LARGER_IS_BETTER:
        raise GmidError(f"figure '{figure}' has no worst or best, take the least or greatest "
                        f"of across() with extreme()")


def worst(tables, device, length, vds, figure, gm_id=None, vgs=None, vsb=0.0,
          figures="terminal"):
    """Corner with the least of a figure that the sizing wants large."""
    _wanted_large(figure)
    return extreme(across(tables, device, length, vds, figure, gm_id, vgs, vsb, figures),
                   "least")


def best(tables, device, length, vds, figure, gm_id=None, vgs=None, vsb=0.0,
         figures="terminal"):
    """Corner with the greatest of a figure that the sizing wants large."""
    _wanted_large(figure)
    return extreme(across(tables, device, length, vds, figure, gm_id, vgs, vsb, figures),
                   "greatest")


# -----------------------------------------------------------------------------
# Check against a separate run
# -----------------------------------------------------------------------------

def check_deck(process, temp, width, kit="sky130A"):
    """Each device alone at every check bias, an operating point and a 1 MHz AC run.

    Three copies of each device are driven at the gate, the drain and the
    source. The drain current of the first two gives gm and gds at the
    terminals, and the gate current of each gives cgg, cgd and cgs.
    """
    lines = [f"* gm/ID check, process {process}, {temp:g} C", models(process, kit),
             f".temp {temp:g}"]
    control = ["op"]
    for point in CHECK_POINTS:
        for device in DEVICES:
            polarity = sign(device)
            gate, drain = polarity * point.vgs[device], polarity * point.vds
            shape = geometry(width, point.length)
            base = f"{device}_{point.name}"
            lines.append(f"vb{base} b{base} 0 {-polarity * point.vsb:g}")
            for driven in DRIVES:
                tag = f"{base}_{driven}"
                drives = {terminal: " ac 1" if terminal == driven else "" for terminal in DRIVES}
                lines += [f"vg{tag} g{tag} 0 {gate:g}{drives['g']}",
                          f"vd{tag} d{tag} 0 {drain:g}{drives['d']}",
                          f"vs{tag} s{tag} 0 0{drives['s']}",
                          f"x{tag} d{tag} g{tag} s{tag} b{base} {DEVICES[device]} {shape}"]
            control += [f"let {base}_op_{name} = {parameter(f'{base}_g', device, name)}"
                        for name in PARAMETERS]
            control += [f"let {base}_id = {-polarity}*i(vd{base}_g)"]
            control += [f"print {base}_op_{name}" for name in PARAMETERS]
            control.append(f"print {base}_id")
    control.append(f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}")
    omega = repr(2 * math.pi * AC_HERTZ)
    for point in CHECK_POINTS:
        for device in DEVICES:
            base = f"{device}_{point.name}"
            control += [f"let {base}_gm = -real(i(vd{base}_g))",
                        f"let {base}_gds = -real(i(vd{base}_d))",
                        f"let {base}_cgg = -imag(i(vg{base}_g))/{omega}",
                        f"let {base}_cgd_ac = imag(i(vg{base}_d))/{omega}",
                        f"let {base}_cgs_ac = imag(i(vg{base}_s))/{omega}",
                        *(f"print {base}_{name}" for name in ("gm", "gds", "cgg", "cgd_ac",
                                                              "cgs_ac"))]
    lines += ["", ".control", "option numdgt=12", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def reference(process, temp, width, folder, kit="sky130A"):
    """Figures of the separate run at every check bias, in the table's terms."""
    terminal = ("id", "gm", "gds", "cgg", "cgd_ac", "cgs_ac")
    names = [f"{device}_{point.name}_{name}" for point in CHECK_POINTS for device in DEVICES
             for name in tuple(f"op_{name}" for name in PARAMETERS) + terminal]
    try:
        found = ngspice.run(check_deck(process, temp, width, kit), folder, names)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error)) from None
    figures = {}
    for point in CHECK_POINTS:
        figures[point.name] = {}
        for device in DEVICES:
            base = f"{device}_{point.name}"
            value = figures_of({name: found[f"{base}_op_{name}"] for name in PARAMETERS})
            value.update({name: found[f"{base}_{name}"] for name in terminal})
            if point.name != CHECK_POINTS[0].name:
                del value["cgd_ac"], value["cgs_ac"]
            figures[point.name][device] = value
    return figures


def grid_row(table, device, length, vds, vgs, vsb=0.0):
    """The stored row at one bias, never interpolated."""
    frame = table.frame
    rows = frame[(frame["device"] == device) & ((frame["length"] - length).abs() < 1e-9)
                 & ((frame["vsb"] - vsb).abs() < 1e-9)
                 & ((frame["vds"] - vds).abs() < 1e-9) & ((frame["vgs"] - vgs).abs() < 1e-9)]
    if len(rows) != 1:
        raise GmidError(f"{table.path}: no single {device} row at L={length:g} um, "
                        f"VSB {vsb:g} V, VDS {vds:g} V, VGS {vgs:g} V")
    return rows.iloc[0]


def compare(stored, separate, tolerance=CHECK_TOLERANCE, ac_tolerance=AC_TOLERANCE):
    """Rows of (device, figure, table, separate run, relative error, within)."""
    rows = []
    for device, figures in separate.items():
        for name, value in figures.items():
            column = AC_FIGURES.get(name, name)
            limit = ac_tolerance if name in AC_FIGURES else tolerance
            table_value = stored[device][column]
            if not (math.isfinite(value) and math.isfinite(table_value)) or value == 0:
                raise GmidError(f"{device} {name}: {table_value!r} against {value!r} "
                                f"cannot be compared")
            error = abs(table_value / value - 1.0)
            rows.append((device, name, table_value, value, error, error <= limit))
    return rows


def check(table, folder, kit="sky130A"):
    """The table's rows at every check bias against a separate run.

    Returns rows of (check bias, device, figure, table, separate run,
    relative error, within).
    """
    stored = {point.name: {device: grid_row(table, device, point.length, point.vds,
                                            point.vgs[device], point.vsb)
                           for device in DEVICES}
              for point in CHECK_POINTS}
    separate = reference(table.process, table.temp, table.width, folder, kit)
    return [(point.name, *row) for point in CHECK_POINTS
            for row in compare(stored[point.name], separate[point.name])]
