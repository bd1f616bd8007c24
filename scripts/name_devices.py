#!/usr/bin/env python3
"""Give extracted transistors their schematic names, so that benches can probe them.

Magic's extraction numbers its devices (X0, X1, ...), so a bench that reads a transistor's current
by name, such as the comparator's tail, finds nothing in the extracted netlist. A transistor whose
model, size, gate, body and pair of diffusion nets match exactly one transistor of the schematic and
exactly one of the extraction takes the schematic's name; a device split into units or fingers, or
one that matches no schematic device alone, keeps its number. Every other line passes through.

usage: name_devices.py SCHEMATIC.sp EXTRACTED.spice OUT.spice
"""

import sys
from collections import defaultdict


class NetlistError(Exception):
    pass


def is_transistor(tokens):
    return len(tokens) > 5 and tokens[0][0] in "Xx" and "fet" in tokens[5]


def size(tokens, number):
    values = {}
    for token in tokens[6:]:
        if token.startswith("$"):
            break
        if "=" in token:
            name, value = token.split("=", 1)
            values[name.lower()] = value
    if "w" not in values or "l" not in values:
        raise NetlistError(f"line {number}: w or l is missing: {' '.join(tokens)}")
    try:
        return float(values["w"]) * float(values.get("nf", 1)) * float(values.get("m", 1)), float(values["l"])
    except ValueError:
        raise NetlistError(f"line {number}: w, l, nf or m has no number: {' '.join(tokens)}") from None


def key(tokens, number):
    drain, gate, source, body, model = tokens[1:6]
    width, length = size(tokens, number)
    return (model, round(width, 6), round(length, 6), gate, body, tuple(sorted((drain, source))))


def schematic_keys(lines, cell):
    """Map each transistor key of the cell's schematic to the names that have it."""
    names = defaultdict(list)
    inside = found = False
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            found = found or inside
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and is_transistor(tokens):
            names[key(tokens, number)].append(tokens[0])
    if not found:
        raise NetlistError(f"no .subckt {cell} in the schematic")
    return names


def rename(schematic_lines, extracted_lines):
    cell = None
    for line in extracted_lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            cell = tokens[1] if len(tokens) > 1 else None
            break
    if cell is None:
        raise NetlistError("no .subckt line in the extraction")
    wanted = schematic_keys(schematic_lines, cell)
    extracted = defaultdict(list)
    for number, line in enumerate(extracted_lines, 1):
        tokens = line.split()
        if is_transistor(tokens):
            extracted[key(tokens, number)].append(number)
    renamed = {}
    for device_key, numbers in extracted.items():
        names = wanted.get(device_key, [])
        if len(numbers) == 1 and len(names) == 1:
            renamed[numbers[0]] = names[0]
    out = []
    for number, line in enumerate(extracted_lines, 1):
        if number in renamed:
            tokens = line.split()
            out.append(" ".join([renamed[number]] + tokens[1:]) + "\n")
        else:
            out.append(line)
    return out, len(renamed)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            schematic = handle.readlines()
        with open(argv[2]) as handle:
            extracted = handle.readlines()
        out, count = rename(schematic, extracted)
    except (OSError, NetlistError) as error:
        print(f"name_devices: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(f"* {argv[3]}: written by scripts/name_devices.py from {argv[2]} and {argv[1]}\n")
        handle.writelines(out)
    print(f"name_devices: {argv[3]}: {count} transistors named after the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
