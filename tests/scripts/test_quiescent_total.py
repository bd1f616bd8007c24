"""Tests of the quiescent power sum."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import quiescent_total  # noqa: E402


def run(tmp_path, log, estimate):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "estimate.txt").write_text(estimate)
    return subprocess.run([sys.executable, str(ROOT / "scripts/quiescent_total.py"), str(tmp_path), str(tmp_path / "estimate.txt")],
                          capture_output=True, text=True)


def test_known_sum(tmp_path):
    done = run(tmp_path, "analog_uw           =  8.500000e+01\n", "25.0\n")
    assert done.returncode == 0
    assert "power_uw = 110.000" in done.stdout
    assert "sequencer_uw = 25.000" in done.stdout


def test_last_value_wins():
    assert quiescent_total.read_figure("analog_uw = 1.0\nanalog_uw = 2.0e1\n", "analog_uw") == 20.0


def test_sum_is_not_scaled():
    analog, power = quiescent_total.total("analog_uw = 40\n", 60.0)
    assert (analog, power) == (40.0, 100.0)


def test_missing_log(tmp_path):
    (tmp_path / "estimate.txt").write_text("25\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/quiescent_total.py"), str(tmp_path), str(tmp_path / "estimate.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_missing_figure(tmp_path):
    assert run(tmp_path, "quiescent run\n", "25\n").returncode != 0


def test_garbled_figure(tmp_path):
    assert run(tmp_path, "analog_uw = failed\n", "25\n").returncode != 0


def test_garbled_estimate(tmp_path):
    assert run(tmp_path, "analog_uw = 85\n", "about 25\n").returncode != 0


def test_negative_draw_fails():
    with pytest.raises(ValueError):
        quiescent_total.total("analog_uw = -5\n", 25.0)
