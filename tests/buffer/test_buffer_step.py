# -----------------------------------------------------------------------------
# test_buffer_step.py  Budgets of the buffer step
# -----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from microsizer import cli

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "buffer_sizing.json"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold_low", "ff_hot_low", "ss_low_passives",
           "ff_high_passives", "ss_hot_low_passives")


def _rows(tt_ma=3.8, corner_ma=5.8, share=0.58, margin=0.2, change=-3.0, guard=None,
          where="ss_low_passives"):
    """Predicted rows within every budget but those given."""
    rows = []
    for name in CORNERS:
        idd = tt_ma if name == "tt" else corner_ma
        headroom = [{"device": "bias.Mref2", "vds": 0.3, "vdsat": 0.1, "margin": 0.2},
                    {"device": "bias.Mservo_tail", "vds": 0.1 + margin, "vdsat": 0.1,
                     "margin": margin if name == where else 0.2}]
        pair = 1.3 * (1 + change / 100) if name == where else 1.3
        rows.append({"corner": name, "vdd": 1.8, "pair_current_ma": 1.4, "idd_ma": 3.8,
                     "idd_1v62_ma": 0.97 * idd, "idd_1v8_ma": idd, "idd_1v98_ma": 1.03 * idd,
                     "pair_1v62_ma": pair, "pair_1v8_ma": 1.3,
                     "idd_sigma_ma": 0.05, "idd_worst_ma": idd + 0.1,
                     "idd_guard_ma": (guard if guard is not None and name == where
                                      else idd + 0.15),
                     "sigma_parts_ma": {"bias.Mpr": 0.04, "bias.Mref1": 0.03},
                     "headroom": headroom, "bw_mhz": 700.0,
                     "gain_db": -2.5, "gain_500_db": -5.0, "margin_db": 0.5,
                     "pfet_share": share, "zout_ohms": {"140": 90.0, "240": 92.0},
                     "schematic": {"bw_mhz": 850.0, "gain_db": -2.5, "gain_500_db": -4.8,
                                   "margin_db": 0.7}})
    return rows


@pytest.fixture
def step(tmp_path, monkeypatch):
    """The buffer step with the tables, kit runs, search and predictions replaced."""
    for folder in ("specs", "signoff", "build/ppf8"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "specs" / "ppf8.toml", tmp_path / "specs")
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    case = json.loads(CASE.read_text())
    monkeypatch.setattr(cli, "_read_sizing", lambda block: {})
    monkeypatch.setattr(cli.gmid, "load", lambda name, folder: name)
    monkeypatch.setattr(cli.buffer_sizing, "kit_runs", lambda *args: case["figures"])
    monkeypatch.setattr(cli.buffer_sizing, "base", lambda filter_sizing: {})
    sizing = {key: case[key] for key in ("feedback_unit", "feedback_series", "feedback_parallel",
                                         "coupling_side", "compensation_side", "bypass_side",
                                         "pair", "bias")}
    sizing["search"] = [{"nfet_fingers": 6, "pfet_fingers": 30, "current_ma": 1.1,
                         "pfet_share": 0.6}]

    def run(rows, area=19000.0):
        monkeypatch.setattr(cli.buffer_sizing, "size", lambda *args: dict(sizing))
        monkeypatch.setattr(cli.buffer_sizing, "predict", lambda *args: rows)
        monkeypatch.setattr(cli.buffer_sizing, "area", lambda *args: area)
        return cli.main(["buffer", "specs/ppf8.toml"])

    return run


@pytest.mark.parametrize("rows, area, message", [
    (_rows(tt_ma=4.31), 19000.0, "tt draws 4.31 mA, over 4.3 mA"),
    (_rows(corner_ma=6.51), 19000.0, "draws 6.51 mA at 1.8 V, over 6.5 mA"),
    (_rows(share=0.5), 19000.0, "the nfet carries the larger share of the gm"),
    (_rows(), 20001.0, "the estimated area exceeds 20,000 um2"),
    (_rows(margin=0.0499), 19000.0, "bias.Mservo_tail at ss_low_passives keeps 49.9 mV between VDS "
                                    "and VDSAT at 1.62 V, under 50 mV"),
    (_rows(change=-10.1), 19000.0, "the pair current at ss_low_passives moves -10.1 % from 1.8 V "
                                   "to 1.62 V, past 10 %"),
    (_rows(change=10.1), 19000.0, "moves +10.1 % from 1.8 V to 1.62 V, past 10 %"),
    (_rows(guard=4.31, where="tt"), 19000.0, "tt draws 4.31 mA at 1.8 V with 3 sigma of "
                                             "mismatch, over 4.3 mA"),
    (_rows(guard=6.51), 19000.0, "ss_low_passives draws 6.51 mA at 1.8 V with 3 sigma of "
                                 "mismatch, over 6.5 mA"),
])
def test_budget_just_past_fails_and_writes_nothing(step, capsys, tmp_path, rows, area, message):
    assert step(rows, area) == 1
    output = capsys.readouterr().out
    assert message in output
    assert "buffer: nothing written" in output
    assert not (tmp_path / "build" / "ppf8" / "buffer.json").exists()
    assert not (tmp_path / "build" / "netlist" / "ppf8_buffers.spice").exists()


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
def test_budget_just_within_writes_the_sizing_and_netlist(step, capsys, tmp_path):
    rows = _rows(tt_ma=4.1, corner_ma=6.3, share=0.51, margin=0.0501, change=-9.9, guard=6.49)
    rows[0]["idd_guard_ma"] = 4.29
    assert step(rows, 19999.0) == 0
    assert "nothing written" not in capsys.readouterr().out
    written = json.loads((tmp_path / "build" / "ppf8" / "buffer.json").read_text())
    assert written["pair"]["pfet_fingers"] == 32
    netlist = (tmp_path / "build" / "netlist" / "ppf8_buffers.spice").read_text()
    assert ".subckt ppf8_buffers vdd vss inp inn bufp bufn" in netlist
