"""Tests of the finger merge for the extracted drivers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Two fingers of one NMOS, the second drawn the other way round, one PMOS alone, a NMOS finger of the
# same size on another gate, a capacitor and a resistor.
NETLIST = f"""* cell, extracted by Magic
.subckt cell a y vdd vss
X0 y a vss vss {NFET} ad=1 pd=6 as=2 ps=12 w=5 l=0.5
X1 vss a y vss {NFET} ad=3 pd=10 as=0.5 ps=4 w=5 l=0.5
X2 y a vdd vdd {PFET} ad=1.5 pd=7 as=1.5 ps=7 w=4 l=0.5
X3 y b vss vss {NFET} ad=1 pd=6 as=1 ps=6 w=5 l=0.5
X4 b vss sky130_fd_pr__res_high_po_0p35 l=180
Cw0 y vss 1.5e-15
.ends cell
"""


def transistors(lines):
    return [line.split() for line in lines if merge_fingers.is_transistor(line)]


def params(tokens):
    return dict((token.split("=")[0], float(token.split("=")[1])) for token in tokens[6:])


def test_fingers_become_one_instance_with_m():
    devices = transistors(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert len(devices) == 3
    first = devices[0]
    assert first[1:6] == ["y", "a", "vss", "vss", NFET]
    values = params(first)
    assert values["m"] == 2 and values["w"] == 5 and values["l"] == 0.5
    # the reversed finger's drain (ad=3) belongs to vss, the first finger's source
    assert values["ad"] == pytest.approx((1 + 0.5) / 2)
    assert values["as"] == pytest.approx((2 + 3) / 2)
    assert values["pd"] == pytest.approx((6 + 4) / 2)
    assert values["ps"] == pytest.approx((12 + 10) / 2)


def test_total_junction_is_kept():
    devices = transistors(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    total = sum(params(d)["ad"] * params(d)["m"] + params(d)["as"] * params(d)["m"] for d in devices)
    assert total == pytest.approx(1 + 2 + 3 + 0.5 + 1.5 + 1.5 + 1 + 1)


def test_other_gate_or_type_is_not_merged():
    devices = transistors(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert [d[2] for d in devices] == ["a", "a", "b"]
    assert [params(d)["m"] for d in devices] == [2, 1, 1]
    assert devices[1][5] == PFET


def test_other_lines_pass_through():
    out = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert "Cw0 y vss 1.5e-15\n" in out
    assert f"X4 b vss sky130_fd_pr__res_high_po_0p35 l=180\n" in out
    assert out[1].startswith(".subckt cell a y vdd vss")
    assert out[-1].startswith(".ends")


def test_garbled_transistor_fails():
    garbled = NETLIST.replace("ad=3 pd=10", "ad=three pd=10")
    with pytest.raises(merge_fingers.NetlistError, match="ad has no number"):
        merge_fingers.merge(garbled.splitlines(keepends=True))


def test_missing_junction_fails():
    cut = NETLIST.replace(" ps=7 w=4", " w=4")
    with pytest.raises(merge_fingers.NetlistError, match="ps is missing"):
        merge_fingers.merge(cut.splitlines(keepends=True))


def test_netlist_without_subckt_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no .subckt"):
        merge_fingers.merge(NETLIST.splitlines(keepends=True)[2:])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_its_source(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith(f"* {tmp_path / 'out.spice'}: written by scripts/merge_fingers.py")
    assert "3 transistors from 4 fingers" in result.stdout
