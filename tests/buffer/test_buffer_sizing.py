# -----------------------------------------------------------------------------
# test_buffer_sizing.py  Buffer sizing file and the choice of the pair
# -----------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from microsizer.buffer import sizing
from microsizer.buffer.sizing import BufferSizingError


def small_sizing(case):
    entries = {key: case[key] for key in sizing.KEYS if key in case}
    entries.update(search=[], figures={}, predicted=[], area_um2=1.0)
    return entries


@pytest.fixture
def written(tmp_path, case_sizing):
    path = tmp_path / "buffer.json"
    sizing.write(small_sizing(case_sizing), path)
    return path


def _rewrite(path, edit):
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return path


# -----------------------------------------------------------------------------
# Sizing file
# -----------------------------------------------------------------------------

def test_written_sizing_reads(written, case_sizing):
    data = sizing.read(written)
    assert set(data) == set(sizing.KEYS)
    assert data["generator"] == sizing.GENERATOR
    assert data["pair"] == case_sizing["pair"]
    assert data["bias"] == case_sizing["bias"]


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(BufferSizingError, match="buffer sizing not found"):
        sizing.read(tmp_path / "buffer.json")


def test_sizing_not_json_fails(written):
    written.write_text(written.read_text()[:-10])
    with pytest.raises(BufferSizingError, match="not valid JSON"):
        sizing.read(written)


def test_sizing_not_a_table_fails(written):
    written.write_text("[1, 2]\n")
    with pytest.raises(BufferSizingError, match="expected a table"):
        sizing.read(written)


def test_missing_key_fails(written):
    _rewrite(written, lambda data: data.pop("bias"))
    with pytest.raises(BufferSizingError, match="missing bias, unknown nothing"):
        sizing.read(written)


def test_unknown_key_fails(written):
    _rewrite(written, lambda data: data.update(spare=1))
    with pytest.raises(BufferSizingError, match="missing nothing, unknown spare"):
        sizing.read(written)


@pytest.mark.parametrize("value, shown", [(0, "0"), ("30", "'30'"), (True, "True"),
                                          (-2, "-2"), (None, "None")])
def test_bad_pfet_fingers_fail(written, value, shown):
    _rewrite(written, lambda data: data["pair"].update(pfet_fingers=value))
    with pytest.raises(BufferSizingError, match=f"pair.pfet_fingers is {shown}, not a positive"):
        sizing.read(written)


def test_missing_field_fails(written):
    _rewrite(written, lambda data: data["bias"].pop("resistor_length"))
    with pytest.raises(BufferSizingError, match="bias.resistor_length is None"):
        sizing.read(written)


# -----------------------------------------------------------------------------
# Choice of the pair
# -----------------------------------------------------------------------------

FILTER = {"resistor_unit": {"model": "sky130_fd_pr__res_high_po_1p41", "w": 1.41, "l": 9.65}}


@pytest.fixture
def search(monkeypatch, stored_sizing):
    """size() with fixed least currents per (nfet, pfet) fingers and no kit runs."""
    block = SimpleNamespace(buffer={"design_corner": "tt", "margin_db": 0.5},
                            corners=[{"name": "tt", "vdd": 1.8}], crossings=[])
    tables = {"tt": SimpleNamespace(corner="tt")}
    figures = {"tt": stored_sizing["figures"]["tt"]}
    currents = {}
    shares = {}
    solved = []

    def least(devices, trial, figures, vdd, tail, block):
        pair = trial["pair"]
        return currents.get((pair["nfet_fingers"], pair["pfet_fingers"]))

    def fingers(devices, trial, figures, vdd, current, tail, block):
        return (trial["pair"]["nfet_fingers"], trial["pair"]["pfet_fingers"])

    def resistor(devices, trial, figures, vdd, current):
        solved.append((trial["pair"]["nfet_fingers"], trial["pair"]["pfet_fingers"], current))
        return 25.0

    monkeypatch.setattr(sizing.bias, "operating_point", lambda *args: {"tail_current": 1e-6})
    monkeypatch.setattr(sizing, "least_current", least)
    monkeypatch.setattr(sizing, "solve_resistor", resistor)
    monkeypatch.setattr(sizing, "_parts_at_current", fingers)
    monkeypatch.setattr(sizing, "pfet_share", lambda pair: shares.get(pair, 0.6))

    def run(trials, pfet_shares=None):
        currents.clear()
        currents.update(trials)
        shares.clear()
        shares.update(pfet_shares or {})
        solved.clear()
        return sizing.size(block, FILTER, tables, figures), list(solved)

    return run


@pytest.mark.parametrize("small, large", [((4, 12), (6, 30)), ((6, 30), (4, 12))])
def test_least_current_is_picked(search, small, large):
    found, solved = search({small: 0.8e-3, large: 1.0e-3})
    assert (found["pair"]["nfet_fingers"], found["pair"]["pfet_fingers"]) == small
    assert found["bias"]["replica_pfet_fingers"] == small[1] // small[0]
    assert found["bias"]["resistor_length"] == 25.0
    assert solved == [(*small, 0.8e-3)]
    assert [entry["current_ma"] for entry in found["search"]] == pytest.approx([0.8, 1.0])


@pytest.mark.parametrize("fewer, more", [((4, 12), (5, 20)), ((5, 15), (4, 20))])
def test_equal_currents_pick_fewer_fingers(search, fewer, more):
    found, _ = search({more: 1.0e-3, fewer: 1.0e-3})
    assert (found["pair"]["nfet_fingers"], found["pair"]["pfet_fingers"]) == fewer


@pytest.mark.parametrize("nfet_led, pfet_led", [((6, 30), (4, 32)), ((4, 32), (6, 30))])
def test_pair_led_by_the_nfet_is_skipped(search, nfet_led, pfet_led):
    found, _ = search({nfet_led: 0.9e-3, pfet_led: 1.2e-3}, {nfet_led: 0.549, pfet_led: 0.55})
    assert (found["pair"]["nfet_fingers"], found["pair"]["pfet_fingers"]) == pfet_led
    assert [entry["pfet_share"] for entry in found["search"]] == pytest.approx([0.549, 0.55])


def test_no_pair_led_by_the_pfet_fails(search):
    with pytest.raises(BufferSizingError, match="the pfet carrying 0.55 of the gm"):
        search({(4, 12): 1e-3}, {(4, 12): 0.5})


def test_no_trial_keeping_the_margin_fails(search):
    with pytest.raises(BufferSizingError, match="keeps 0.5 dB at 500 MHz at tt"):
        search({})
