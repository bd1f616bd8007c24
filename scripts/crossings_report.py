#!/usr/bin/env python3
"""Block benches at the crossings: the record of make crossings."""

import csv
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_run(folder):
    """Rows of one signoff sim run as (name, limit, worst, unit, status); a missing or garbled table is an error."""
    values = Path(folder) / "spec" / "values.csv"
    table = Path(folder) / "spec" / "table.md"
    if not values.is_file() or not table.is_file():
        raise ValueError(f"{folder} has no spec/values.csv and spec/table.md")

    # Row names in the order of the table
    names = []
    with values.open() as handle:
        for record in csv.DictReader(handle):
            if not record.get("row") or record.get("value") in (None, ""):
                raise ValueError(f"{values} has a line without a row or a value")
            if record["row"] not in names:
                names.append(record["row"])

    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != HEADER:
        raise ValueError(f"{table} does not start with the table's header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise ValueError(f"{table}: unparsed line '{line}'")
        rows.append(cells)
    if not rows or len(rows) != len(names):
        raise ValueError(f"{table} has {len(rows)} rows against {len(names)} in values.csv")
    return [(name, cells[1], cells[2], cells[3], cells[7]) for name, cells in zip(names, rows)]


def main(argv):
    if "--" not in argv or len(argv) < 5:
        sys.exit("usage: crossings_report.py OUT COMMIT BENCH... -- CORNER...")
    out, commit = Path(argv[1]), argv[2]
    split = argv.index("--")
    benches, corners = argv[3:split], argv[split + 1:]
    if not benches or not corners:
        sys.exit("crossings_report: no bench or no crossing given")

    # Collect every run, and count what failed to run or missed
    table = []
    misses = stretch = 0
    for bench in benches:
        for corner in corners:
            try:
                rows = read_run(out / f"{bench}-{corner}")
            except ValueError as error:
                print(f"crossings_report: {error}", file=sys.stderr)
                table.append((bench, corner, "(run failed, see its log)", "", "", "", "did not run"))
                misses += 1
                continue
            for name, limit, worst, unit, status in rows:
                if "stretch" in status and not status.startswith("met"):
                    stretch += 1
                elif not status.startswith("met"):
                    misses += 1
                table.append((bench, corner, name, limit, worst, unit, status))

    print("# Block benches at the crossings\n")
    print("Each block bench was run once at four crossings of the specification's ranges that the locked tt, ss")
    print("and ff corners do not reach, with `make crossings` (scripts/crossings.sh, corners in")
    print(f"scripts/crossings.toml) on commit {commit}, on the schematic unless the status says extracted, without")
    print("mismatch samples. This file is written by scripts/crossings_report.py from those runs.\n")
    print("| Crossing | Process | Temperature | vdd | Coil peak | Resistors and capacitors |")
    print("|---|---|---|---|---|---|")
    print("| slow_cold | ss | 0 C | 1.89 V | 5.0 V | high |")
    print("| fast_hot_low | ff | 70 C | 1.71 V | 4.0 V | low |")
    print("| ff_passives_high | ff | 70 C | 1.89 V | 5.0 V | high |")
    print("| ss_passives_low | ss | 0 C | 1.71 V | 4.0 V | low |")
    print()
    print(f"{misses} rows missed or did not run, and {stretch} stretch rows (which gate nothing) missed.\n")
    print("| Bench | Crossing | Row | Limit | Worst | Unit | Status |")
    print("|---|---|---|---|---|---|---|")
    for entry in table:
        print("| " + " | ".join(entry) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
