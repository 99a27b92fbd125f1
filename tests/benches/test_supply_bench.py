# -----------------------------------------------------------------------------
# test_supply_bench.py  Supply bench of ppf8 on a stand-in of kit devices
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from microsizer import ngspice
from microsizer.filter import netlist, sizing

ROOT      = Path(__file__).resolve().parents[2]
CASES     = ROOT / "tests" / "cases"
DECK      = ROOT / "benches" / "supply.sp"
STANDIN   = CASES / "ppf8_buffers_supply_standin.spice"
VDD       = 1.8
SUPPLIES  = {"1v5": 1.5, "1v56": 1.56, "1v62": 1.62, "1v8": 1.8, "1v98": 1.98}
CELLS     = {"ppf8_bias": ("bias", "xbias"), "ppf8_buffer": ("bufp", "xbufp")}
GATE_STEP = 0.5e-3

# The model's own vds lies inside the series resistances of source and drain,
# up to 1.5 mV short of the terminals in the stand-in. Two stand-in devices of
# a cell never sit closer than 5 mV apart.
VDS_MV = 2.0

# gm by difference at the gate terminal includes the source resistance and
# reads up to 1.2 % below the model's own
VDSAT_REL = 0.015


# -----------------------------------------------------------------------------
# Stand-in and runs
# -----------------------------------------------------------------------------

def _devices():
    """(figure prefix, instance, name, source terminal) of every stand-in device."""
    found, cell = [], None
    for line in STANDIN.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = CELLS.get(words[1])
        elif cell and words and re.fullmatch(r"XM\w+", words[0]):
            prefix, instance = cell
            name = words[0][1:].lower()
            found.append((f"{prefix}_{name}", instance, name, words[3]))
    return found


DEVICES = _devices()


def _cells():
    return STANDIN.read_text() + netlist.subcircuit(sizing.read(CASES / "ppf8_filter_sizing.json"))


def _deck(body, vdd):
    title = DECK.read_text().splitlines(keepends=True)[0]
    return title + f".param vdd={vdd}\n" + ngspice.header("tt", "typ", "typ") + _cells() + body


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    body = "".join(DECK.read_text().splitlines(keepends=True)[1:])
    return ngspice.run(_deck(body, VDD), tmp_path_factory.mktemp("bench"))


def _control(names):
    lines = []
    for start in range(0, len(names), 6):
        lines.append("print " + " ".join(names[start:start + 6]))
    return lines


@pytest.fixture(scope="module")
def separate(tmp_path_factory):
    """Terminal voltages and ammeter currents of the same circuit in plain op runs."""
    circuit = "".join(DECK.read_text().splitlines(keepends=True)[1:]).split(".control")[0]
    lines = [".control"]
    for label, step in (("mid", 0.0), ("up", GATE_STEP), ("down", -GATE_STEP)):
        lines += [f"alterparam dgate = {step}", "reset", "op"]
        names = []
        for prefix, instance, name, source in DEVICES:
            meter = f"i(v.xbuf.{instance}.vd_{name})"
            lines.append(f"let {label}_{prefix} = abs({meter})")
            names.append(f"{label}_{prefix}")
            if label == "mid":
                drain = f"v(xbuf.{instance}.d_{name})"
                vds = drain if source == "vss" else f"v(vdd) - {drain}"
                lines.append(f"let vds_{prefix} = {vds}")
                names.append(f"vds_{prefix}")
        lines += _control(names)
    lines += ["alterparam dgate = 0", "reset"]
    for tag, volts in SUPPLIES.items():
        lines += [f"alter vsup dc = {volts}", "op",
                  f"let idd_{tag} = -1000 * i(vsup)",
                  f"let reference_{tag} = 1e6 * abs(i(v.xbuf.xbias.vd_mref2))",
                  f"let pairp_{tag} = 1000 * i(v.xbuf.xbufp.vd_mp)",
                  f"let pairn_{tag} = 1000 * i(v.xbuf.xbufn.vd_mp)"]
        lines += _control([f"{name}_{tag}" for name in ("idd", "reference", "pairp", "pairn")])
    lines += [".endc", ".end", ""]
    return ngspice.run(_deck(circuit + "\n".join(lines), 1.62),
                       tmp_path_factory.mktemp("separate"))


