#!/usr/bin/env python3
"""Merge the fingers of each extracted transistor into one instance with m.

The kit's generator draws a wide transistor as fingers, and Magic extracts each finger as a
transistor of its own. The channel's decks spend their time evaluating transistors, so the
drivers' 46 fingers would cost as much again as the rest of the channel. Fingers that share model,
width, length, gate, body and the pair of diffusion nets are one transistor: this writes them as
one instance with m copies, each with the mean of the fingers' junction areas and perimeters, so
that the total junction of every net is kept. Magic's own `ext2spice merge` does the same.
Capacitors, resistors and every other line pass through unchanged.

usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""

import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_transistor(line, number):
    """Return (drain, gate, source, body, model, params) of a transistor line."""
    tokens = line.split()
    if len(tokens) < 6:
        raise NetlistError(f"line {number}: a transistor needs four nets and a model: {line.strip()}")
    drain, gate, source, body, model = tokens[1:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"line {number}: '{token}' is not name=value: {line.strip()}")
        name, value = token.split("=", 1)
        try:
            params[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {name} has no number: {line.strip()}") from None
    for name in ("w", "l") + JUNCTION:
        if name not in params:
            raise NetlistError(f"line {number}: {name} is missing: {line.strip()}")
    if params.get("m", 1) != 1:
        raise NetlistError(f"line {number}: already has m: {line.strip()}")
    return drain, gate, source, body, model, params


def is_transistor(line):
    tokens = line.split()
    return len(tokens) > 5 and tokens[0][0] in "Xx" and "fet" in tokens[5]


def merge(lines):
    """Return the netlist's lines with each transistor's fingers merged."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    groups = OrderedDict()
    first_at = {}
    out = []
    for number, line in enumerate(lines, 1):
        if is_transistor(line):
            drain, gate, source, body, model, params = parse_transistor(line, number)
            key = (model, params["w"], params["l"], gate, body, tuple(sorted((drain, source))))
            if key not in groups:
                groups[key] = []
                first_at[key] = len(out)
                out.append(None)
            groups[key].append((drain, source, params))
        else:
            out.append(line)
    if not groups:
        raise NetlistError("no transistor found")

    for index, (key, fingers) in enumerate(groups.items()):
        model, width, length, gate, body, _ = key
        drain, source = fingers[0][0], fingers[0][1]
        total = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, params in fingers:
            # a finger drawn the other way round has its drain on the first finger's source net
            same = finger_drain == drain
            total["ad"] += params["ad"] if same else params["as"]
            total["as"] += params["as"] if same else params["ad"]
            total["pd"] += params["pd"] if same else params["ps"]
            total["ps"] += params["ps"] if same else params["pd"]
        copies = len(fingers)
        mean = {name: total[name] / copies for name in JUNCTION}
        out[first_at[key]] = (
            f"XM{index} {drain} {gate} {source} {body} {model}"
            f" ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g}"
            f" w={width:g} l={length:g} m={copies}\n"
        )
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by scripts/merge_fingers.py from {argv[1]}\n")
        handle.writelines(merged)
    before = sum(1 for line in lines if is_transistor(line))
    after = sum(1 for line in merged if is_transistor(line))
    print(f"merge_fingers: {argv[2]}: {after} transistors from {before} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
