# -----------------------------------------------------------------------------
# test_gmidplot.py  Plots of the gm/ID tables
# -----------------------------------------------------------------------------

import subprocess
import sys

import pandas as pd
import pytest
from PIL import Image

from microsizer.kit import gmid, gmidplot

SIGNATURE = b"\x89PNG\r\n\x1a\n"
SWEEP = gmid.Sweep(lengths=(0.15, 0.5, 1.0), vgs=(0.0, 1.8, 0.05), vds=(0.9, 0.9, 0.1))


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmidplot")
    frame = gmid.run_sweep("tt", 27.0, SWEEP, folder / "run")
    path = gmid.write_table(folder / "tt.csv", frame,
                            gmid.table_header("tt", "tt", 27.0, SWEEP, "sky130A"))
    return gmid.read_table(path)


def test_writes_one_png_per_device(table, tmp_path):
    paths = gmidplot.write([table], tmp_path / "plots")

    assert paths == [tmp_path / "plots" / "gmid_nfet.png", tmp_path / "plots" / "gmid_pfet.png"]
    for path in paths:
        assert path.read_bytes()[:8] == SIGNATURE
        assert path.stat().st_size < 150_000
        with Image.open(path) as image:
            assert image.format == "PNG"
            assert image.text["Description"] == gmidplot.DESCRIPTION
    assert gmidplot.DESCRIPTION.startswith("written by microsizer gmid")


def test_no_tables_fail(tmp_path):
    with pytest.raises(gmid.GmidError, match="no tables"):
        gmidplot.write([], tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_length_fails_and_writes_nothing(table, tmp_path):
    with pytest.raises(gmid.GmidError, match="L=0.18"):
        gmidplot.write([table], tmp_path / "plots", lengths=(0.15, 0.18))
    assert not (tmp_path / "plots").exists()


def test_missing_vds_fails(table, tmp_path):
    with pytest.raises(gmid.GmidError, match="VDS 1.2 V"):
        gmidplot.write([table], tmp_path / "plots", vds=1.2)


def test_import_leaves_matplotlib_out():
    code = "import sys, microsizer.kit.gmidplot; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0
