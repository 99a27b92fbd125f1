# -----------------------------------------------------------------------------
# test_gmid_ramp_ac.py  Reader of the ramp against AC bench
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from microsizer.kit import gmid

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("gmid_ramp_ac", ROOT / "benches" / "gmid_ramp_ac.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

SWEEP = gmid.Sweep(lengths=(0.15,), vgs=(0.5, 0.7, 0.1), vds=(0.9, 0.9, 0.1), vsb=(0.0,))
CURRENTS = ["i(vqn0b0d0)", "i(vqp0b0d0)"]
HEADER = " frequency gate imag(i(vqn0b0d0))/6283185.3 imag(i(vqp0b0d0))/6283185.3"


def _data(tmp_path, rows):
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{HEADER}\n 1e6 {row}\n" for row in rows))
    return path


def test_gate_currents_read_as_cgg(tmp_path):
    path = _data(tmp_path, ["0.5 -4e-15 3e-15", "0.6 -5e-15 4e-15", "0.7 -6e-15 5e-15"])
    frame = BENCH.read_ac(path, SWEEP, CURRENTS)
    nfet = frame[frame["label"] == "n0b0d0"]["cgg"].tolist()
    pfet = frame[frame["label"] == "p0b0d0"]["cgg"].tolist()
    assert nfet == pytest.approx([4e-15, 5e-15, 6e-15])
    assert pfet == pytest.approx([3e-15, 4e-15, 5e-15])


@pytest.mark.parametrize("rows, message", [
    (["0.5 -4e-15 3e-15", "0.6 -5e-15 4e-15"], "2 AC runs of 4 columns, expected 3 of 4"),
    (["0.5 -4e-15 3e-15", "0.6 -5e-15 4e-15", "0.8 -6e-15 5e-15"], "AC runs of"),
    (["0.5 -4e-15", "0.6 -5e-15", "0.7 -6e-15"], "unparsed values"),
    (["0.5 -4e-15 3e-15", "0.6 -5e-15 x", "0.7 -6e-15 5e-15"], "unparsed values"),
])
def test_short_or_shifted_runs_fail(tmp_path, rows, message):
    with pytest.raises(gmid.GmidError, match=message):
        BENCH.read_ac(_data(tmp_path, rows), SWEEP, CURRENTS)


def test_missing_data_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="wrote no data"):
        BENCH.read_ac(tmp_path / "ac.txt", SWEEP, CURRENTS)
