# ======================================================================
# sort_netlist.py    extracted subcircuit in a fixed element order
# ======================================================================
"""Rewrite an extracted subcircuit with its elements in a fixed order."""

import argparse
import re
import sys
from pathlib import Path

TWO_TERMINAL = "rc"


class NetlistError(Exception):
    """The file is not one extracted subcircuit."""


def element_groups(lines):
    """Join each line with the continuation lines that follow it."""
    groups = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not groups:
                raise NetlistError(f"line {number}: continuation with no element")
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def natural(text):
    """Key that orders embedded numbers by value (X2 before X10)."""
    return [(0, int(part), "") if part.isdigit() else (1, 0, part) for part in re.split(r"(\d+)", text)]


def canonical(group):
    """(rank, type, key, lines without the name, name letter) of one element."""
    fields = group[0].split()
    kind = fields[0][0].lower()
    if kind in TWO_TERMINAL and len(fields) >= 4:
        fields[1:3] = sorted(fields[1:3])
    body = [" ".join(fields[1:])] + group[1:]
    return kind in TWO_TERMINAL, kind, natural(" ".join(body)), body, fields[0][0]


def sort_subckt(text):
    """The netlist text with the elements of its one subcircuit sorted."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt and one .ends after it")

    header_end = starts[0] + 1
    while header_end < ends[0] and lines[header_end].startswith("+"):
        header_end += 1

    body = [line for line in lines[header_end:ends[0]] if line.strip()]
    for line in body:
        if line[0] in "*.$":
            raise NetlistError(f"unexpected line inside the subcircuit: {line}")

    # Magic numbers the capacitors, and orders each one's nodes, afresh
    # at every run, and ngspice's result for a switching circuit follows
    # the order of the elements. Each element is therefore keyed on its
    # text without its name and numbered again within its type.
    elements = sorted(canonical(group) for group in element_groups(body))
    counts = {}
    out = []
    for _, kind, _, element, letter in elements:
        index = counts.get(kind, 0)
        counts[kind] = index + 1
        out.append(f"{letter}{index} {element[0]}")
        out.extend(element[1:])

    return "\n".join(lines[:header_end] + out + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="rewritten in place")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        args.netlist.write_text(sort_subckt(text))
    except (OSError, NetlistError) as error:
        print(f"sort_netlist: {args.netlist}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
