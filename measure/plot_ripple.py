# ======================================================================
# plot_ripple.py    output ripple against VOUT for the datasheet
# ======================================================================
"""Plot the ripple bench's peak-to-peak ripple against vset from one run."""

import argparse
import sys
from pathlib import Path

from measure.plotting import PlotError, limit, new_figure, save, source, sweep
from measure.results_table import ResultsError, load_values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="--out folder of a signoff sim of the ripple bench")
    parser.add_argument("png")
    parser.add_argument("--vset", required=True, help="the swept values, with commas between them")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the plot")
    args = parser.parse_args(argv)

    try:
        wanted = [float(value) for value in args.vset.split(",")]
        values = load_values(Path(args.run_folder) / "spec" / "values.csv")
        entries = values.get("ripple", [])
        points = sweep(entries, args.corner, "vset", wanted)
        origin = source(args.run_folder, "ripple")
        ceiling = limit("ripple", "max")
    except (PlotError, ResultsError, ValueError) as error:
        print(f"plot_ripple: {error}", file=sys.stderr)
        return 1

    figure, (axis,) = new_figure()
    axis.plot(list(points), list(points.values()), marker="o", label="ripple, peak to peak")
    for level, ripple in points.items():
        axis.annotate(f"{ripple:.1f}", (level, ripple), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7)
    axis.axhline(ceiling, color="tab:red", linestyle="--", label=f"limit {ceiling:g} mV")
    axis.set_xlabel("VOUT (vset) / V")
    axis.set_ylabel("ripple / mV")
    axis.set_ylim(0, max(ceiling, max(points.values())) * 1.2)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Output ripple against VOUT, bench ripple at {args.corner}", fontsize=10)
    try:
        save(figure, args.png, f"Transistor level, {origin}. Run: {args.run}.")
    except PlotError as error:
        print(f"plot_ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
