# -----------------------------------------------------------------------------
# test_xschem.py  Cell schematics, symbols and xschem netlists
# -----------------------------------------------------------------------------

import os
import re
import stat

import pytest

from microsizer import ngspice
from microsizer import xschem
from microsizer.xschem import Cell, Instance

STAGE_PORTS = [("vdd", "inout"), ("in", "in"), ("out", "out"), ("vss", "inout")]
TOLERANCE = 1e-3


def stage(name="stage", width=1.41, length=9.6):
    """Common-source stage with a poly load and a MiM load capacitor."""
    return Cell(name, list(STAGE_PORTS), [
        Instance("M1", "nfet_01v8", {"D": "out", "G": "in", "S": "vss", "B": "vss"},
                 {"W": 2, "L": 0.15, "nf": 2, "mult": 3}),
        Instance("R1", "res_high_po", {"P": "vdd", "M": "out", "B": "vss"},
                 {"W": width, "L": length}),
        Instance("C1", "cap_mim_m3_1", {"c0": "out", "c1": "vss"}, {"W": 7, "L": 7, "MF": 2}),
    ])


def pair():
    return Cell("pair", [("b", "in"), ("a", "in"), ("y2", "out"), ("y1", "out"),
                         ("vss", "inout"), ("vdd", "inout")], [
        Instance("first", "stage", {"vdd": "vdd", "in": "a", "out": "y1", "vss": "vss"}),
        Instance("second", "stage", {"vdd": "vdd", "in": "b", "out": "y2", "vss": "vss"}),
        Instance("bias", "tail", {"vss": "vss", "gate": "a"}),
    ])


def tail():
    return Cell("tail", [("vss", "inout"), ("gate", "in")], [
        Instance("M1", "pfet_01v8", {"D": "vss", "G": "gate", "S": "vss", "B": "vss"},
                 {"W": 1, "L": 0.5}),
    ])


def subcircuits(text):
    """Port lists of every .subckt of a netlist, by cell name."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            name, *ports = line.split()[1:]
            found[name] = ports
    return found


def device_lines(text):
    """Instance lines of a netlist with continuations joined, by instance name."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line for line in joined.splitlines()
            if line[:1].upper() == "X"}


@pytest.fixture(scope="module")
def hierarchy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for cell in (stage(), tail(), pair()):
        xschem.write(cell, folder)
    path = xschem.netlist("pair", folder, folder / "netlist" / "pair.spice")
    return folder, path.read_text()


# -----------------------------------------------------------------------------
# Written files
# -----------------------------------------------------------------------------

def test_files_open_in_xschem_format_with_the_note(hierarchy):
    folder, _ = hierarchy
    for path in (folder / "stage.sch", folder / "stage.sym", folder / "pair.sch"):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert lines[1] == "* written by microsizer.xschem"
        assert lines[2] == "}"


def test_symbol_pins_follow_the_declared_ports(hierarchy):
    folder, _ = hierarchy
    pins = xschem.read_pins(folder / "pair.sym")
    assert [name for name, _, _ in pins] == ["b", "a", "y2", "y1", "vss", "vdd"]


def test_schematic_uses_port_symbols_and_labels(hierarchy):
    folder, _ = hierarchy
    text = (folder / "stage.sch").read_text()
    assert "{devices/ipin.sym}" in text and "{devices/opin.sym}" in text
    assert text.count("{devices/iopin.sym}") == 2
    assert text.count("{devices/lab_pin.sym}") == 4 + 3 + 2
    assert "sky130_fd_pr/res_high_po_1p41.sym" in text


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def test_netlist_first_line_names_its_writer(hierarchy):
    _, text = hierarchy
    assert text.splitlines()[0] == "* pair netlisted by xschem for microsizer.xschem"


def test_hierarchy_holds_every_subcircuit_in_port_order(hierarchy):
    _, text = hierarchy
    assert subcircuits(text) == {"pair": ["b", "a", "y2", "y1", "vss", "vdd"],
                                 "stage": ["vdd", "in", "out", "vss"],
                                 "tail": ["vss", "gate"]}
    assert text.count(".subckt stage") == 1
    lines = device_lines(text)
    assert lines["Xfirst"].split() == ["Xfirst", "vdd", "a", "y1", "vss", "stage"]
    assert lines["Xsecond"].split() == ["Xsecond", "vdd", "b", "y2", "vss", "stage"]
    assert lines["Xbias"].split() == ["Xbias", "vss", "a", "tail"]


