# ======================================================================
# plot_wake.py    wake-up transient for the datasheet
# ======================================================================
"""Plot VOUT, its target, CF against VIN/2 and EN from a run of the wake bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.plotting import PlotError, limit, new_figure, save, source, sweep
from measure.results_table import ResultsError, load_values
from measure.wake import edge_time
from measure.waveform import WaveformError, read_wrdata, signal

def run_folder(folder, corner, vset):
    """The folder of one run of the wake bench, as signoff names it."""
    return Path(folder) / "spec" / "wake" / f"{corner}_vset_{vset}"


def wake_record(path):
    """Time from the EN edge, EN, VOUT, target, CF voltage and VIN/2 of one run."""
    waves = read_wrdata(path)
    time = signal(waves, "time")
    enable = signal(waves, "v(en_s)")
    start = edge_time(time, enable, enable.max() / 2)
    return {
        "time": time - start,
        "enable": enable,
        "output": signal(waves, "v(vout_b)"),
        "target": signal(waves, "v(env)"),
        "cf": signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)"),
        "half": signal(waves, "v(xb.vin)") / 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="--out folder of a signoff sim of the wake bench")
    parser.add_argument("png")
    parser.add_argument("--vset", required=True, help="the swept values as given to --at, with commas between them")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the plot")
    args = parser.parse_args(argv)

    try:
        texts = args.vset.split(",")
        wanted = [float(text) for text in texts]
        values = load_values(Path(args.run_folder) / "spec" / "values.csv")
        entries = values.get("wakeup", [])
        settle = sweep(entries, args.corner, "vset", wanted)
        origin = source(args.run_folder, "wake")
        ceiling = limit("wakeup", "max")
        records = {value: wake_record(run_folder(args.run_folder, args.corner, text) / "wake.dat")
                   for value, text in zip(wanted, texts)}
    except (PlotError, ResultsError, WaveformError, ValueError) as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = new_figure(rows=2)
    for index, (value, record) in enumerate(records.items()):
        colour = f"C{index}"
        time = record["time"] * 1e6
        top.plot(time, record["output"], color=colour, linewidth=0.8,
                 label=f"VOUT, vset {value:g} V, settled in {settle[value]:.2f} us")
        top.plot(time, record["target"], color=colour, linewidth=0.6, linestyle=":")
        bottom.plot(time, record["cf"], color=colour, linewidth=0.8, label=f"V(CF), vset {value:g} V")
    first = next(iter(records.values()))
    time = first["time"] * 1e6
    half = float(np.median(first["half"][first["time"] >= 0]))
    bottom.axhline(half, color="black", linewidth=0.6, linestyle=":", label=f"VIN/2 = {half:.2f} V")
    bottom.axhspan(half * 0.95, half * 1.05, color="grey", alpha=0.15, linewidth=0)
    enable = bottom.twinx()
    enable.plot(time, first["enable"], color="tab:green", linewidth=0.6)
    enable.set_ylabel("EN / V", color="tab:green", fontsize=8)
    enable.set_ylim(-0.2, first["enable"].max() * 4)
    for axis in (top, bottom):
        axis.axvline(0, color="tab:green", linewidth=0.6)
        axis.axvline(ceiling, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.text(ceiling, top.get_ylim()[1] * 0.97, f" limit {ceiling:g} us", color="tab:red", fontsize=7, va="top")
    top.set_ylabel("VOUT / V")
    bottom.set_ylabel("V(CF) / V")
    bottom.set_xlabel("time from EN / us")
    top.legend(loc="lower right", fontsize=7)
    bottom.legend(loc="lower right", fontsize=7)
    top.set_title(f"Wake-up from EN, bench wake at {args.corner} (dotted: target, band: VIN/2 +-5 %)",
                  fontsize=9)
    try:
        save(figure, args.png, f"Transistor level, {origin}. Run: {args.run}.")
    except PlotError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
