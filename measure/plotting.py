# ======================================================================
# plotting.py    shared parts of the datasheet plots
# ======================================================================
"""Sweep figures from a run's values, and the frame of a datasheet plot."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.results_table import LIMITS, ResultsError, bench_cells, load_rows, source_text  # noqa: E402

SIZE_INCH = (7.0, 4.5)
DPI = 100
MAX_BYTES = 80_000


class PlotError(Exception):
    """A run's figures or waveforms cannot make the plot."""


# ----------------------------------------------------------------------
# Figures of a sweep
# ----------------------------------------------------------------------
def parse_where(where):
    """(corner, {parameter: value}, sample or None) from a values.csv 'where'."""
    words = where.split()
    if not words or "=" in words[0] or words[0] == "sample":
        raise PlotError(f"where {where!r} names no corner")
    corner, rest = words[0], iter(words[1:])
    sample = None
    parameters = {}
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise PlotError(f"where {where!r}: sample without a number")
            sample = int(number)
            continue
        name, equals, text = word.partition("=")
        if not equals or not name:
            raise PlotError(f"where {where!r}: {word!r} is not NAME=VALUE")
        try:
            parameters[name] = float(text)
        except ValueError:
            raise PlotError(f"where {where!r}: {word!r} has no number") from None
    return corner, parameters, sample


def sweep(entries, corner, parameter, wanted):
    """{parameter value: figure} at one corner, with every wanted value present.

    entries are (where, value, netlist) of one row. Mismatch samples are left
    out. A value run twice, or a wanted value that did not run, fails.
    """
    points = {}
    for where, value, _ in entries:
        entry_corner, parameters, sample = parse_where(where)
        if entry_corner != corner or sample is not None:
            continue
        if parameter not in parameters:
            raise PlotError(f"where {where!r} has no {parameter}")
        key = parameters[parameter]
        if key in points:
            raise PlotError(f"{parameter}={key:g} at {corner} appears twice")
        points[key] = value
    missing = [value for value in wanted if value not in points]
    if missing:
        raise PlotError(f"no figure at {corner} for {parameter} = "
                        + ", ".join(f"{value:g}" for value in missing))
    return dict(sorted(points.items()))


def source(folder, bench):
    """Where the figures of a bench's runs in a run folder come from."""
    try:
        cells = bench_cells(folder, bench)
    except ResultsError as error:
        raise PlotError(str(error)) from None
    if cells is None:
        raise PlotError(f"{folder}: no run of bench {bench} left its cells")
    return source_text(*cells)


def limit(row_name, bound, path=LIMITS):
    """The min or max of a specification row, read from the limits file."""
    try:
        rows = {row["name"]: row for row in load_rows(path)}
    except ResultsError as error:
        raise PlotError(str(error)) from None
    if row_name not in rows or bound not in rows[row_name]:
        raise PlotError(f"{path}: row {row_name} has no {bound}")
    return float(rows[row_name][bound])


# ----------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCH, dpi=DPI, sharex=True, squeeze=False)
    return figure, [axis for axis in axes[:, 0]]


def save(figure, path, caption):
    """Write the PNG with its caption, and fail when it is too large."""
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = Path(path)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