def test_kit_devices_carry_their_parameters(hierarchy):
    _, text = hierarchy
    stage_text = text.split(".subckt stage")[1].split(".ends")[0]
    nfet = device_lines(stage_text)["XM1"].split()
    assert nfet[:6] == ["XM1", "out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    for word in ("L=0.15", "W=2", "nf=2", "mult=3", "m=3"):
        assert word in nfet
    resistor = device_lines(stage_text)["XR1"].split()
    assert resistor == ["XR1", "out", "vdd", "vss", "sky130_fd_pr__res_high_po_1p41",
                        "L=9.6", "mult=1", "m=1"]
    capacitor = device_lines(stage_text)["XC1"].split()
    assert capacitor == ["XC1", "out", "vss", "sky130_fd_pr__cap_mim_m3_1",
                         "W=7", "L=7", "MF=2", "m=2"]
    tail_text = text.split(".subckt tail")[1].split(".ends")[0]
    pfet = device_lines(tail_text)["XM1"].split()
    assert pfet[:6] == ["XM1", "vss", "gate", "vss", "vss", "sky130_fd_pr__pfet_01v8"]
    assert "W=1" in pfet and "L=0.5" in pfet


@pytest.mark.parametrize("width, model, words", [
    (2.85, "sky130_fd_pr__res_high_po_2p85", ["L=20", "mult=1", "m=1"]),
    (0.35, "sky130_fd_pr__res_high_po_0p35", ["L=20", "mult=1", "m=1"]),
    (1.0, "sky130_fd_pr__res_high_po", ["W=1", "L=20", "mult=1", "m=1"]),
])
def test_resistor_model_follows_its_width(tmp_path, width, model, words):
    xschem.write(stage(width=width, length=20), tmp_path)
    text = xschem.netlist("stage", tmp_path, tmp_path / "stage.spice").read_text()
    assert device_lines(text)["XR1"].split()[4:] == [model, *words]


def test_cell_named_like_an_xschem_device_is_found_first(tmp_path):
    xschem.write(stage(name="res"), tmp_path)
    parent = Cell("holder", STAGE_PORTS, [
        Instance("load", "res", {name: name for name, _ in STAGE_PORTS})])
    xschem.write(parent, tmp_path)
    text = xschem.netlist("holder", tmp_path, tmp_path / "holder.spice").read_text()
    assert subcircuits(text) == {"holder": ["vdd", "in", "out", "vss"],
                                 "res": ["vdd", "in", "out", "vss"]}
    assert device_lines(text)["Xload"].split() == ["Xload", "vdd", "in", "out", "vss", "res"]


def test_stale_scratch_folder_is_removed(tmp_path, monkeypatch, ended_pid):
    monkeypatch.setattr(xschem.tempfile, "gettempdir", lambda: str(tmp_path / "scratch"))
    left = tmp_path / "scratch" / f"microsizer-xschem.{ended_pid}.abc"
    kept = tmp_path / "scratch" / f"microsizer-xschem.{os.getpid()}.abc"
    left.mkdir(parents=True)
    kept.mkdir()
    xschem.write(stage(), tmp_path / "cells")
    xschem.netlist("stage", tmp_path / "cells", tmp_path / "stage.spice")
    assert not left.exists()
    assert kept.exists()
    assert sorted(path.name for path in (tmp_path / "scratch").iterdir()) == [kept.name]


# -----------------------------------------------------------------------------
# Operating point against a hand-written deck
# -----------------------------------------------------------------------------

BENCH = """\
vdd vdd 0 1.8
vin in 0 0.75
.control
set numdgt=12
op
let drain = -i(vdd)
print drain
.endc
.end
"""

# The kit's transistor symbols add junction geometry and diffusion squares,
# so the deck by hand gives them as numbers for W=2 and nf=2. Without
# nrd and nrs the drain current is 1.2 percent higher.
HAND = """\
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
+ nrd=0.145 nrs=0.145 mult=3 m=3
XR1 out vdd 0 sky130_fd_pr__res_high_po_1p41 L=9.6 mult=1 m=1
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=2 m=2
"""


def test_operating_point_matches_hand_written_circuit(tmp_path):
    xschem.write(stage(), tmp_path / "cells")
    path = xschem.netlist("stage", tmp_path / "cells", tmp_path / "stage.spice")
    models = ngspice.header("tt", "typ", "typ")
    drawn = ngspice.run(f"* stage from xschem\n{models}.include {path}\n"
                        f"x1 vdd in out 0 stage\n{BENCH}", tmp_path / "drawn", ["drain"])
    hand = ngspice.run(f"* stage by hand\n{models}{HAND}{BENCH}", tmp_path / "hand", ["drain"])
    assert hand["drain"] > 1e-5
    assert abs(drawn["drain"] / hand["drain"] - 1.0) <= TOLERANCE


# -----------------------------------------------------------------------------
# Faults found before xschem runs
# -----------------------------------------------------------------------------

def fails_to_write(cell, folder, message):
    with pytest.raises(xschem.XschemError, match=message):
        xschem.write(cell, folder)
    assert not (folder / f"{cell.name}.sch").exists()
    assert not (folder / f"{cell.name}.sym").exists()


def test_unknown_symbol_fails(tmp_path):
    cell = stage()
    cell.instances[0].symbol = "nfet_01v8_nosuch"
    fails_to_write(cell, tmp_path, "symbol nfet_01v8_nosuch is neither a kit device")


def test_child_cell_not_written_fails(tmp_path):
    xschem.write(stage(), tmp_path)
    fails_to_write(pair(), tmp_path, "symbol tail is neither")


def test_symbol_not_written_by_this_module_fails(tmp_path):
    (tmp_path / "tail.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n"
                                       "B 5 -2.5 -2.5 2.5 2.5 {name=vss dir=inout}\n")
    xschem.write(stage(), tmp_path)
    fails_to_write(pair(), tmp_path, "not written by microsizer.xschem")


def test_unconnected_pin_fails(tmp_path):
    cell = stage()
    del cell.instances[0].pins["B"]
    fails_to_write(cell, tmp_path, "instance M1: pin B of nfet_01v8 is not connected")


def test_unknown_pin_of_kit_symbol_fails(tmp_path):
    cell = stage()
    cell.instances[2].pins["c2"] = "vss"
    fails_to_write(cell, tmp_path, "instance C1: cap_mim_m3_1 has no pin c2, expected c0, c1")


def test_unknown_pin_of_own_cell_fails(tmp_path):
    xschem.write(stage(), tmp_path)
    xschem.write(tail(), tmp_path)
    cell = pair()
    cell.instances[1].pins["input"] = cell.instances[1].pins.pop("in")
    fails_to_write(cell, tmp_path, "instance second: stage has no pin input")


@pytest.mark.parametrize("first, second", [("M1", "M1"), ("M1", "m1")])
def test_clashing_instance_names_fail(tmp_path, first, second):
    cell = stage()
    cell.instances[0].name = first
    cell.instances[1].name = second
    fails_to_write(cell, tmp_path, f"instance names {first} and {second} clash")


@pytest.mark.parametrize("index, parameters, message", [
    (0, {"W": 2}, "needs parameter L"),
    (0, {"W": 2, "L": 0.15, "w": 2}, "has no parameter w"),
    (0, {"W": -2, "L": 0.15}, "W = -2 is not a positive number"),
    (0, {"W": "2", "L": 0.15}, "W = '2' is not a positive number"),
    (0, {"W": 2, "L": float("nan")}, "L = nan is not a positive number"),
    (0, {"W": 2, "L": 0.15, "nf": 1.5}, "nf = 1.5 is not a whole number"),
    (0, {"W": 2, "L": 0.15, "mult": True}, "mult = True is not a positive number"),
    (1, {"W": 1.41, "L": 9.6, "nf": 2}, "res_high_po has no parameter nf"),
    (2, {"W": 7, "L": 7, "mult": 2}, "cap_mim_m3_1 has no parameter mult"),
])
def test_bad_parameters_fail(tmp_path, index, parameters, message):
    cell = stage()
    cell.instances[index].parameters = parameters
    fails_to_write(cell, tmp_path, re.escape(message))


def test_parameters_of_own_cell_fail(tmp_path):
    xschem.write(stage(), tmp_path)
    xschem.write(tail(), tmp_path)
    cell = pair()
    cell.instances[2].parameters = {"W": 1}
    fails_to_write(cell, tmp_path, "cell tail takes no parameters")


@pytest.mark.parametrize("ports, message", [
    ([("vdd", "inout"), ("in", "input"), ("out", "out"), ("vss", "inout")],
     "port in has direction 'input'"),
    ([("vdd", "inout"), ("in", "in"), ("out", "out"), ("VDD", "inout")],
     "port VDD is declared twice"),
    ([("vdd", "inout"), ("in x", "in"), ("out", "out"), ("vss", "inout")],
     "port name 'in x'"),
    ([("vdd",), ("in", "in"), ("out", "out"), ("vss", "inout")],
     "is not a \\(name, direction\\) pair"),
])
def test_bad_ports_fail(tmp_path, ports, message):
    cell = stage()
    cell.ports = ports
    fails_to_write(cell, tmp_path, message)


def test_nets_differing_in_case_fail(tmp_path):
    cell = stage()
    cell.instances[2].pins["c1"] = "VSS"
    fails_to_write(cell, tmp_path, "nets vss and VSS differ in case alone")
    cell = stage()
    cell.ports[0] = ("Vdd", "inout")
    fails_to_write(cell, tmp_path, "nets Vdd and vdd differ in case alone")


def test_cell_named_as_kit_device_fails(tmp_path):
    fails_to_write(stage(name="nfet_01v8"), tmp_path, "taken by a kit device")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="nokit"):
        xschem.write(stage(), tmp_path, kit="nokit")


