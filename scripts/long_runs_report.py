#!/usr/bin/env python3
"""Figures of the runs outside CI, as a table for doc/."""

import sys
from pathlib import Path

from quiescent_total import read_figure


def collect(entries):
    """Rows (run, figure, value) from LABEL:LOG:FIG,FIG entries; a figure that is absent reads 'not printed'."""
    rows, missing = [], 0
    for entry in entries:
        parts = entry.split(":")
        if len(parts) != 3 or not parts[0] or not parts[2]:
            raise ValueError(f"entry '{entry}' is not LABEL:LOG:FIGURE,FIGURE")
        label, log, figures = parts
        text = Path(log).read_text(errors="replace") if Path(log).is_file() else None
        for figure in figures.split(","):
            if text is None:
                rows.append((label, figure, "run failed, no log"))
                missing += 1
                continue
            try:
                rows.append((label, figure, f"{read_figure(text, figure):.6g}"))
            except ValueError:
                rows.append((label, figure, "not printed"))
                missing += 1
    return rows, missing


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: long_runs_report.py TITLE ABOUT_FILE LABEL:LOG:FIGURES...")
    title, about = argv[1], Path(argv[2]).read_text().strip()
    rows, missing = collect(argv[3:])
    print(f"# {title}\n")
    print(about + "\n")
    print("| Run | Figure | Value |")
    print("|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    if missing:
        print(f"\n{missing} figures were not printed; the runs' logs say why.")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
