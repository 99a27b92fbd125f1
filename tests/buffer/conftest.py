# -----------------------------------------------------------------------------
# conftest.py  Reduced table and case sizing for the buffer tests
# -----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from microsizer.buffer import devices, kit
from microsizer.kit import gmid

CASES = Path(__file__).resolve().parents[1] / "cases"
TABLE = CASES / "gmid_tt_buffer.csv"
SIZING = CASES / "buffer_sizing.json"


@pytest.fixture(scope="session")
def table():
    return gmid.read_table(TABLE)


# Devices are only read, so one kit serves the session
@pytest.fixture(scope="session")
def parts_kit(table):
    return devices.Kit(table)


@pytest.fixture(scope="session")
def stored_sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture
def case_sizing(stored_sizing):
    return copy.deepcopy(stored_sizing)


@pytest.fixture(scope="session")
def passives(stored_sizing):
    """Resistances and load shift of the tt kit run, the reference at the case's length."""
    figures = stored_sizing["figures"]["tt"]
    length = stored_sizing["bias"]["resistor_length"]
    return {"reference_ohms": kit.reference_ohms(figures, length),
            "gate_ohms": figures["ohms"]["gate"],
            "divider_ohms": figures["ohms"]["divider"],
            "startup_ohms": figures["ohms"]["startup"],
            "load_shift": figures["load_shift"]}
