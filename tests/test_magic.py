# -----------------------------------------------------------------------------
# test_magic.py  Batch Magic runs, interruption and scratch folders
# -----------------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from microsizer import magic

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests" / "cases" / "ppf8_filter_sizing.json"
CELL = "ppf8_filter"
POLLS = 600
POLL_SECONDS = 0.05

needs_magic = pytest.mark.skipif(shutil.which("magic") is None or not os.environ.get("PDK_ROOT"),
                                 reason="magic or PDK_ROOT missing")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def project(tmp_path):
    """Project tree with the specification, the limits and a sizing file."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "build" / "ppf8").mkdir(parents=True)
    shutil.copy(ROOT / "specs" / "ppf8.toml", tmp_path / "specs")
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    shutil.copy(SIZING, tmp_path / "build" / "ppf8" / "filter.json")
    return tmp_path


def magic_under(folder):
    """Process ids of Magic runs whose working folder lies under folder."""
    found = []
    folder = str(Path(folder).resolve())
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes()
            place = os.readlink(entry / "cwd")
        except OSError:
            continue
        if b"magic" in command and place.startswith(folder):
            found.append(int(entry.name))
    return found


def poll(condition):
    for _ in range(POLLS):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return False


def scratch_folders(out_dir):
    return sorted(path.name for path in Path(out_dir).glob(f".{CELL}.*"))


def _interruptible():
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start_layout(root, **environment):
    # A job started in the background of a shell inherits SIGINT ignored, and
    # Python then keeps it ignored, so the step gets the default back
    return subprocess.Popen([sys.executable, "-m", "microsizer.cli", "layout",
                             str(root / "specs" / "ppf8.toml")],
                            cwd=ROOT, env=dict(os.environ, **environment),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=_interruptible)


def interrupted(tmp_path, number):
    """Start the layout step, send it a signal while Magic runs, return its end."""
    root = project(tmp_path)
    out_dir = root / "build" / "layout"
    out_dir.mkdir()
    (out_dir / f"{CELL}.gds").write_text("last good layout\n")
    step = start_layout(root)
    assert poll(lambda: magic_under(out_dir)), "Magic never started"
    step.send_signal(number)
    _, error = step.communicate()
    return root, out_dir, step.returncode, error


# -----------------------------------------------------------------------------
# Killed runs
# -----------------------------------------------------------------------------

@needs_magic
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP, signal.SIGINT])
def test_signal_ends_magic_and_clears_scratch(tmp_path, number):
    _, out_dir, code, _ = interrupted(tmp_path, number)
    assert code != 0
    assert poll(lambda: not magic_under(out_dir)), "Magic outlived the step"
    assert scratch_folders(out_dir) == []
    assert (out_dir / f"{CELL}.gds").read_text() == "last good layout\n"


@needs_magic
def test_sigterm_exits_with_the_signal_code(tmp_path):
    _, _, code, _ = interrupted(tmp_path, signal.SIGTERM)
    assert code == 128 + signal.SIGTERM


@needs_magic
def test_killed_step_takes_magic_along_and_next_run_clears_its_folder(tmp_path):
    root, out_dir, code, _ = interrupted(tmp_path, signal.SIGKILL)
    assert code == -signal.SIGKILL
    assert poll(lambda: not magic_under(out_dir)), "Magic outlived the step"
    left = scratch_folders(out_dir)
    assert len(left) == 1

    # the next run fails early, without a kit, but still clears the folder
    step = start_layout(root, PDK_ROOT=str(tmp_path / "nokit"))
    _, error = step.communicate()
    assert step.returncode == 1
    assert "magicrc" in error
    assert scratch_folders(out_dir) == []
    assert (out_dir / f"{CELL}.gds").read_text() == "last good layout\n"


# -----------------------------------------------------------------------------
# Scratch folders
# -----------------------------------------------------------------------------

def test_clear_stale_removes_only_folders_of_ended_runs(tmp_path, ended_pid):
    names = {
        f".{CELL}.{ended_pid}.abc123": False,
        f".{CELL}.x7k2m9q1": False,
        f".{CELL}.{os.getpid()}.def456": True,
        f".{CELL}.{os.getppid()}.ghi789": True,
        f".other_cell.{ended_pid}.jkl012": True,
    }
    for name in names:
        (tmp_path / name).mkdir()
        (tmp_path / name / "part.mag").write_text("partial\n")
    (tmp_path / f".{CELL}.{ended_pid}.file").write_text("not a folder\n")

    cleared = magic.clear_stale(tmp_path, CELL)

    assert sorted(path.name for path in cleared) == sorted(name for name, kept in names.items()
                                                           if not kept)
    for name, kept in names.items():
        assert (tmp_path / name).is_dir() == kept
    assert (tmp_path / f".{CELL}.{ended_pid}.file").is_file()


def test_clear_stale_in_a_missing_folder_clears_nothing(tmp_path):
    assert magic.clear_stale(tmp_path / "absent", CELL) == []


def test_scratch_folder_names_its_process(tmp_path, monkeypatch):
    seen = []

    def stop(script_path, log_path):
        seen.append(script_path)
        assert script_path.read_text() == "box 0 0 1 1\n"
        raise magic.MagicError("stop before Magic")

    monkeypatch.setattr(magic, "run", stop)
    with pytest.raises(magic.MagicError, match="stop before Magic"):
        magic.build(CELL, ["box 0 0 1 1"], tmp_path)
    assert seen[0].name == f"{CELL}.tcl"
    assert seen[0].parent.name.startswith(f".{CELL}.{os.getpid()}.")
    assert scratch_folders(tmp_path) == []


def test_signal_handlers_are_restored_after_a_build(tmp_path, monkeypatch):
    before = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGHUP)}

    def stop(script_path, log_path):
        assert signal.getsignal(signal.SIGTERM) is not before[signal.SIGTERM]
        raise magic.MagicError("stop before Magic")

    monkeypatch.setattr(magic, "run", stop)
    with pytest.raises(magic.MagicError):
        magic.build(CELL, ["box 0 0 1 1"], tmp_path)
    for number, handler in before.items():
        assert signal.getsignal(number) is handler
