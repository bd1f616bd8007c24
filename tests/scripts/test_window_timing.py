"""Tests of the rail switch window timing."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import window_timing  # noqa: E402

SCRIPT = ROOT / "scripts" / "window_timing.py"
LEVELS = (0.6, 1.2, 1.8, 2.4, 3.0, 3.6)
SUPPLY = 3.6
EDGE = 0.2

# Coil shapes in ns and V, 10 mV/ns from 100 ns
RISE = [(0, 0.0), (100, 0.0), (500, 4.0)]
FALL = [(0, 4.0), (100, 4.0), (500, 0.0)]
LOW = [(0, 0.0)]
HIGH = [(0, 1.8)]


# Columns as the deck writes them
NAMES = (["time", "v(coil)"] + [f"v(rail_{rail})" for rail in window_timing.RAILS]
         + [f"v(xdut.xrails.gate_{side}{number})" for side in "np" for number in range(6)]
         + ["v(xdut.dir)", "v(xdut.arm)", "v(vdd)"])


def rising(level):
    return 100 + 100 * level


def falling(level):
    return 100 + 100 * (4 - level)


def pwl(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if when <= end:
            return low + (high - low) * (when - start) / (end - start)
    return points[-1][1]


def write_table(path, coil, closes, direction=LOW, length=200, arm=HIGH):
    """Write a wrdata table, times in ns, each close given as (rail number, "n" or "p", time) and
    opened length ns later; arm is high throughout unless given."""
    gates = {}
    for number, side, when in closes:
        idle, shut = (0.0, SUPPLY) if side == "n" else (SUPPLY, 0.0)
        gates[side, number] = [(when - EDGE / 2, idle), (when + EDGE / 2, shut),
                               (when + length - EDGE / 2, shut), (when + length + EDGE / 2, idle)]
    end = max([point[0] for point in coil + direction + arm] + [close[2] for close in closes]) + 100

    # sample every 1 ns and at every corner, so the table holds the shapes exactly
    marks = {float(step) for step in range(int(end) + 1)}
    for points in [coil, direction, arm, *gates.values()]:
        marks.update(round(point[0], 6) for point in points)

    rows = [" ".join(NAMES)]
    for when in sorted(marks):
        values = [when * 1e-9, pwl(coil, when), *LEVELS]
        for side in "np":
            idle = 0.0 if side == "n" else SUPPLY
            values += [pwl(gates.get((side, number), [(0, idle)]), when) for number in range(6)]
        values += [pwl(direction, when), pwl(arm, when), 1.8]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def timed(tmp_path, coil, closes, direction=LOW, start=0.0, arm=HIGH):
    table = window_timing.read_table(write_table(tmp_path / "windows.txt", coil, closes, direction, arm=arm))
    return window_timing.measure(table, start)


def figures(results):
    return dict(window_timing.summary(results))


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("number, side", [(2, "n"), (5, "p")])
def test_fill_after_rising_crossing(tmp_path, number, side):
    results = timed(tmp_path, RISE, [(number, side, rising(LEVELS[number]) + 30)])
    assert len(results) == 1
    close, rail, kind, delay = results[0]
    assert (rail, kind) == (window_timing.RAILS[number], "fill")
    assert close == pytest.approx((rising(LEVELS[number]) + 30) * 1e-9, abs=0.2e-9)
    assert delay == pytest.approx(30e-9, abs=1e-9)
    assert figures(results)["fill_abs_ns"] == pytest.approx(30, abs=1)


def test_bleed_after_falling_crossing(tmp_path):
    results = timed(tmp_path, FALL, [(2, "n", falling(1.8) + 25)], HIGH)
    assert [result[1:3] for result in results] == [("1v8", "bleed")]
    assert results[0][3] == pytest.approx(25e-9, abs=1e-9)
    assert figures(results)["bleed_abs_ns"] == pytest.approx(25, abs=1)
    assert "fill_abs_ns" not in figures(results)


@pytest.mark.parametrize("coil, direction, crossing", [(RISE, LOW, rising(1.8)), (FALL, HIGH, falling(1.8))])
def test_early_close_uses_coil_slope(tmp_path, coil, direction, crossing):
    results = timed(tmp_path, coil, [(2, "n", crossing - 20)], direction)
    assert results[0][3] == pytest.approx(-20e-9, abs=1e-9)
    assert figures(results)["delay_abs_ns"] == pytest.approx(20, abs=1)
    assert figures(results)["uncrossed"] == 0


@pytest.mark.parametrize("coil, direction, kind, crossing",
                         [(RISE, HIGH, "bleed", rising(1.8)), (FALL, LOW, "fill", falling(1.8))])
def test_crossing_the_wrong_way_is_not_timed(tmp_path, coil, direction, kind, crossing):
    results = timed(tmp_path, coil, [(2, "n", crossing + 30)], direction)
    assert results[0][2] == kind
    assert results[0][3] is None
    assert figures(results)["uncrossed"] == 1


@pytest.mark.parametrize("first, second", [(50, 10), (10, 50)])
def test_larger_delay_wins_in_either_order(tmp_path, first, second):
    results = timed(tmp_path, RISE, [(1, "n", rising(1.2) + first), (3, "n", rising(2.4) + second)])
    assert [result[1] for result in results] == ["1v2", "2v4"]
    assert results[0][3] == pytest.approx(first * 1e-9, abs=1e-9)
    assert results[1][3] == pytest.approx(second * 1e-9, abs=1e-9)
    assert figures(results)["delay_abs_ns"] == pytest.approx(50, abs=1)


def test_fill_and_bleed_are_kept_apart(tmp_path):
    coil = RISE + [(2000, 4.0), (2400, 0.0)]
    direction = [(0, 0.0), (800, 0.0), (800.5, 1.8)]
    results = timed(tmp_path, coil, [(1, "n", rising(1.2) + 40), (4, "n", 2100 + 15)], direction)
    assert [result[1:3] for result in results] == [("1v2", "fill"), ("3v0", "bleed")]
    summary = figures(results)
    assert (summary["fills"], summary["bleeds"]) == (1, 1)
    assert summary["fill_abs_ns"] == pytest.approx(40, abs=1)
    assert summary["bleed_abs_ns"] == pytest.approx(15, abs=1)
    assert summary["delay_abs_ns"] == pytest.approx(40, abs=1)


def test_start_up_window_is_left_out(tmp_path):
    # dir turned over every 100 ns up to the second close, as in a start-up timed window
    toggles = [(0, 0.0), (1500, 0.0)]
    for step in range(1, 6):
        toggles += [(1500 + 100 * step, toggles[-1][1]), (1500.5 + 100 * step, 1.8 - toggles[-1][1])]
    closes = [(1, "n", rising(1.2) + 40), (3, "n", 2010)]
    results = timed(tmp_path, RISE, closes, toggles)
    assert [result[1:3] for result in results] == [("1v2", "fill"), ("2v4", "timed")]
    summary = figures(results)
    assert (summary["windows"], summary["timed_windows"], summary["uncrossed"]) == (1, 1, 0)
    assert summary["delay_abs_ns"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("gap, kind", [(20, "timed"), (140, "timed"), (160, "fill"), (2000, "fill")])
def test_close_soon_after_arm_is_timed(tmp_path, gap, kind):
    # a timed window with the comparator already high closes with arm, and dir stays put
    arm = [(0, 0.0), (2500 - gap, 0.0), (2500.5 - gap, 1.8)]
    results = timed(tmp_path, RISE, [(0, "n", 2500)], arm=arm)
    assert [result[1:3] for result in results] == [("0v6", kind)]
    if kind == "timed":
        with pytest.raises(ValueError, match="no window fired"):
            window_timing.summary(results)
    else:
        assert figures(results)["timed_windows"] == 0


def test_dir_turned_inside_a_fired_window_is_timed(tmp_path):
    # in the start-up mode a fired window's dir turns over in each period after the close
    toggles = [(0, 0.0), (200, 0.0), (200.5, 1.8)]
    for step in range(1, 4):
        toggles += [(2240 + 100 * step, toggles[-1][1]), (2240.5 + 100 * step, 1.8 - toggles[-1][1])]
    results = timed(tmp_path, RISE + [(2000, 4.0), (2400, 0.0)], [(2, "n", 2220 + 20)], toggles)
    assert [result[1:3] for result in results] == [("1v8", "bleed")]
    assert results[0][3] == pytest.approx(20e-9, abs=1e-9)


def test_bleed_whose_dir_falls_at_its_open_is_timed(tmp_path):
    # dir falls with arm 10 ns before the switch opens
    direction = [(0, 0.0), (200, 0.0), (200.5, 1.8), (2430, 1.8), (2430.5, 0.0)]
    results = timed(tmp_path, RISE + [(2000, 4.0), (2400, 0.0)], [(2, "n", 2220 + 20)], direction)
    assert [result[1:3] for result in results] == [("1v8", "bleed")]
    assert results[0][3] == pytest.approx(20e-9, abs=1e-9)


def test_dir_set_long_before_is_timed(tmp_path):
    direction = [(0, 0.0), (200, 0.0), (200.5, 1.8)]
    results = timed(tmp_path, RISE + [(2000, 4.0), (2400, 0.0)], [(2, "n", 2200 + 20)], direction)
    assert [result[1:3] for result in results] == [("1v8", "bleed")]
    assert figures(results)["timed_windows"] == 0


def test_only_start_up_windows_fail(tmp_path):
    toggles = [(0, 0.0), (1000, 0.0), (1000.5, 1.8), (1100, 1.8), (1100.5, 0.0)]
    results = timed(tmp_path, RISE, [(3, "n", 1150)], toggles)
    with pytest.raises(ValueError, match="no window fired"):
        window_timing.summary(results)


@pytest.mark.parametrize("gap, delay", [(3900, 3900e-9), (4100, None)])
def test_close_long_after_crossing(tmp_path, gap, delay):
    results = timed(tmp_path, RISE, [(2, "n", rising(1.8) + gap)])
    summary = figures(results)
    if delay is None:
        assert results[0][3] is None
        assert summary["uncrossed"] == 1 and "fill_abs_ns" not in summary
        assert summary["delay_abs_ns"] == pytest.approx(4000, abs=1)
    else:
        assert results[0][3] == pytest.approx(delay, abs=1e-9)
        assert summary["uncrossed"] == 0
        assert summary["delay_abs_ns"] == pytest.approx(3900, abs=1)


def test_windows_before_start_are_left_out(tmp_path):
    results = timed(tmp_path, RISE, [(1, "n", rising(1.2) + 10), (3, "n", rising(2.4) + 50)], start=300e-9)
    assert [result[1] for result in results] == ["2v4"]
    assert figures(results)["delay_abs_ns"] == pytest.approx(50, abs=1)


def test_command_reads_signoff_dir_and_start(tmp_path):
    write_table(tmp_path / "windows.txt", RISE, [(1, "n", rising(1.2) + 10), (3, "n", rising(2.4) + 50)])
    done = run("--from", "300e-9", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "rail_2v4 fill, +50.0 ns" in done.stdout
    assert "rail_1v2" not in done.stdout
    assert "windows = 1\n" in done.stdout and "uncrossed = 0\n" in done.stdout


def test_repeated_breakpoint_is_accepted(tmp_path):
    path = write_table(tmp_path / "windows.txt", RISE, [(2, "n", rising(1.8) + 30)])
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + [row for row in rows for _ in range(2)]) + "\n")
    table = window_timing.read_table(path)
    assert len(table["time"]) == len(rows)
    assert window_timing.measure(table, 0.0)[0][3] == pytest.approx(30e-9, abs=1e-9)


def test_time_running_backwards_fails(tmp_path):
    path = write_table(tmp_path / "windows.txt", RISE, [(2, "n", rising(1.8) + 30)])
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="backwards"):
        window_timing.read_table(path)


@pytest.mark.parametrize("fault, message", [
    ("missing file", "windows.txt"),
    ("garbled row", "not a row of numbers"),
    ("short row", "fields for"),
    ("missing column", "xdut.dir"),
    ("missing arm", "xdut.arm"),
    ("no window", "no window"),
])
def test_bad_table_fails(tmp_path, fault, message):
    closes = [] if fault == "no window" else [(2, "n", rising(1.8) + 30)]
    path = write_table(tmp_path / "windows.txt", RISE, closes)
    lines = [line.split() for line in path.read_text().splitlines()]

    # damage the table
    if fault == "garbled row":
        lines[5][1] = "open"
    elif fault == "short row":
        lines[5].pop()
    elif fault in ("missing column", "missing arm"):
        position = lines[0].index("v(" + message + ")")
        lines = [fields[:position] + fields[position + 1:] for fields in lines]
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    if fault == "missing file":
        path.unlink()

    done = run(path)
    assert done.returncode != 0
    assert done.stderr.startswith("error:")
    assert message in done.stderr


# Charge of rail_3v6's fills

def write_charge_table(path, windows, into, direction=LOW, end=None):
    """Write a table with rail_3v6's gate_n closed over each (close, open) window in ns and the
    current into rail_3v6 given as points in ns and A; the coil sits at 0 V."""
    gate = [(0, 0.0)]
    for close, opened in windows:
        gate += [(close - EDGE / 2, 0.0), (close + EDGE / 2, SUPPLY)]
        if opened is not None:
            gate += [(opened - EDGE / 2, SUPPLY), (opened + EDGE / 2, 0.0)]
    end = end or max(point[0] for point in gate + into + direction) + 100
    marks = {float(step) for step in range(int(end) + 1)}
    for points in (gate, into, direction):
        marks.update(round(point[0], 6) for point in points)

    rows = [" ".join(NAMES + ["into_3v6"])]
    for when in sorted(mark for mark in marks if mark <= end):
        values = [when * 1e-9, 0.0, *LEVELS]
        values += [0.0] * 5 + [pwl(gate, when)] + [SUPPLY] * 6
        values += [pwl(direction, when), 1.8, 1.8, pwl(into, when)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def charged(tmp_path, windows, into, direction=LOW, start=0.0, end=None):
    path = write_charge_table(tmp_path / "windows.txt", windows, into, direction, end)
    return window_timing.fill_charges(window_timing.read_table(path), start)


def pulse(begin, finish, current):
    """A current step from begin to finish in ns, with 0.01 ns edges."""
    return [(begin - 0.01, 0.0), (begin, current), (finish, current), (finish + 0.01, 0.0)]


def test_fill_charge_known_answer(tmp_path):
    # 10 mA for 200 ns is 2 nC
    charges = charged(tmp_path, [(1000, 1200)], [(0, 0.0)] + pulse(1000, 1200, 10e-3) + [(3000, 0.0)])
    assert [close for close, _ in charges] == [pytest.approx(1000e-9, abs=0.2e-9)]
    assert charges[0][1] == pytest.approx(2e-9, rel=0.01)


def test_fill_charge_sign(tmp_path):
    charges = charged(tmp_path, [(1000, 1200)], [(0, 0.0)] + pulse(1000, 1200, -5e-3) + [(3000, 0.0)])
    assert charges[0][1] == pytest.approx(-1e-9, rel=0.01)


@pytest.mark.parametrize("tail, expected", [(10, 2.1e-9), (40, 2.2e-9)])
def test_fill_charge_counts_20_ns_after_open(tmp_path, tail, expected):
    charges = charged(tmp_path, [(1000, 1200)], [(0, 0.0)] + pulse(1000, 1200 + tail, 10e-3) + [(3000, 0.0)])
    assert charges[0][1] == pytest.approx(expected, rel=0.01)


def test_fill_charge_stops_at_next_close(tmp_path):
    into = [(0, 0.0)] + pulse(1000, 1300, 10e-3) + [(3000, 0.0)]
    charges = charged(tmp_path, [(1000, 1200), (1210, 1300)], into)
    assert charges[0][1] == pytest.approx(2.1e-9, rel=0.01)
    assert charges[1][1] == pytest.approx(0.9e-9, rel=0.01)


@pytest.mark.parametrize("first, second", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_smallest_fill_in_either_order(tmp_path, first, second):
    into = [(0, 0.0)] + pulse(1000, 1100, first) + pulse(2000, 2100, second) + [(3000, 0.0)]
    charges = charged(tmp_path, [(1000, 1100), (2000, 2100)], into)
    summary = dict(window_timing.charge_summary(charges))
    assert summary["fills_3v6"] == 2
    assert summary["fill_3v6_min_nc"] == pytest.approx(0.1, rel=0.01)


def test_bleeds_and_early_fills_are_not_counted(tmp_path):
    direction = [(0, 0.0), (1500, 0.0), (1500.5, 1.8)]
    into = [(0, 0.0)] + pulse(500, 600, 1e-3) + pulse(1000, 1100, 2e-3) + pulse(2000, 2100, -3e-3) + [(3000, 0.0)]
    charges = charged(tmp_path, [(500, 600), (1000, 1100), (2000, 2100)], into, direction, start=800e-9)
    assert len(charges) == 1
    assert charges[0][1] == pytest.approx(0.2e-9, rel=0.01)


def test_fill_still_closed_at_the_end(tmp_path):
    charges = charged(tmp_path, [(1000, None)], [(0, 0.0)] + pulse(1000, 1500, 1e-3), end=1500)
    assert charges == [(pytest.approx(1000e-9, abs=0.2e-9), None)]
    summary = dict(window_timing.charge_summary(charges))
    assert summary == {"fills_3v6": 0, "fills_3v6_uncounted": 1}


@pytest.mark.parametrize("close, counted", [(1000, True), (2200, False)])
def test_fill_near_the_end_is_not_counted(tmp_path, close, counted):
    # the table ends at 3100 ns; a fill that closes within 1 us of it is left out, though it opened
    into = [(0, 0.0)] + pulse(close, close + 200, 10e-3) + [(3000, 0.0)]
    charges = charged(tmp_path, [(close, close + 200)], into)
    assert (charges[0][1] is not None) == counted
    if counted:
        assert charges[0][1] == pytest.approx(2e-9, rel=0.01)


def test_command_prints_fill_charges(tmp_path):
    write_charge_table(tmp_path / "windows.txt", [(1000, 1200)], [(0, 0.0)] + pulse(1000, 1200, 10e-3) + [(3000, 0.0)])
    done = run("--charge-from", "0", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "rail_3v6 fill at 1.000 us: 2.000 nC" in done.stdout
    assert "fill_3v6_min_nc = 2\n" in done.stdout


def test_charge_without_its_column_fails(tmp_path):
    write_table(tmp_path / "windows.txt", RISE, [(5, "n", rising(3.6) + 20)])
    assert run(tmp_path / "windows.txt").returncode == 0
    done = run(tmp_path / "windows.txt", "--charge-from", "0")
    assert done.returncode != 0
    assert "into_3v6" in done.stderr
