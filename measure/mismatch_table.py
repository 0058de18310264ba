# ======================================================================
# mismatch_table.py    amplifier mismatch spread as a datasheet page
# ======================================================================
"""Write doc/la_mismatch.rst from the spec/values.csv of a mismatch run."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.results_table import ResultsError, load_values

# The idle current is judged on its worst sample, the offset on three sigma
# about its mean, as the rows of the configuration judge them.
ROWS = [
    ("la_quiescent_mismatch", "Idle current", "mA", 3.3, "worst"),
    ("la_offset_mismatch", "Offset, VOUT - VENV", "mV", 10.0, "3sigma"),
]

HEADER = """\
.. ======================================================================
.. la_mismatch.rst    amplifier spread over mismatch samples
.. ======================================================================

===========================
la spread over mismatch
===========================

1. Design
=========

The idle current of the output stage is set by two translinear loops, in
which each output device's gate voltage is the sum of two diode voltages
less that of the floating pair. Threshold mismatch in those loops and in
the mirrors that feed their stacks moves the output current
exponentially, so the floating pair and its density replicas have
L = 1 um, the stack diodes carry two output fingers' worth of current, and
the NB and BP reference diodes and the stack current sources have
L = 2 um. Every matched device is drawn as its own instance, because
copies made with ``m`` share one mismatch draw.

The offset is dominated by the fold mirror (M9 and M10), which is kept
small so that its gate pole stays well above the loop's phase crossover
when the amplifier sources current. The input pair, the fold sinks and
the divider resistors follow.

2. Results
==========

The following table gives the amplifier's own supply current and its
offset at a 1.0 V envelope, unloaded except for 100 pF, over {count}
fixed-seed mismatch samples at tt. The bench holds the bias, ``isense``
and ``hcomp`` as in the circuit. The idle-current limit is the
amplifier's share of the 4 mA quiescent limit and is held by the worst
sample. The offset limit (either sign) is the 3 sigma offset allowed in
the tracking budget and is held by the mean plus or minus three sigma.

"""

FOOTER = """
Run: ``make la_mismatch`` (bench ``la_mismatch``, schematic netlists,
{count} samples at tt){commit}.
"""


def spread(entries):
    """(count, mean, sigma, worst) of the mismatch samples; worst is the largest magnitude."""
    samples = np.array([value for where, value, _ in entries if re.search(r"sample \d+$", where)])
    if samples.size < 2:
        raise ResultsError(f"{samples.size} mismatch samples, at least 2 are needed")
    worst = samples[np.argmax(np.abs(samples))]
    return samples.size, float(samples.mean()), float(samples.std(ddof=1)), float(worst)


def bounds(entries):
    """(count, mean, sigma) from a row judged on three sigma, whose values are mean - 3 sigma and mean + 3 sigma."""
    found = []
    for where, value, _ in entries:
        match = re.search(r"3sigma of (\d+) samples", where)
        if match:
            found.append((int(match.group(1)), value))
    if len(found) != 2 or found[0][0] != found[1][0]:
        raise ResultsError(f"expected the two 3 sigma bounds of one run, found {len(found)}")
    low, high = sorted(value for _, value in found)
    return found[0][0], (low + high) / 2, (high - low) / 6


def judged(mean, sigma, worst, statistic):
    """The figure that a row holds to its limit, as a magnitude."""
    if statistic == "worst":
        return abs(worst)
    if statistic == "3sigma":
        return abs(mean) + 3 * sigma
    raise ResultsError(f"unknown statistic {statistic!r}")


def table(values):
    """The results table in reStructuredText grid form."""
    lines = []
    counts = set()
    for row, label, unit, limit, statistic in ROWS:
        if row not in values:
            raise ResultsError(f"row {row} not in the run's values")
        if statistic == "3sigma":
            count, mean, sigma = bounds(values[row])
            worst_text = "–"
            figure = judged(mean, sigma, None, statistic)
        else:
            count, mean, sigma, worst = spread(values[row])
            worst_text = f"{worst:.3f}"
            figure = judged(mean, sigma, worst, statistic)
        counts.add(count)
        status = "met" if figure <= limit else "missed"
        lines.append((label, unit, f"{mean:.3f}", f"{sigma:.3f}", worst_text, f"{figure:.3f}", f"{limit:g}", status))
    heads = ("Figure", "Unit", "Mean", "Sigma", "Worst", "Judged", "Limit", "Status")
    return grid(heads, lines), max(counts)


def grid(heads, lines):
    """A reStructuredText grid table of the heads and the lines of cells."""
    widths = [max(len(cell) for cell in column) for column in zip(heads, *lines)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def row_text(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    text = [rule, row_text(heads), rule.replace("-", "="), *[line for cells in lines for line in (row_text(cells), rule)]]
    return "\n".join(text) + "\n"


def commit_name():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return ""
    return f" on commit {result.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("output", help="reStructuredText page to write")
    args = parser.parse_args(argv)

    try:
        grid, count = table(load_values(args.values))
    except ResultsError as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1

    page = HEADER.format(count=count) + grid + FOOTER.format(count=count, commit=commit_name())
    Path(args.output).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
