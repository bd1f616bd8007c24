#!/usr/bin/env python3
"""Turn-on of every rail switch window in a whole-channel run, and the charge of rail_3v6's fills."""

import argparse
import math
import os
import sys
from pathlib import Path

RAILS = ("0v6", "1v2", "1v8", "2v4", "3v0", "3v6")
HALF_CYCLE = 4e-6
SLOPE_SPAN = 10e-9
FORCED_SPAN = 1e-6
# charge is counted from the close to 20 ns after the open, as the rail's current settles
SETTLE_SPAN = 20e-9
# windows last at most 800 ns, so a fill closed within 1 us of the run's end may be cut by it
END_SPAN = 1e-6
# a switch that closes within this time of arm's rise was closed by arm, not by the comparator
ARM_SPAN = 150e-9


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first line names no time column")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value is not finite")
        # ngspice writes a breakpoint twice
        if columns["time"] and values[0] == columns["time"][-1]:
            continue
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 3:
        raise ValueError(f"{path}: fewer than three time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    """A column by its plain net name, with or without ngspice's v(...)."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise ValueError(f"no column for {name}")


def zero_time(time, index, before, after):
    """Time at which a difference going from before to after passes zero between points index-1 and index."""
    if after == before:
        return time[index]
    return time[index - 1] + (time[index] - time[index - 1]) * (-before) / (after - before)


def value_at(time, values, when):
    """Linear interpolation of values at the time when."""
    if when <= time[0]:
        return values[0]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def is_closed(gate_n, gate_p, supply, index):
    """Whether the switch conducts at a point: gate_n above half of rail_3v6 or gate_p below it."""
    return gate_n[index] > supply[index] / 2 or gate_p[index] < supply[index] / 2


def opening(time, gate_n, gate_p, supply, index):
    """Index of the first open point from index on, or None if the switch stays closed to the end."""
    return next((position for position in range(index, len(time))
                 if not is_closed(gate_n, gate_p, supply, position)), None)


def closings(time, gate_n, gate_p, supply):
    """Index and time of each close: gate_n above half of rail_3v6 or gate_p below it."""
    found = []
    for index in range(1, len(time)):
        if is_closed(gate_n, gate_p, supply, index) and not is_closed(gate_n, gate_p, supply, index - 1):
            times = []
            for before, after in ((gate_n[index - 1] - supply[index - 1] / 2, gate_n[index] - supply[index] / 2),
                                  (supply[index - 1] / 2 - gate_p[index - 1], supply[index] / 2 - gate_p[index])):
                if after > 0:
                    times.append(time[index - 1] if before >= 0 else zero_time(time, index, before, after))
            found.append((index, min(times)))
    return found


def crossing_delay(time, difference, index, close, sign):
    """Signed time from the coil's crossing to the close, or None if no crossing is near.

    difference is coil minus rail, and sign is +1 for a fill (rising crossing) and -1 for a bleed
    (falling crossing). A close ahead of the crossing is timed against the crossing that the coil's
    slope over the last 10 ns would reach.
    """
    seen = [sign * value for value in difference]
    now = value_at(time, seen, close)
    earlier = value_at(time, seen, close - SLOPE_SPAN)
    slope = (now - earlier) / SLOPE_SPAN
    if now < 0 and slope > 0:
        return now / slope

    # last crossing toward the rail's far side within half a coil cycle
    position = index
    while position > 0 and time[position] > close - HALF_CYCLE:
        if seen[position] >= 0 > seen[position - 1]:
            crossed = zero_time(time, position, seen[position - 1], seen[position])
            if crossed <= close:
                return close - crossed
        position -= 1
    return None


def turned_over(time, direction, logic, index, close):
    """Whether dir changed level within 1 us before the close.

    The sequencer sets dir when it arms a fill or a bleed, microseconds ahead of the crossing, and
    turns it over every clock period only in the start-up mode's timed windows, which close a fixed
    time after the fall of phase whatever the comparator says.
    """
    level = direction[index - 1] > logic[index - 1] / 2
    position = index - 1
    while position > 0 and time[position] > close - FORCED_SPAN:
        if (direction[position - 1] > logic[position - 1] / 2) != level:
            return True
        position -= 1
    return False


def armed_at_close(time, arm, logic, index, close):
    """Whether arm rose within 150 ns before the close.

    A timed window, in the start-up mode or for a rail whose last arm never fired, is armed a fixed
    time after the fall of phase with dir set so that the driver sets at once, so its switch closes
    with arm whatever the comparator says. A fired window is armed microseconds ahead of its crossing.
    """
    position = index - 1
    while position >= 0 and time[position] > close - ARM_SPAN:
        if arm[position] < logic[position] / 2:
            return True
        position -= 1
    return False


def measure(table, start):
    time = table["time"]
    coil = column(table, "coil")
    supply = column(table, "rail_3v6")
    direction = column(table, "xdut.dir")
    logic = column(table, "vdd")
    arm = column(table, "xdut.arm")
    results = []
    for number, rail in enumerate(RAILS):
        level = column(table, f"rail_{rail}")
        gate_n = column(table, f"xdut.xrails.gate_n{number}")
        gate_p = column(table, f"xdut.xrails.gate_p{number}")
        difference = [c - r for c, r in zip(coil, level)]
        for index, close in closings(time, gate_n, gate_p, supply):
            if close < start:
                continue
            # a window closed by the sequencer's timing rather than by the comparator
            if turned_over(time, direction, logic, index, close) or armed_at_close(time, arm, logic, index, close):
                results.append((close, rail, "timed", None))
                continue
            bleed = direction[index - 1] > logic[index - 1] / 2
            delay = crossing_delay(time, difference, index, close, -1 if bleed else 1)
            results.append((close, rail, "bleed" if bleed else "fill", delay))
    return sorted(results)


def integral(time, values, begin, end):
    """Trapezoidal integral of values from begin to end, the ends interpolated."""
    inside = [index for index in range(len(time)) if begin < time[index] < end]
    points = [(begin, value_at(time, values, begin))]
    points += [(time[index], values[index]) for index in inside]
    points.append((end, value_at(time, values, end)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


def fill_charges(table, start):
    """Charge into rail_3v6 over each of its fills closed at or after start.

    The table's into_3v6 column is the current into the rail: its capacitor's current plus the
    bench's load. A fill's charge is counted from its close to 20 ns after its open, or to the next
    close if that comes first. Returns (close, charge) pairs, the charge None for a fill closed within
    1 us of the run's end or still closed at it, whose window the end may have cut.
    """
    time = table["time"]
    supply = column(table, "rail_3v6")
    gate_n = column(table, "xdut.xrails.gate_n5")
    gate_p = column(table, "xdut.xrails.gate_p5")
    direction = column(table, "xdut.dir")
    logic = column(table, "vdd")
    into = column(table, "into_3v6")

    found = closings(time, gate_n, gate_p, supply)
    charges = []
    for number, (index, close) in enumerate(found):
        if close < start or direction[index - 1] > logic[index - 1] / 2:
            continue
        opened = opening(time, gate_n, gate_p, supply, index)
        if opened is None or close > time[-1] - END_SPAN:
            charges.append((close, None))
            continue
        end = time[opened] + SETTLE_SPAN
        if number + 1 < len(found):
            end = min(end, found[number + 1][1])
        end = min(end, time[-1])
        charges.append((close, integral(time, into, close, end)))
    return charges


def charge_summary(charges):
    """Figures of rail_3v6's fills, as (name, value) pairs; no smallest charge without a finished fill."""
    finished = [charge for _, charge in charges if charge is not None]
    figures = [("fills_3v6", len(finished)), ("fills_3v6_uncounted", len(charges) - len(finished))]
    if finished:
        figures.append(("fill_3v6_min_nc", min(finished) * 1e9))
    return figures


def summary(results):
    """Figures of the windows, as (name, value) pairs."""
    fired = [result for result in results if result[2] != "timed"]
    if not fired:
        raise ValueError("no window fired by the comparator in the timed span")
    crossed = [result for result in fired if result[3] is not None]
    # a close with no crossing counts as half a coil cycle
    delays = [HALF_CYCLE if result[3] is None else abs(result[3]) for result in fired]
    figures = [("windows", len(fired)),
               ("fills", sum(1 for result in fired if result[2] == "fill")),
               ("bleeds", sum(1 for result in fired if result[2] == "bleed")),
               ("uncrossed", len(fired) - len(crossed)),
               ("timed_windows", len(results) - len(fired))]
    for kind in ("fill", "bleed"):
        kind_delays = [abs(result[3]) for result in crossed if result[2] == kind]
        if kind_delays:
            figures.append((f"{kind}_abs_ns", max(kind_delays) * 1e9))
    figures.append(("delay_abs_ns", max(delays) * 1e9))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: windows.txt in SIGNOFF_DIR)")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="first close timed (s)")
    parser.add_argument("--charge-from", type=float, default=None,
                        help="first close of rail_3v6 whose fill charge is counted (s); needs an into_3v6 column")
    arguments = parser.parse_args(argv[1:])
    path = arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "windows.txt"
    charges = []
    try:
        table = read_table(path)
        results = measure(table, arguments.start)
        figures = summary(results)
        if arguments.charge_from is not None:
            charges = fill_charges(table, arguments.charge_from)
            figures += charge_summary(charges)
    except (OSError, ValueError) as error:
        print(f"error: window_timing: {error}", file=sys.stderr)
        return 1
    for close, rail, kind, delay in results:
        if kind == "timed":
            print(f"window at {close * 1e6:.3f} us: rail_{rail} timed window, left out")
            continue
        timing = "no crossing" if delay is None else f"{delay * 1e9:+.1f} ns"
        print(f"window at {close * 1e6:.3f} us: rail_{rail} {kind}, {timing}")
    for close, charge in charges:
        amount = "within 1 us of the end of the run, not counted" if charge is None else f"{charge * 1e9:.3f} nC"
        print(f"rail_3v6 fill at {close * 1e6:.3f} us: {amount}")
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
