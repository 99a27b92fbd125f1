# -----------------------------------------------------------------------------
# test_cli.py  Command line of the sizing flow
# -----------------------------------------------------------------------------

import shutil
from pathlib import Path

from microsizer import cli

ROOT = Path(__file__).resolve().parents[1]


def _project(tmp_path, edit=None):
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff" / "ppf8.limits.toml", tmp_path / "signoff")
    text = (ROOT / "specs" / "ppf8.toml").read_text()
    (tmp_path / "specs" / "ppf8.toml").write_text(edit(text) if edit else text)


def test_bad_field_stops_and_writes_nothing(tmp_path, capsys, monkeypatch):
    _project(tmp_path, lambda text: text.replace("stage_ratio      = 2.0", "stage_ratio      = 20.0"))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["filter", "specs/ppf8.toml"]) == 1
    assert "filter.stage_ratio" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_wrong_kit_stops(tmp_path, capsys, monkeypatch):
    _project(tmp_path, lambda text: text.replace('kit      = "sky130"', 'kit      = "nokit"'))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["spec", "specs/ppf8.toml"]) == 1
    assert "block.kit" in capsys.readouterr().err


def test_schematic_without_sizing_fails(tmp_path, capsys, monkeypatch):
    _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["schematic", "specs/ppf8.toml"]) == 1
    assert "not found" in capsys.readouterr().err
