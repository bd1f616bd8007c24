"""Tests of the record of the runs outside CI."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import long_runs_report  # noqa: E402


def test_figures_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("well_charge_nc      =  4.500000e-02\nshortest_ns = 2.0e2\n")
    rows, missing = long_runs_report.collect([f"ff 5.0 V:{log}:well_charge_nc,shortest_ns"])
    assert rows == [("ff 5.0 V", "well_charge_nc", "0.045"), ("ff 5.0 V", "shortest_ns", "200")]
    assert missing == 0


def test_absent_figure_and_log_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("own_fill_s = garbled\n")
    rows, missing = long_runs_report.collect([f"ss:{log}:own_fill_s", f"tt:{tmp_path / 'none.log'}:v_3v6"])
    assert missing == 2
    assert rows[0][2] == "not printed" and rows[1][2] == "run failed, no log"


def test_bad_entry_fails():
    with pytest.raises(ValueError):
        long_runs_report.collect(["no figures here"])


def test_exit_status(tmp_path):
    about = tmp_path / "about.txt"
    about.write_text("About.")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/long_runs_report.py"), "Title", str(about),
                           f"tt:{tmp_path / 'none.log'}:v_3v6"], capture_output=True, text=True,
                          cwd=ROOT / "scripts")
    assert done.returncode == 1
    assert "| tt | v_3v6 | run failed, no log |" in done.stdout