# -----------------------------------------------------------------------------
# Supply sweep
# -----------------------------------------------------------------------------

def test_standin_holds_every_device_of_the_bias_and_one_buffer():
    assert len(DEVICES) == 24
    assert {prefix for prefix, *_ in DEVICES} >= {"bias_mref2", "bias_mst1", "bias_mst2",
                                                  "bufp_mp", "bufp_mn", "bufp_mservo_tail"}


@pytest.mark.parametrize("tag", SUPPLIES)
def test_currents_at_each_supply(bench, separate, tag):
    assert bench[f"idd_{tag}_ma"] == pytest.approx(separate[f"idd_{tag}"], rel=1e-4)
    assert bench[f"reference_{tag}_ua"] == pytest.approx(separate[f"reference_{tag}"], rel=1e-4)
    assert bench[f"pairp_{tag}_ma"] == pytest.approx(separate[f"pairp_{tag}"], rel=1e-4)
    assert bench[f"pairn_{tag}_ma"] == pytest.approx(separate[f"pairn_{tag}"], rel=1e-4)


def test_supply_current_is_the_sum_of_its_paths(bench, separate):
    # rdd and the pfet drains are the only paths from vdd to vss, and bufn
    # differs from bufp only in its pair
    pfets = [(prefix, instance) for prefix, instance, _, source in DEVICES if source == "vdd"]
    servo = sum(separate[f"mid_{prefix}"] for prefix, instance in pfets
                if instance == "xbufp" and prefix != "bufp_mp")
    bias = sum(separate[f"mid_{prefix}"] for prefix, instance in pfets if instance == "xbias")
    expected = 1e3 * (1.62 / 900 + bias + 2 * servo) + separate["pairp_1v62"] + \
        separate["pairn_1v62"]
    assert bench["idd_1v62_ma"] == pytest.approx(expected, rel=1e-4)


def test_pair_of_each_buffer_is_its_own(bench):
    # bufn's pfet sees 0.45 of the supply on its gate against 0.5 for bufp
    assert bench["pairn_1v8_ma"] < 0.7 * bench["pairp_1v8_ma"]


@pytest.mark.parametrize("name", ["pairp", "pairn"])
def test_pair_change_at_1v62_against_1v8(bench, separate, name):
    expected = 100 * (separate[f"{name}_1v62"] / separate[f"{name}_1v8"] - 1)
    assert expected < -10
    assert bench[f"{name}_change_pct"] == pytest.approx(expected, abs=1e-3)


# -----------------------------------------------------------------------------
# Headroom at 1.62 V
# -----------------------------------------------------------------------------

def test_every_device_is_printed(bench):
    printed = {name[:-len("_vds_mv")] for name in bench if name.endswith("_vds_mv")}
    assert printed == {prefix for prefix, *_ in DEVICES}
    assert all(f"{prefix}_vdsat_mv" in bench for prefix, *_ in DEVICES)


@pytest.mark.parametrize("prefix", [device[0] for device in DEVICES])
def test_vds_at_the_terminals(bench, separate, prefix):
    assert separate[f"vds_{prefix}"] > 0
    assert bench[f"{prefix}_vds_mv"] == pytest.approx(1e3 * separate[f"vds_{prefix}"],
                                                      abs=VDS_MV)


@pytest.mark.parametrize("prefix", [device[0] for device in DEVICES])
def test_vdsat_is_twice_id_over_gm(bench, separate, prefix):
    current = separate[f"mid_{prefix}"]
    gm = (separate[f"up_{prefix}"] - separate[f"down_{prefix}"]) / (2 * GATE_STEP)
    assert gm > 0
    assert bench[f"{prefix}_vdsat_mv"] == pytest.approx(2e3 * current / gm, rel=VDSAT_REL)
