# ======================================================================
# fccomp_table.py    balance comparator spread as a datasheet page
# ======================================================================
"""Write doc/fccomp_mismatch.rst from the sample runs of the fccomp_mismatch bench."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.mismatch_table import commit_name, grid

BENCH = "fccomp_mismatch"
SIGMA_LIMIT = 0.8

# Figure, label, unit, whether the sigma limit applies
FIGURES = [
    ("b_rise_pct",      "B, CF rising",           "%",  True),
    ("b_fall_pct",      "B, CF falling",          "%",  True),
    ("bhi_rise_pct",    "BHI, CF rising",         "%",  True),
    ("bhi_fall_pct",    "BHI, CF falling",        "%",  True),
    ("blo_rise_pct",    "BLO, CF falling",        "%",  True),
    ("blo_fall_pct",    "BLO, CF rising",         "%",  True),
    ("bridge_pct",      "Bridge alone, B taps",   "%",  False),
    ("b_delay_ns",      "B delay, rising",        "ns", False),
    ("b_fall_delay_ns", "B delay, falling",       "ns", False),
    ("bhi_delay_ns",    "BHI delay",              "ns", False),
    ("blo_delay_ns",    "BLO delay",              "ns", False),
    ("ib_ua",           "Bias input current",     "uA", False),
    ("ivin_ua",         "VIN current, PRE low",   "uA", False),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

HEADER = """\
.. ======================================================================
.. fccomp_mismatch.rst    balance comparator spread over mismatch
.. ======================================================================

==================================
fccomp spread over mismatch
==================================

1. Design
=========

The three balance comparators of ``fcpre`` (B, BHI and BLO) are copies of
one cell, ``fccomp``, each drawn as its own instance so that every device
draws its own mismatch. The CF bridge scales CF by about 0.34 at the
comparator inputs, so 1 % of VIN/2 is about 5.6 mV at the input at
VIN = 3.3 V. The input pair is 48 um by 2 um, and the loads of the first
two stages have four times the area of their first drawing at the same
W/L, which holds the spread of each trip point within 0.8 % of VIN/2
(one sigma) with margin. The bridge resistors are 1.41 um and 5.73 um
wide, so the bridge itself adds little.

Each comparator selects one of two tap pairs by its own output, which
gives its hysteresis. The MIM capacitors across the bridge legs make the
taps lead CF by about the comparator's own delay plus the time constant
of the CF series resistance (ESR and pins) with CF, so the precharge ends
near the trip point at its charge and discharge rates.

2. Results
==========

The following table gives each trip point as a deviation of CF from
VIN/2, the delays on a 1 V/us ramp of CF, and the block's currents with
PRE low, over {count} fixed-seed mismatch samples at tt (VIN = 3.3 V,
CFN at 0 V). Each delay is taken from the instant CF passes the level at
which the same sample tripped on a slow ramp, so it holds no offset. A
negative delay means that the bridge's lead exceeds the comparator's own
delay. The sigma limit applies to the trip points.

"""

FOOTER = """
Run: ``make fccomp_mismatch`` (bench ``{bench}``, schematic netlists,
{count} samples at tt){commit}.
"""


class TableError(Exception):
    """The sample runs cannot be read."""


def read_run(path):
    """{figure: value} of one run.log; a figure printed without a number fails."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    values = {}
    for name, *_ in FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if not found:
            raise TableError(f"{path}: no {name}")
        word = found[-1].strip()
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise TableError(f"{path}: {name} = '{word}' is not a number")
        values[name] = float(word)
    return values


def collect(run_dir, minimum):
    """One {figure: value} for each mismatch sample of the bench under run_dir."""
    logs = sorted(Path(run_dir).glob(f"spec/{BENCH}/*_sample_*/run.log"))
    if len(logs) < minimum:
        raise TableError(f"{len(logs)} sample runs of {BENCH} under {run_dir}, at least {minimum} are needed")
    return [read_run(log) for log in logs]


def spread(numbers):
    """(mean, sigma, lowest, highest) of the samples."""
    if len(numbers) < 2:
        raise TableError(f"{len(numbers)} samples, at least 2 are needed")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
    return mean, sigma, min(numbers), max(numbers)


def table(runs):
    """The results table in reStructuredText grid form."""
    lines = []
    for name, label, unit, judged in FIGURES:
        mean, sigma, low, high = spread([run[name] for run in runs])
        status = ("met" if sigma <= SIGMA_LIMIT else "missed") if judged else ""
        limit = f"{SIGMA_LIMIT:g}" if judged else ""
        lines.append((label, unit, f"{mean:.3f}", f"{sigma:.3f}", f"{low:.3f}", f"{high:.3f}", limit, status))
    heads = ("Figure", "Unit", "Mean", "Sigma", "Lowest", "Highest", "Sigma limit", "Status")
    return grid(heads, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder given to signoff sim --out")
    parser.add_argument("output", help="reStructuredText page to write")
    parser.add_argument("--samples", type=int, default=30, help="fewest sample runs accepted")
    args = parser.parse_args(argv)

    try:
        runs = collect(args.run_dir, args.samples)
        grid = table(runs)
    except TableError as error:
        print(f"fccomp_table: {error}", file=sys.stderr)
        return 1

    page = HEADER.format(count=len(runs)) + grid + FOOTER.format(bench=BENCH, count=len(runs), commit=commit_name())
    Path(args.output).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
