# -----------------------------------------------------------------------------
# conftest.py  Landed specification and its sizing for the filter tests
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from microsizer import spec
from microsizer.filter import search

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def block():
    return spec.load(ROOT / "specs" / "ppf8.toml")


# One sizing serves every module that reads it, since the search takes about
# 10 s of kit runs. The tests read it and never change it.
@pytest.fixture(scope="session")
def sized(block, tmp_path_factory):
    return search.size(block, tmp_path_factory.mktemp("kit"))
