# -----------------------------------------------------------------------------
# test_cell_area.py  Predicted filter cell and its area bound
# -----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import klayout.db
import pytest

from microsizer.filter import layout
from microsizer.filter import search as filter_step
from microsizer.filter import sizing as sizing_file

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# Sides of the predicted box against the GDS, one step of Magic's grid
TOLERANCE_UM = 0.005


def _candidate(units, error, area, spread=0.1):
    return {"units": units, "err_deg": error, "spread_db": spread, "area_um2": area}


def _box(width, height):
    return {"cell_width_um": width, "cell_height_um": height, "cell_area_um2": width * height}


class Boxes:
    """Predicted cells by candidate, with the candidates asked for in turn."""

    def __init__(self, cells):
        self.cells = cells
        self.asked = []

    def __call__(self, candidate):
        self.asked.append(candidate["units"])
        found = self.cells[candidate["units"]]
        if isinstance(found, Exception):
            raise found
        return found


# -----------------------------------------------------------------------------
# Bound of the specification
# -----------------------------------------------------------------------------

def test_bound_is_the_area_row_less_the_buffers(block):
    bound, origin = filter_step.cell_bound(block)
    assert block.area_um2 == 60000.0
    assert block.budget["buffers_area_um2"] == 20000.0
    assert bound == 40000.0
    assert "signoff/ppf8.limits.toml" in origin and "budget.buffers_area_um2" in origin


# -----------------------------------------------------------------------------
# Choice among candidates
# -----------------------------------------------------------------------------

def test_preferred_cell_over_the_bound_gives_way_both_orders():
    preferred, other = _candidate(60, 0.5, 10000.0), _candidate(140, 0.4, 12000.0)
    for order in ([preferred, other], [other, preferred]):
        boxes = Boxes({60: _box(300.0, 150.0), 140: _box(350.0, 100.0)})
        chosen, meeting, box = filter_step.choose_cell(order, 0.65, 0.3, 40000.0, boxes)
        assert (chosen, meeting, box) == (other, True, _box(350.0, 100.0))
        assert boxes.asked == [60, 140]


def test_preferred_cell_within_the_bound_is_kept_both_orders():
    preferred, other = _candidate(60, 0.5, 10000.0), _candidate(140, 0.4, 12000.0)
    for order in ([preferred, other], [other, preferred]):
        boxes = Boxes({60: _box(350.0, 100.0), 140: _box(300.0, 150.0)})
        chosen, meeting, box = filter_step.choose_cell(order, 0.65, 0.3, 40000.0, boxes)
        assert (chosen, meeting, box) == (preferred, True, _box(350.0, 100.0))
        assert boxes.asked == [60]


def test_order_of_preference_is_that_of_choose():
    candidates = [_candidate(140, 0.6, 1.0), _candidate(60, 0.9, 1.0), _candidate(80, 0.5, 1.0),
                  _candidate(60, 0.7, 1.0), _candidate(100, 0.4, 1.0, spread=0.31)]
    order = filter_step.ranked(candidates, 0.65, 0.3)
    assert [(item["units"], item["err_deg"]) for item in order] == \
        [(80, 0.5), (140, 0.6), (100, 0.4), (60, 0.7), (60, 0.9)]
    assert filter_step.choose(candidates, 0.65, 0.3) == (order[0], True)

    # neither cell within the budget fits, so the refusal names the area
    boxes = Boxes({80: _box(200.0, 200.0), 140: _box(200.0, 200.0), 100: _box(200.0, 150.0),
                   60: _box(200.0, 100.0)})
    with pytest.raises(filter_step.SizingError, match="smallest of 2 predicted filter cells"):
        filter_step.choose_cell(candidates, 0.65, 0.3, 35000.0, boxes)
    assert boxes.asked == [80, 140]

    # with none within the budget, the least error whose cell fits is taken
    others = [item for item in candidates if item["err_deg"] > 0.65 or item["spread_db"] > 0.3]
    boxes = Boxes({100: _box(200.0, 200.0), 60: _box(200.0, 100.0)})
    chosen, meeting, _ = filter_step.choose_cell(others, 0.65, 0.3, 35000.0, boxes)
    assert (chosen, meeting) == (order[3], False)
    assert boxes.asked == [100, 60]


