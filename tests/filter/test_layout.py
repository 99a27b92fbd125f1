# -----------------------------------------------------------------------------
# test_layout.py  Tcl writer of the filter layout
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from microsizer.filter import netlist
from microsizer.filter import sizing as sizing_file
from microsizer.filter.layout import LayoutError, build, write_script
from microsizer.filter.layout.arrays import ColumnArray
from microsizer.filter.layout.cell import (LANE_PITCH, Slices, band_nodes, free_lane, generate,
                                      sections)
from microsizer.filter.layout.units import Capacitor, Resistor

CASE = Path(__file__).resolve().parents[1] / "cases" / "ppf8_filter_sizing.json"
RES = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    sizing = sizing_file.read(CASE)
    path, script, _ = write_script(sizing, tmp_path_factory.mktemp("layout"))
    names = re.findall(r"^magic::gencell sky130::(\S+) (\S+)", path.read_text(), re.M)
    return sizing, script, names, path.read_text()


def dummies(names, prefix):
    return [name for _, name in names if name.startswith(prefix)]


# -----------------------------------------------------------------------------
# Device counts
# -----------------------------------------------------------------------------

def test_device_counts_match_netlist(written):
    sizing, script, *_ = written
    text = netlist.subcircuit(sizing)
    assert script.devices[(RES, "unit")] == text.count(RES)
    assert script.devices[(CAP, "unit")] == text.count(CAP)


def test_instance_names_are_unique(written):
    _, _, names, _ = written
    assert len({name for _, name in names}) == len(names)


# -----------------------------------------------------------------------------
# Dummies, one case per stage
# -----------------------------------------------------------------------------

def section_a(sizing):
    stages = [stage for stage in sizing["stages"] if len(stage["outputs"]) == 4]
    return ColumnArray(Capacitor(sizing["capacitor_unit"]), "a",
                       [(stage["name"], netlist.capacitors(stage)) for stage in stages])


def test_section_a_dummy_ring_and_fill(written):
    sizing, _, names, _ = written
    cells = section_a(sizing)
    fill = sum(cells.rows - count for *_, count in cells.columns)
    ring = [name for model, name in names if model == CAP and name.startswith("a_dummy_")]
    assert len(ring) == 2 * (cells.rows + cells.cols) + 4 + fill


def test_section_a_row_end_dummies(written):
    sizing, _, names, _ = written
    for stage in sizing["stages"][:2]:
        name = stage["name"]
        columns = 2 + 4 * stage["resistor"]["parallel"] * stage["resistor"]["series"]
        assert {f"{name}_dummy_0", f"{name}_dummy_{columns - 1}"} <= set(
            dummies(names, f"{name}_dummy_"))


def test_every_arm_has_the_same_columns(written):
    sizing, *_ = written
    columns = {}
    for stage, (label, *_), count in section_a(sizing).columns:
        columns.setdefault(stage, {}).setdefault(label, []).append(count)
    for stage, arms in columns.items():
        assert len({tuple(counts) for counts in arms.values()}) == 1, stage


def test_every_capacitor_column_holds_one_arm(written):
    *_, text = written
    owners = {}
    for x, name in re.findall(r"^box (\S+)um \S+ \S+ \S+\nmagic::gencell sky130::"
                              rf"{CAP} (a\d_\d+)_\d+ ", text, re.M):
        owners.setdefault(x, set()).add(name)
    assert owners and all(len(arms) == 1 for arms in owners.values())


def test_b1_end_dummies_on_every_row(written):
    _, _, names, _ = written
    assert sorted(dummies(names, "b_dummy_")) == sorted(
        f"b_dummy_{row}_{end}" for row in range(3) for end in "lr")


def test_b2_dummy_ring(written):
    sizing, _, names, _ = written
    stage = sizing["stages"][3]
    phases, units = len(stage["outputs"]), stage["capacitor"]["units"]
    assert len(dummies(names, "b2_dummy_")) == 2 * (phases + 2) + 2 * units


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------

