# ------------------------------------------------------------------------
# test_loopdeck_snapshot.py   merged start states of the transistor decks
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopdeck
from loopdeck import BenchError


def write_raw(path, values):
    """An ASCII raw file of one point, as ngspice writes it."""
    names = ["time"] + [f"v({name})" for name in values]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", "0\t0.000000e+00"] + [f"\t{value:.6e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


def test_floor_starts_at_the_quiet_bias_line(tmp_path):
    write_raw(tmp_path / "running.raw", {"xtop.xring.floor_gate": 0.003, "xtop.xring.a1": 0.2,
                                         "xtop.ibn_ring": 0.41, "xtop.vctrl": 0.0})
    write_raw(tmp_path / "quiet0.raw", {"xtop.ibn_ring": 0.5705, "xtop.vctrl": 0.85})

    snapshot = loopdeck.load_snapshots(tmp_path, 1)[0]

    assert snapshot["xtop.xring.floor_gate"] == pytest.approx(0.5705)
    assert snapshot["xtop.ibn_ring"] == pytest.approx(0.41)
    assert snapshot["xtop.xring.a1"] == pytest.approx(0.2)
    assert snapshot["xtop.vctrl"] == pytest.approx(0.85)


def test_quiet_run_without_bias_line_fails(tmp_path):
    write_raw(tmp_path / "running.raw", {"xtop.xring.floor_gate": 0.003, "xtop.ibn_ring": 0.41})
    write_raw(tmp_path / "quiet0.raw", {"xtop.vctrl": 0.85})

    with pytest.raises(BenchError, match="ibn_ring"):
        loopdeck.load_snapshots(tmp_path, 1)


def test_missing_quiet_run_fails(tmp_path):
    write_raw(tmp_path / "running.raw", {"xtop.ibn_ring": 0.41})

    with pytest.raises(BenchError, match="missing"):
        loopdeck.load_snapshots(tmp_path, 1)