def test_cell_just_past_the_bound_is_refused_and_just_under_kept(sized):
    box = filter_step.cell_box(sized)
    area = box["cell_area_um2"]
    candidate = _candidate(60, 0.5, 10000.0)
    for bound in (area, area + 0.01):
        chosen, _, found = filter_step.choose_cell([candidate], 0.65, 0.3, bound,
                                                   lambda item: box)
        assert chosen is candidate and found == box
    with pytest.raises(filter_step.SizingError) as refused:
        filter_step.choose_cell([candidate], 0.65, 0.3, area - 0.01, lambda item: box,
                                "the area row less the buffers")
    message = str(refused.value)
    assert "\n" not in message
    assert "the one predicted filter cell is predicted at 341.74 x 92.83 um = " \
        "31,724 um2, over the bound of 31,724 um2 (the area row less the buffers)" in message
    assert message.endswith("no sizing is written")


def test_refusal_names_the_smallest_cell_both_orders():
    first, second = _candidate(60, 0.5, 10000.0), _candidate(140, 0.4, 12000.0)
    for cells in ({60: _box(300.0, 150.0), 140: _box(410.0, 100.0)},
                  {60: _box(410.0, 100.0), 140: _box(300.0, 150.0)}):
        for order in ([first, second], [second, first]):
            with pytest.raises(filter_step.SizingError,
                               match=r"smallest of 2 predicted filter cells is predicted at "
                                     r"410\.00 x 100\.00 um = 41,000 um2, over the bound of "
                                     r"40,000 um2"):
                filter_step.choose_cell(order, 0.65, 0.3, 40000.0, Boxes(cells))


def test_devices_over_the_bound_are_not_drawn():
    small, large = _candidate(140, 0.4, 39000.0), _candidate(60, 0.5, 40000.01)
    boxes = Boxes({60: _box(100.0, 100.0), 140: _box(390.0, 100.0)})
    chosen, _, _ = filter_step.choose_cell([large, small], 0.65, 0.3, 40000.0, boxes)
    assert chosen is small and boxes.asked == [140]


def test_devices_of_every_candidate_over_the_bound_name_the_preferred_cell():
    boxes = Boxes({60: _box(868.26, 147.63), 140: _box(900.0, 150.0)})
    candidates = [_candidate(140, 0.4, 52000.0), _candidate(60, 0.5, 51983.0)]
    with pytest.raises(filter_step.SizingError,
                       match=r"^the preferred filter cell is predicted at 868\.26 x 147\.63 um = "
                             r"128,181 um2, over the bound of 40,000 um2 \(the bound\), and all 2 "
                             r"candidates exceed it in devices alone; no sizing is written$"):
        filter_step.choose_cell(candidates, 0.65, 0.3, 40000.0, boxes)
    assert boxes.asked == [60]


def test_undrawn_candidates_are_passed_over_and_named():
    error = filter_step.SizingError("the filter cell cannot be drawn: no free riser lane")
    boxes = Boxes({60: error, 140: _box(300.0, 100.0)})
    candidates = [_candidate(60, 0.5, 10000.0), _candidate(140, 0.4, 12000.0)]
    chosen, _, _ = filter_step.choose_cell(candidates, 0.65, 0.3, 40000.0, boxes)
    assert chosen["units"] == 140
    with pytest.raises(filter_step.SizingError, match=r"and 1 cannot be drawn \(the filter cell "
                                                      r"cannot be drawn: no free riser lane\)"):
        filter_step.choose_cell(candidates, 0.65, 0.3, 29999.0, boxes)
    with pytest.raises(filter_step.SizingError, match="none of the 2 filter candidates can be "
                                                      "drawn, so no cell area is predicted"):
        filter_step.choose_cell(candidates, 0.65, 0.3, 40000.0, Boxes({60: error, 140: error}))


