#!/usr/bin/env python3
"""Quiescent power of the channel: the idle run's analog draw plus the sequencer's estimate."""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text, name):
    """The last value printed as 'name = number'; a missing or unparsed one is an error."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"no '{name} = ...' line in the run's log")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
        raise ValueError(f"'{name} = {found[-1]}' is not a number")
    return float(found[-1])


def read_estimate(path):
    text = Path(path).read_text().strip()
    if not re.fullmatch(NUMBER, text) or float(text) < 0:
        raise ValueError(f"{path} holds '{text}', not a power in uW")
    return float(text)


def total(log_text, estimate_uw):
    analog = read_figure(log_text, "analog_uw")
    if analog <= 0:
        raise ValueError(f"analog_uw = {analog} cannot be an idle draw")
    return analog, analog + estimate_uw


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    estimate_file = Path(argv[2] if len(argv) > 2 else "build/power/sequencer_idle_uw.txt")
    try:
        estimate = read_estimate(estimate_file)
        analog, power = total((folder / "run.log").read_text(), estimate)
    except (OSError, ValueError) as error:
        print(f"error: quiescent_total: {error}", file=sys.stderr)
        return 1
    print(f"sequencer_uw = {estimate:.3f}")
    print(f"power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
