# -----------------------------------------------------------------------------
# xschem.py  Schematics, symbols and netlists of transistor-level cells
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from microsizer import files
from microsizer.kit import passives

XSCHEMRC = "libs.tech/xschem/xschemrc"
KIT_LIBRARY = "libs.tech/xschem/sky130_fd_pr"
VERSION = "v {xschem version=3.4.7 file_version=1.2"
NOTE = "* written by microsizer.xschem"
DIRECTIONS = {"in": "ipin", "out": "opin", "inout": "iopin"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=(\S+)")
FAILURE = re.compile(r"^\s*error\b|symbol not found|unable to open", re.IGNORECASE)
LOG_TAIL = 25
SCRATCH = "microsizer-xschem."

# Kit devices and their parameters
KIT = {
    "nfet_01v8":    {"required": ("W", "L"), "optional": ("nf", "mult"), "whole": ("nf", "mult")},
    "pfet_01v8":    {"required": ("W", "L"), "optional": ("nf", "mult"), "whole": ("nf", "mult")},
    "res_high_po":  {"required": ("W", "L"), "optional": ("mult",),      "whole": ("mult",)},
    "cap_mim_m3_1": {"required": ("W", "L"), "optional": ("MF",),        "whole": ("MF",)},
}

# A resistor of a width listed here is placed from the kit's fixed-width
# symbol, which netlists the kit's wrapper model with L alone
# (sky130_fd_pr__res_high_po_1p41), as the filter netlist does. Other widths
# take the base symbol, which writes W and L.
RESISTOR_WIDTHS = {width: f"res_high_po{suffix}"
                   for width, suffix in passives.RESISTOR_WRAPPERS.items()}

# Grid of the schematic
COLUMN = 400
ROW_MARGIN = 160
PORT_COLUMN = -400
PORT_PITCH = 40
SYMBOL_PITCH = 20
SYMBOL_WIDTH = 80


class XschemError(Exception):
    pass


@dataclass
class Instance:
    name: str
    symbol: str
    pins: dict
    parameters: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    ports: list
    instances: list


# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

def kit_folder(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set, so the kit's xschem files cannot be found")
    folder = Path(root).resolve() / kit
    if not (folder / XSCHEMRC).is_file():
        raise XschemError(f"kit {kit}: {folder / XSCHEMRC} not found under PDK_ROOT={root}")
    return folder


def read_pins(path):
    """Pins of a symbol file in their netlist order, as (name, x, y) at the box centre."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise XschemError(f"symbol {path} cannot be read: {error.strerror}") from None
    pins = []
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            left, top, right, bottom = (float(value) for value in match.groups()[:4])
            pins.append((match.group(5), (left + right) / 2, (top + bottom) / 2))
    if not pins:
        raise XschemError(f"symbol {path} has no pins")
    return pins


def kit_symbol(instance):
    """Library reference of the kit symbol that places instance."""
    if instance.symbol == "res_high_po":
        width = instance.parameters.get("W")
        for fixed, name in RESISTOR_WIDTHS.items():
            if isinstance(width, (int, float)) and abs(width - fixed) < 1e-9:
                return f"sky130_fd_pr/{name}.sym"
    return f"sky130_fd_pr/{instance.symbol}.sym"


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _check_name(kind, name, owner):
    if not isinstance(name, str) or not NAME.match(name):
        raise XschemError(f"{owner}: {kind} name {name!r} must be letters, digits and "
                          f"underscores, starting with a letter")


def _check_parameters(instance, owner):
    where = f"{owner}, instance {instance.name}"
    if instance.symbol not in KIT:
        if instance.parameters:
            raise XschemError(f"{where}: cell {instance.symbol} takes no parameters, "
                              f"given {', '.join(instance.parameters)}")
        return
    rules = KIT[instance.symbol]
    known = rules["required"] + rules["optional"]
    for name in rules["required"]:
        if name not in instance.parameters:
            raise XschemError(f"{where}: {instance.symbol} needs parameter {name}")
    for name, value in instance.parameters.items():
        if name not in known:
            raise XschemError(f"{where}: {instance.symbol} has no parameter {name}, "
                              f"expected {', '.join(known)}")
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value) or value <= 0:
            raise XschemError(f"{where}: {name} = {value!r} is not a positive number")
        if name in rules["whole"] and value != int(value):
            raise XschemError(f"{where}: {name} = {value!r} is not a whole number")


def _check_pins(instance, pins, owner):
    where = f"{owner}, instance {instance.name}"
    names = [name for name, _, _ in pins]
    for pin, net in instance.pins.items():
        if pin not in names:
            raise XschemError(f"{where}: {instance.symbol} has no pin {pin}, "
                              f"expected {', '.join(names)}")
        _check_name("net", net, where)
    for pin in names:
        if pin not in instance.pins:
            raise XschemError(f"{where}: pin {pin} of {instance.symbol} is not connected")


def _check_cell(cell):
    _check_name("cell", cell.name, "cell")
    if cell.name in KIT:
        raise XschemError(f"cell {cell.name}: the name is taken by a kit device")
    owner = f"cell {cell.name}"
    if not cell.instances:
        raise XschemError(f"{owner}: no instances")

    # Ports
    seen = set()
    for port in cell.ports:
        if not isinstance(port, (tuple, list)) or len(port) != 2:
            raise XschemError(f"{owner}: port {port!r} is not a (name, direction) pair")
        name, direction = port
        _check_name("port", name, owner)
        if direction not in DIRECTIONS:
            raise XschemError(f"{owner}: port {name} has direction {direction!r}, "
                              f"expected one of {', '.join(DIRECTIONS)}")
        if name.lower() in seen:
            raise XschemError(f"{owner}: port {name} is declared twice")
        seen.add(name.lower())

    # Instance names, which SPICE reads without case
    seen = {}
    for instance in cell.instances:
        _check_name("instance", instance.name, owner)
        key = instance.name.lower()
        if key in seen:
            raise XschemError(f"{owner}: instance names {seen[key]} and {instance.name} clash")
        seen[key] = instance.name

    # Nets that differ in case alone would merge in SPICE
    nets = {name.lower(): name for name, _ in cell.ports}
    for instance in cell.instances:
        for net in instance.pins.values():
            if isinstance(net, str):
                other = nets.setdefault(net.lower(), net)
                if other != net:
                    raise XschemError(f"{owner}: nets {other} and {net} differ in case alone")


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def _header():
    return [VERSION, NOTE, "}", "G {}"]


def symbol_text(cell):
    """Symbol of cell, inputs on the left and the other ports on the right."""
    lines = _header() + [
        "K {type=subcircuit",
        'format="@spiceprefix@name @pinlist @symname"',
        'template="name=x1 spiceprefix=X"',
        "}", "V {}", "S {}", "E {}"]
    sides = {"left": 0, "right": 0}
    pins, texts = [], []
    for name, direction in cell.ports:
        side = "left" if direction == "in" else "right"
        y = SYMBOL_PITCH * (sides[side] + 1)
        sides[side] += 1
        x = -SYMBOL_WIDTH if side == "left" else SYMBOL_WIDTH
        inner = x + (20 if side == "left" else -20)
        pins.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                    f"{{name={name} dir={direction}}}")
        texts.append(f"L 4 {x} {y} {inner} {y} {{}}")
        texts.append(f"T {{{name}}} {inner + (5 if side == 'left' else -5)} {y - 4} 0 "
                     f"{0 if side == 'left' else 1} 0.2 0.2 {{}}")
    bottom = SYMBOL_PITCH * (max(sides.values()) + 1)
    left, right = -SYMBOL_WIDTH + 20, SYMBOL_WIDTH - 20
    lines += [f"L 4 {left} 0 {right} 0 {{}}", f"L 4 {left} {bottom} {right} {bottom} {{}}",
              f"L 4 {left} 0 {left} {bottom} {{}}", f"L 4 {right} 0 {right} {bottom} {{}}"]
    lines += pins + texts
    lines += [f"T {{@symname}} {left} -25 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {left} {bottom + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def _symbol_reference(instance, folder, owner):
    if instance.symbol in KIT:
        return kit_symbol(instance)
    path = Path(folder) / f"{instance.symbol}.sym"
    if not NAME.match(instance.symbol) or not path.is_file():
        raise XschemError(f"{owner}, instance {instance.name}: symbol {instance.symbol} "
                          f"is neither a kit device ({', '.join(KIT)}) nor a cell written "
                          f"to {folder}")
    if NOTE not in path.read_text().splitlines()[:3]:
        raise XschemError(f"{owner}, instance {instance.name}: {path} was not written "
                          f"by microsizer.xschem")
    return f"{instance.symbol}.sym"


def schematic_text(cell, folder, kit="sky130A"):
    """Schematic of cell with every pin joined to its net by a label."""
    _check_cell(cell)
    owner = f"cell {cell.name}"
    library = kit_folder(kit) / KIT_LIBRARY

    # Symbols and their pins
    placed = []
    for instance in cell.instances:
        reference = _symbol_reference(instance, folder, owner)
        source = (library / Path(reference).name if reference.startswith("sky130_fd_pr/")
                  else Path(folder) / reference)
        pins = read_pins(source)
        _check_pins(instance, pins, owner)
        _check_parameters(instance, owner)
        placed.append((instance, reference, pins))

    lines = _header() + ["K {}", "V {}", "S {}", "E {}"]

    # Ports
    for index, (name, direction) in enumerate(cell.ports):
        lines.append(f"C {{devices/{DIRECTIONS[direction]}.sym}} {PORT_COLUMN} "
                     f"{index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={name}}}")

    # Instances on a grid
    columns = math.ceil(math.sqrt(len(placed)))
    label = 0
    top = 0.0
    for start in range(0, len(placed), columns):
        row = placed[start:start + columns]
        above = max(0, *(-min(y for _, _, y in pins) for _, _, pins in row))
        below = max(0, *(max(y for _, _, y in pins) for _, _, pins in row))
        y = top + above
        for column, (instance, reference, pins) in enumerate(row):
            x = column * COLUMN
            values = " ".join(f"{name}={_number(value)}"
                              for name, value in instance.parameters.items())
            lines.append(f"C {{{reference}}} {x} {y:g} 0 0 "
                         f"{{name={instance.name}{' ' + values if values else ''}}}")
            for pin, pin_x, pin_y in pins:
                label += 1
                flip = 0 if pin_x < 0 else 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {flip} "
                             f"{{name=l{label} lab={instance.pins[pin]}}}")
        top = y + below + ROW_MARGIN
    return "\n".join(lines) + "\n"


def write(cell, folder, kit="sky130A"):
    """Write folder/CELL.sch and folder/CELL.sym; child cells must be written first."""
    folder = files.folder(folder)
    schematic = schematic_text(cell, folder, kit)
    files.write_text(folder / f"{cell.name}.sym", symbol_text(cell))
    files.write_text(folder / f"{cell.name}.sch", schematic)
    return folder / f"{cell.name}.sch"


# -----------------------------------------------------------------------------
# Netlister
# -----------------------------------------------------------------------------

def _tail(log):
    lines = log.rstrip().splitlines()[-LOG_TAIL:]
    return "\n".join("    " + line for line in lines)


def netlist(cell_name, folder, path, kit="sky130A"):
    """Netlist folder/CELL.sch with xschem into path as .subckt CELL and its children."""
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")
    rcfile = kit_folder(kit) / XSCHEMRC
    folder = Path(folder).resolve()
    schematic = folder / f"{cell_name}.sch"
    if not schematic.is_file():
        raise XschemError(f"{schematic} not found; write the cell first")

    # Scratch folders of killed runs
    place = tempfile.gettempdir()
    for left in files.stale(place, SCRATCH):
        shutil.rmtree(left, ignore_errors=True)

    with tempfile.TemporaryDirectory(prefix=f"{SCRATCH}{os.getpid()}.", dir=place) as scratch:
        scratch = Path(scratch)
        home = scratch / "home"
        (home / ".xschem").mkdir(parents=True)
        output = scratch / "netlist"
        output.mkdir()

        # The cell folder goes ahead of the kit's library path, so that a
        # cell named like an xschem device (res, nmos) is not shadowed by it.
        # The bespice port is dropped to keep a batch run off the network.
        setup = ("set undo_type memory; set top_is_subckt 1; unset -nocomplain "
                 "bespice_listen_port; set XSCHEM_LIBRARY_PATH "
                 "\"$env(MICROSIZER_CELLS):$XSCHEM_LIBRARY_PATH\"")
        command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                   "--tcl", setup, "-o", str(output), "-N", f"{cell_name}.spice",
                   str(schematic)]
        environment = dict(os.environ, HOME=str(home), MICROSIZER_CELLS=str(folder))
        result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
        log = result.stdout
        failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0:
            first = f", {failures[0]}" if failures else ""
            raise XschemError(f"{schematic}: xschem ended with code {result.returncode}"
                              f"{first}\n{_tail(log)}")
        if failures:
            raise XschemError(f"{schematic}: {failures[0]}\n{_tail(log)}")
        written = output / f"{cell_name}.spice"
        if not written.is_file():
            raise XschemError(f"{schematic}: xschem wrote no netlist\n{_tail(log)}")
        text = written.read_text()

    if not re.search(rf"^\.subckt {re.escape(cell_name)}(\s|$)", text, re.MULTILINE):
        raise XschemError(f"{schematic}: the netlist holds no .subckt {cell_name}")
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"{schematic}: {missing[0]}")
    return files.write_text(path, f"* {cell_name} netlisted by xschem for microsizer.xschem\n"
                                  + text)