def test_no_candidate_fails():
    with pytest.raises(filter_step.SizingError, match="no filter candidate"):
        filter_step.choose_cell([], 0.65, 0.3, 40000.0, Boxes({}))


# -----------------------------------------------------------------------------
# Predicted box of a sizing
# -----------------------------------------------------------------------------

def test_landed_choice_holds_its_cell(sized):
    choice = sized["choice"]
    assert choice["capacitor_units"] == [9, 3, 1] and sized["capacitor_unit"]["w"] == 7.2
    assert (choice["cell_width_um"], choice["cell_height_um"]) == (341.74, 92.83)
    assert choice["cell_area_um2"] == pytest.approx(31723.7242, abs=1e-6)
    assert all(isinstance(choice[key], float)
               for key in ("cell_width_um", "cell_height_um", "cell_area_um2"))
    assert filter_step.cell_box(sized) == {key: choice[key] for key in
                                           ("cell_width_um", "cell_height_um", "cell_area_um2")}


def test_reference_filter_cannot_be_drawn():
    sizing = sizing_file.read(CASES / "ppf8_filter_sizing.json")
    reference = filter_step.stages("reference", [{"series": 1, "parallel": 1}] * 4,
                                   [9, 3, 1, 1], [5, 7])
    sizing = dict(sizing, stages=reference)
    with pytest.raises(filter_step.SizingError, match="cannot be drawn: expected four-phase"):
        filter_step.cell_box(sizing)


def test_garbled_sizing_cannot_be_drawn():
    sizing = sizing_file.read(CASES / "ppf8_filter_sizing.json")
    del sizing["capacitor_unit"]
    with pytest.raises(filter_step.SizingError, match="cannot be drawn: .*capacitor_unit"):
        filter_step.cell_box(sizing)


# -----------------------------------------------------------------------------
# Bound applied by the search
# -----------------------------------------------------------------------------

def _bounded(block, bound):
    tight = copy.copy(block)
    tight.area_um2 = bound
    tight.budget = dict(block.budget, buffers_area_um2=0.0)
    return tight


def test_search_keeps_the_landed_cell_at_the_bound(block, sized, tmp_path):
    again = filter_step.size(_bounded(block, sized["choice"]["cell_area_um2"]), tmp_path)
    assert again["choice"] == sized["choice"]


def test_search_passes_over_the_landed_cell_just_past_the_bound(block, sized, tmp_path):
    bound = sized["choice"]["cell_area_um2"] - 0.01
    again = filter_step.size(_bounded(block, bound), tmp_path)
    choice = again["choice"]
    assert choice["cell_area_um2"] <= bound
    assert choice["meets_budget"]
    assert choice["total_capacitor_units"] >= sized["choice"]["total_capacitor_units"]
    assert filter_step.cell_box(again)["cell_area_um2"] == choice["cell_area_um2"]


# -----------------------------------------------------------------------------
# Predicted box against the GDS that Magic writes (10 to 15 s a sizing)
# -----------------------------------------------------------------------------

def _gds_box(path):
    drawn = klayout.db.Layout()
    drawn.read(str(path))
    tops = drawn.top_cells()
    assert len(tops) == 1
    return tops[0].dbbox()


def test_landed_box_equals_the_gds(sized, tmp_path):
    path = tmp_path / "filter.json"
    path.write_text(json.dumps(sized))
    box = _gds_box(layout.build(path, tmp_path / "layout")["gds"])
    assert (box.left, box.bottom) == (0.0, 0.0)
    assert (box.width(), box.height()) == (sized["choice"]["cell_width_um"],
                                           sized["choice"]["cell_height_um"])


@pytest.mark.parametrize("name", ["layout_side10_9_3_1.json", "layout_side4p4_25_7_2.json"])
def test_other_boxes_against_the_gds(name, tmp_path):
    predicted = filter_step.cell_box(sizing_file.read(CASES / name))
    box = _gds_box(layout.build(CASES / name, tmp_path)["gds"])
    assert box.width() == pytest.approx(predicted["cell_width_um"], abs=TOLERANCE_UM)
    assert box.height() == pytest.approx(predicted["cell_height_um"], abs=TOLERANCE_UM)
