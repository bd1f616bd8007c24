"""Tests of the crossings record."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_report  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay | at most 40 | 28.4 | ns | slow_cold vcoil=5 | 20.1 | 28.4 | met on the schematic |
| margin | at least 45 | 31.0 | deg | slow_cold | 31.0 | 31.0 | missed on the schematic |
"""
VALUES = "row,where,value,unit,netlist\nturn_on,slow_cold vcoil=4,20.1,ns,schematic\nturn_on,slow_cold vcoil=5,28.4,ns,schematic\nloop,slow_cold,31.0,deg,schematic\n"


def write_run(folder, table=TABLE, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)


def test_rows_in_order(tmp_path):
    write_run(tmp_path)
    rows = crossings_report.read_run(tmp_path)
    assert [row[0] for row in rows] == ["turn_on", "loop"]
    assert rows[0][2] == "28.4" and rows[1][4].startswith("missed")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings_report.read_run(tmp_path / "absent")


def test_count_mismatch_fails(tmp_path):
    write_run(tmp_path, values="row,where,value,unit,netlist\nturn_on,a,1,ns,schematic\n")
    with pytest.raises(ValueError):
        crossings_report.read_run(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, table=TABLE.replace("| Row |", "| Name |"))
    with pytest.raises(ValueError):
        crossings_report.read_run(tmp_path)


def test_record_counts_misses_and_failed_runs(tmp_path):
    write_run(tmp_path / "turn_on-slow_cold")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/crossings_report.py"), str(tmp_path), "abc123",
                           "turn_on", "--", "slow_cold", "fast_hot_low"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "2 rows missed or did not run, and 0 stretch rows" in done.stdout
    assert "| turn_on | fast_hot_low | (run failed, see its log)" in done.stdout
    assert "commit abc123" in done.stdout


def test_stretch_misses_counted_apart(tmp_path):
    write_run(tmp_path / "turn_on-slow_cold", table=TABLE.replace("missed on the schematic", "missed on the schematic (stretch)"))
    done = subprocess.run([sys.executable, str(ROOT / "scripts/crossings_report.py"), str(tmp_path), "abc123",
                           "turn_on", "--", "slow_cold"], capture_output=True, text=True)
    assert "0 rows missed or did not run, and 1 stretch rows" in done.stdout