# -----------------------------------------------------------------------------
# Faults of the xschem run
# -----------------------------------------------------------------------------

def test_missing_xschem_fails(tmp_path, monkeypatch):
    xschem.write(stage(), tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(xschem.XschemError, match="xschem is not on PATH"):
        xschem.netlist("stage", tmp_path, tmp_path / "stage.spice")
    assert not (tmp_path / "stage.spice").exists()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="stage.sch not found"):
        xschem.netlist("stage", tmp_path, tmp_path / "stage.spice")


def test_error_of_xschem_fails(tmp_path):
    # An output port that only gate pins see is undriven, which xschem
    # reports as an error with a non-zero exit code.
    cell = stage()
    cell.instances[0].pins.update(D="vdd", G="out")
    cell.instances[1].pins.update(M="in")
    cell.instances[2].pins.update(c0="in")
    xschem.write(cell, tmp_path)
    with pytest.raises(xschem.XschemError, match="undriven node: out"):
        xschem.netlist("stage", tmp_path, tmp_path / "stage.spice")
    assert not (tmp_path / "stage.spice").exists()


STUB = """\
#!/bin/sh
while [ $# -gt 0 ]; do
  case "$1" in
    -o) folder=$2; shift ;;
    -N) name=$2; shift ;;
  esac
  shift
done
{body}
"""


@pytest.mark.parametrize("body, message", [
    ("exit 3", "xschem ended with code 3"),
    ("exit 0", "xschem wrote no netlist"),
    ('echo ".subckt stage vdd in out vss" > "$folder/$name"; echo "Error: broken"',
     "Error: broken"),
    ('echo "* empty" > "$folder/$name"', "holds no .subckt stage"),
    ('printf ".subckt stage vdd in out vss\\n*  R1 -  res  IS MISSING !!!!\\n" > "$folder/$name"',
     "IS MISSING"),
])
def test_faulty_xschem_run_fails(tmp_path, monkeypatch, body, message):
    xschem.write(stage(), tmp_path)
    stub = tmp_path / "bin" / "xschem"
    stub.parent.mkdir()
    stub.write_text(STUB.format(body=body))
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(xschem.XschemError, match=message):
        xschem.netlist("stage", tmp_path, tmp_path / "stage.spice")
    assert not (tmp_path / "stage.spice").exists()
