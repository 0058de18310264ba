# ======================================================================
# crossed.py    crossed-corner page from the runs' output
# ======================================================================
"""Write doc/crossed.rst or doc/controller_cells.rst from make's runs."""

import argparse
import sys
from pathlib import Path

TABLE = """
.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bench
     - Corner
     - Output
"""

CROSSED = """.. Made by make crossed (measure/crossed.py) from the runs' output.

========================
ermtrack crossed corners
========================

Each block's shortest bench was run once with ``signoff sim`` on the
schematic at corners that cross process, temperature, supply and the
passives within the specification's ranges. These corners are not part
of the sign-off. The corners are defined in
``signoff/crossed/crossed.toml``.
""" + TABLE

CELLS = """.. Made by measure/crossed.py --kind cells from the runs' output (make controller_cells).

==============================================
ermtrack sleep and quiescent, controller cells
==============================================

The sign-off's ``sleep`` and ``quiescent`` decks were run with ``signoff
sim`` with the controller as the Yosys netlist of ``rtl/etm_ctrl.sv`` on
sky130_fd_sc_hd cells at transistor level (``spice/etm_top_cells.spice``)
in place of the cosimulated controller, so that their figures hold the
cells' leakage and clock load. The stage and drivers are their extracted
layouts and the other blocks are schematic. A run that does not finish
within its time-out gives no figure. These runs are not part of the
sign-off, which cosimulates the controller.
""" + TABLE

HEADERS = {"crossed": CROSSED, "cells": CELLS}


class CrossedError(Exception):
    """The runs' output is missing or not in the expected form."""


def parse(text):
    """[(bench, corner, [lines])] from the make crossed output."""
    runs = []
    for line in text.splitlines():
        if line.startswith("== "):
            fields = line[3:].split()
            if len(fields) != 2:
                raise CrossedError(f"bad run header: {line!r}")
            runs.append((fields[0], fields[1], []))
        elif line.strip():
            if not runs:
                raise CrossedError(f"output before any run header: {line!r}")
            runs[-1][2].append(line.strip())
    if not runs:
        raise CrossedError("no runs")
    for bench, corner, lines in runs:
        if not lines:
            raise CrossedError(f"{bench} at {corner} printed nothing")
    return runs


def page(runs, kind="crossed"):
    rows = []
    for bench, corner, lines in runs:
        body = "\n\n       ".join(lines)
        rows.append(f"   * - ``{bench}``\n     - {corner}\n     - {body}")
    return HEADERS[kind] + "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kind", choices=sorted(HEADERS), default="crossed")
    parser.add_argument("runs", help="output of the runs")
    parser.add_argument("page", help="reStructuredText page to write")
    args = parser.parse_args(argv)
    try:
        path = Path(args.runs)
        if not path.is_file():
            raise CrossedError(f"{path}: no runs' output")
        Path(args.page).write_text(page(parse(path.read_text()), args.kind))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
