"""Tests of the schematic names given to extracted transistors."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import name_devices  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

SCHEMATIC = f"""* cell
.subckt cell a b y vdd vss
xp_tail tail g vdd vdd {PFET} w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5  $ the tail
xn_pair y a tail vss {NFET} w=10 l=0.5 nf=1 ad=5 as=5 pd=21 ps=21  $ split in two units
xn_one y b vss vss {NFET} w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xn_two y b vss vss {NFET} w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends cell
.subckt other a vss
xp_tail a a vss vss {NFET} w=7 l=7
.ends other
"""

EXTRACTED = f"""* cell, extracted by Magic
.subckt cell a b y vdd vss
X0 vdd g tail vdd {PFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 y a tail vss {NFET} ad=1 pd=6 as=1 ps=6 w=5 l=0.5
X2 tail a y vss {NFET} ad=1 pd=6 as=1 ps=6 w=5 l=0.5
X3 y b vss vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 vss b y vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 y vss 1e-15
.ends cell
"""


def run(schematic=SCHEMATIC, extracted=EXTRACTED):
    return name_devices.rename(schematic.splitlines(keepends=True), extracted.splitlines(keepends=True))


def test_unique_device_takes_its_name():
    out, count = run()
    assert count == 1
    assert out[2].split()[:6] == ["xp_tail", "vdd", "g", "tail", "vdd", PFET]


def test_split_and_twin_devices_keep_their_numbers():
    out, _ = run()
    assert [line.split()[0] for line in out[3:7]] == ["X1", "X2", "X3", "X4"]


def test_other_lines_pass_through():
    out, _ = run()
    assert out[0] == "* cell, extracted by Magic\n"
    assert "Cw0 y vss 1e-15\n" in out
    assert out[-1] == ".ends cell\n"


def test_size_must_match():
    out, count = run(extracted=EXTRACTED.replace("w=2 l=2", "w=4 l=2"))
    assert count == 0
    assert out[2].startswith("X0 ")


def test_missing_cell_in_schematic_fails():
    with pytest.raises(name_devices.NetlistError, match="no .subckt cell"):
        run(schematic=SCHEMATIC.replace(".subckt cell", ".subckt lost"))


def test_garbled_size_fails():
    with pytest.raises(name_devices.NetlistError, match="has no number"):
        run(extracted=EXTRACTED.replace("w=2 l=2", "w=two l=2"))


def test_missing_file_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "name_devices.py"), str(tmp_path / "none.sp"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.sp" in result.stderr
    assert not (tmp_path / "out.spice").exists()
