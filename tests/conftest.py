# -----------------------------------------------------------------------------
# conftest.py  Shared test helpers
# -----------------------------------------------------------------------------

import subprocess

import pytest


@pytest.fixture
def ended_pid():
    """Process id of a process that has already ended."""
    child = subprocess.Popen(["true"])
    child.wait()
    return child.pid
