# -----------------------------------------------------------------------------
# test_files.py  Output folders and whole-file writes
# -----------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from microsizer import files

ROOT = Path(__file__).resolve().parents[1]


def _listing(folder):
    return sorted(path.name for path in folder.iterdir())


# -----------------------------------------------------------------------------
# Writes
# -----------------------------------------------------------------------------

def test_write_makes_the_folder_and_keeps_the_bytes(tmp_path):
    path = files.write_text(tmp_path / "build" / "ppf8" / "predict.json", "[\n 1\n]\n")
    assert path.read_bytes() == b"[\n 1\n]\n"
    assert _listing(path.parent) == ["predict.json"]
    files.write_text(path, "[]\n")
    assert path.read_bytes() == b"[]\n"
    assert _listing(path.parent) == ["predict.json"]


def test_failure_in_the_middle_keeps_the_old_file(tmp_path):
    path = tmp_path / "filter.json"
    path.write_text("old\n")

    # a lone surrogate cannot be encoded, so the write stops after the first part
    with pytest.raises(UnicodeEncodeError):
        files.write_text(path, "x" * 100000 + "\ud800" + "y" * 10)
    assert path.read_text() == "old\n"
    assert _listing(tmp_path) == ["filter.json"]


@pytest.mark.parametrize("stage", ["fsync", "replace"])
def test_refusal_keeps_the_old_file_and_no_temporary_file(tmp_path, monkeypatch, stage):
    path = tmp_path / "predict.json"
    path.write_text("old\n")

    def refuse(*arguments):
        raise OSError(5, "Input/output error")

    monkeypatch.setattr(files.os, stage, refuse)
    with pytest.raises(OSError, match="Input/output error"):
        files.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert _listing(tmp_path) == ["predict.json"]


def test_kill_before_the_rename_keeps_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "study.json"
    path.write_text("old\n")

    def interrupt(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(files.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        files.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert _listing(tmp_path) == ["study.json"]


def test_sigkill_during_the_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "filter.json"
    path.write_text("old\n")
    ready = tmp_path / "ready"

    # the child stops for good between the write and the rename
    child = subprocess.Popen([sys.executable, "-c", f"""
import os, time
from pathlib import Path
from microsizer import files
def hold(descriptor):
    Path({str(ready)!r}).write_text("")
    time.sleep(60)
os.fsync = hold
files.write_text({str(path)!r}, "new\\n" * 100000)
"""], cwd=ROOT)
    try:
        for _ in range(500):
            if ready.exists():
                break
            time.sleep(0.02)
        assert ready.exists()
    finally:
        child.send_signal(signal.SIGKILL)
        child.wait()
    assert path.read_text() == "old\n"

    # the killed writer leaves its temporary file, and the next write clears it
    left = set(_listing(tmp_path)) - {"filter.json", "ready"}
    assert len(left) == 1 and left.pop().startswith(f".filter.json.{child.pid}.")
    files.write_text(path, "newer\n")
    assert path.read_text() == "newer\n"
    assert _listing(tmp_path) == ["filter.json", "ready"]


def test_temporary_file_error_names_the_target(tmp_path, monkeypatch):
    path = tmp_path / "crossings.toml"
    original = os.fsync

    def refuse(descriptor):
        original(descriptor)
        raise OSError(28, "No space left on device", str(next(tmp_path.glob(".crossings*"))))

    monkeypatch.setattr(files.os, "fsync", refuse)
    with pytest.raises(OSError) as error:
        files.write_text(path, "new\n")
    assert error.value.filename == str(path)
    assert error.value.strerror == "No space left on device"
    assert _listing(tmp_path) == []


# -----------------------------------------------------------------------------
# Folders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("blocker", ["build", "build/layout"])
def test_file_in_place_of_a_folder_is_named(tmp_path, blocker):
    (tmp_path / blocker).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocker).write_text("kept\n")
    with pytest.raises(NotADirectoryError) as error:
        files.folder(tmp_path / "build" / "layout")
    assert error.value.filename == str(tmp_path / blocker)
    assert error.value.strerror == "expected a folder, found a file"
    with pytest.raises(NotADirectoryError):
        files.write_text(tmp_path / "build" / "layout" / "ppf8_filter.gds", "")
    assert (tmp_path / blocker).read_text() == "kept\n"
    assert _listing(tmp_path) == ["build"]


def test_folder_is_made_once_and_then_kept(tmp_path):
    made = files.folder(tmp_path / "build" / "netlist")
    assert made.is_dir()
    (made / "ppf8_filter.spice").write_text("kept\n")
    assert files.folder(made) == made
    assert (made / "ppf8_filter.spice").read_text() == "kept\n"
    assert files.check_folder(tmp_path / "build" / "absent") == tmp_path / "build" / "absent"
    assert not (tmp_path / "build" / "absent").exists()


# -----------------------------------------------------------------------------
# Leftovers
# -----------------------------------------------------------------------------

def test_stale_picks_only_ended_owners(tmp_path, ended_pid):
    names = {
        f".predict.json.{ended_pid}.0a1b2c3d.tmp": True,
        ".predict.json.0a1b2c3d.tmp": True,
        f".predict.json.{os.getpid()}.4e5f6a7b.tmp": False,
        f".predict.json.{os.getppid()}.8c9d0e1f.tmp": False,
        f".filter.json.{ended_pid}.0a1b2c3d.tmp": False,
        "predict.json": False,
    }
    for name in names:
        (tmp_path / name).write_text("part\n")
    found = [path.name for path in files.stale(tmp_path, ".predict.json.")]
    assert found == sorted(name for name, picked in names.items() if picked)


def test_write_leaves_a_live_writers_temporary_file(tmp_path):
    live = tmp_path / f".predict.json.{os.getppid()}.4e5f6a7b.tmp"
    live.write_text("part\n")
    files.write_text(tmp_path / "predict.json", "[]\n")
    assert live.is_file()


@pytest.mark.parametrize("name, prefix, expected", [
    (".ppf8_filter.1234.abcd", ".ppf8_filter.", 1234),
    (".ppf8_filter.abcd", ".ppf8_filter.", None),
    (".ppf8_filter.", ".ppf8_filter.", None),
    (".other.1234.abcd", ".ppf8_filter.", None),
])
def test_owner_reads_the_process_id(name, prefix, expected):
    assert files.owner(name, prefix) == expected


def test_alive_tells_a_running_process_from_an_ended_one(ended_pid):
    assert files.alive(os.getpid())
    assert not files.alive(ended_pid)
    assert not files.alive(None)