def test_band_shields_every_node(written):
    sizing, *_ = written
    slots = band_nodes(*sections(sizing))
    assert slots[0] == slots[-1] == ("vss", "vss")
    for index in range(1, len(slots) - 1, 2):
        assert slots[index - 1] == slots[index + 1] == ("vss", "vss")
    for side, stages in ((0, sizing["stages"][:2]), (1, sizing["stages"][1:3])):
        nodes = [pair[side] for pair in slots if pair[side] != "vss"]
        wanted = {node for stage in stages for node in stage["outputs"]}
        assert wanted <= set(nodes) and len(nodes) == len(set(nodes))


def test_section_a_outputs_run_the_whole_band(written):
    sizing, *_ = written
    slots = band_nodes(*sections(sizing))
    for node in sizing["stages"][1]["outputs"]:
        assert (node, node) in slots


# -----------------------------------------------------------------------------
# Bad sizing files
# -----------------------------------------------------------------------------

def test_missing_sizing_names_file(tmp_path):
    missing = tmp_path / "absent.json"
    with pytest.raises(LayoutError, match="absent.json"):
        build(missing, tmp_path / "out")


def test_garbled_sizing_names_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "ppf8_filter", "stages": [')
    with pytest.raises(LayoutError, match="garbled.json"):
        build(garbled, tmp_path / "out")


def test_sizing_with_bad_stage_names_file(tmp_path):
    broken = tmp_path / "broken.json"
    text = CASE.read_text().replace('"interpolating"', '"ladder"')
    broken.write_text(text)
    with pytest.raises(LayoutError, match="broken.json"):
        build(broken, tmp_path / "out")


# -----------------------------------------------------------------------------
# The one run of Magic (about 10 s)
# -----------------------------------------------------------------------------

def test_magic_run_writes_gds_and_mag(tmp_path, monkeypatch):
    result = build(CASE, tmp_path)
    assert result["gds"].stat().st_size > 0
    mag = result["mag"].read_text()
    for port in sizing_file.read(CASE)["ports"]:
        assert re.search(rf"^rlabel metal\d .* {port}$", mag, re.M), port

    # a failed run keeps the last good views
    views = sorted(path.name for path in tmp_path.iterdir())
    gds = result["gds"].read_bytes()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="magicrc.*last layout is kept"):
        build(CASE, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == views
    assert result["gds"].read_bytes() == gds and result["mag"].read_text() == mag


# -----------------------------------------------------------------------------
# Other unit sides and counts
# -----------------------------------------------------------------------------
# The cases hold the landed sizing with the MiM side and the unit counts of
# stages a1, a2 and b2 changed.  Their farads stay those of the 7.2 um unit,
# which the layout does not read.

CASES = Path(__file__).resolve().parents[1] / "cases"
SIDES = sorted(CASES.glob("layout_side*.json"))


def drawn(name, **changes):
    sizing = sizing_file.read(CASES / name)
    sizing["capacitor_unit"].update(changes)
    script, _ = generate(sizing)
    return sizing, script


@pytest.mark.parametrize("path", SIDES, ids=lambda path: path.stem)
def test_other_sizings_draw_every_unit(path, tmp_path):
    sizing = sizing_file.read(path)
    _, script, _ = write_script(sizing, tmp_path)
    text = netlist.subcircuit(sizing)
    assert script.devices[(RES, "unit")] == text.count(RES)
    assert script.devices[(CAP, "unit")] == text.count(CAP)


def lanes_as_before(monkeypatch):
    """Slice lanes as the generator placed them before the free lane search."""
    init = Slices.__init__

    def placed(self, *args):
        init(self, *args)
        pitch, centre = Resistor.pitch, self.res.centre
        middle = ((self.tail - 1) + (self.side - 1)) / 2 * pitch + centre
        self.lane_node = round(middle / 0.05) * 0.05
        if abs(self.lane_node - self.lane_cap) < 0.8:
            self.lane_node = self.lane_cap - 0.8
        self.lane_main = (self.tail + self.main - 1) * pitch + centre + 0.615

    monkeypatch.setattr(Slices, "__init__", placed)


def slice_lanes(name):
    sizing = sizing_file.read(CASES / name)
    _, second = sections(sizing)
    unit = Slices(Resistor(sizing["resistor_unit"]), Capacitor(sizing["capacitor_unit"]), *second)
    return sorted([unit.lane_low, unit.lane_high, unit.lane_out, unit.lane_cap, *unit.shields,
                   unit.lane_node, unit.lane_main, unit.width + unit.lane_low])


def closest(lanes):
    return min(second - first for first, second in zip(lanes, lanes[1:]))


@pytest.mark.parametrize("path", SIDES, ids=lambda path: path.stem)
def test_slice_lanes_keep_the_riser_pitch(path):
    assert closest(slice_lanes(path.name)) >= LANE_PITCH - 1e-6


@pytest.mark.parametrize("name", ["layout_side4p4_25_7_2.json", "layout_side5p6_9_3_1.json",
                                  "layout_side10_9_3_1.json"])
def test_old_slice_lanes_broke_the_riser_pitch(name, monkeypatch):
    lanes_as_before(monkeypatch)
    assert closest(slice_lanes(name)) < LANE_PITCH - 1e-6


def test_old_slice_lanes_kept_the_pitch_at_the_landed_side(monkeypatch):
    lanes_as_before(monkeypatch)
    assert closest(slice_lanes("layout_side7p2_9_3_1.json")) >= LANE_PITCH - 1e-6


# -----------------------------------------------------------------------------
# Limits of the unit cells and of the slice lanes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"w": 3.0}, {"w": 30.0}, {"l": 2.0}, {"w": 7.2, "l": 30.0}])
def test_unit_sides_at_the_limits_are_drawn(changes):
    drawn("layout_side7p2_9_3_1.json", **changes)


@pytest.mark.parametrize("changes, name", [({"w": 2.95}, "w = 2.95"), ({"w": 30.05}, "w = 30.05"),
                                           ({"l": 1.95}, "l = 1.95"), ({"l": 30.05}, "l = 30.05")])
def test_unit_sides_past_the_limits_are_refused(changes, name):
    with pytest.raises(LayoutError, match=rf"capacitor_unit\.{name} um: MiM units are drawn"):
        drawn("layout_side7p2_9_3_1.json", **changes)


@pytest.mark.parametrize("side", [4.80, 5.10])
def test_even_main_string_beside_a_free_lane_is_drawn(side):
    drawn("layout_even_main.json", w=side, l=side)


@pytest.mark.parametrize("side", [4.85, 5.05])
def test_even_main_string_without_a_free_lane_is_refused(side):
    with pytest.raises(LayoutError, match="no free riser lane"):
        drawn("layout_even_main.json", w=side, l=side)


@pytest.mark.parametrize("taken, lane", [([1.02], 0.35), ([0.98], 1.65), ([0.36], 1.0),
                                         ([0.37], 1.05), ([0.30, 1.70], 1.0)])
def test_free_lane_takes_the_nearest_free_place(taken, lane):
    assert free_lane(1.0, 0.0, 2.0, taken) == pytest.approx(lane)


def test_free_lane_keeps_within_its_bounds():
    assert free_lane(1.0, 0.9, 1.2, [1.0]) is None
    assert free_lane(1.0, 0.0, 2.0, [0.40, 1.60]) is None
    assert free_lane(1.0, 1.3, 2.0, []) == pytest.approx(1.3)


def test_sizing_without_capacitor_unit_fails(tmp_path):
    sizing = sizing_file.read(CASES / "layout_side7p2_9_3_1.json")
    del sizing["capacitor_unit"]
    with pytest.raises(LayoutError, match="cannot be drawn.*capacitor_unit"):
        write_script(sizing, tmp_path)
