# ======================================================================
# model_records.py    back-off and multi-tone records from the model
# ======================================================================
"""Efficiency against back-off and multi-tone tracking, from the averaged model."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure.model import (ENVELOPE_START, ModelError, model_efficiency, run_model, sine_stimulus)
from measure.track import tracking_error
from measure.waveform import WaveformError, signal

BACKOFF_DB = (0, 2, 4, 6, 8, 10, 12)
BACKOFF_WINDOW = (2.0e-6, 2.8e-6)
MULTITONE_SEEDS = tuple(range(1, 9))
MULTITONE_TONES = 4
MULTITONE_BAND = (0.5e6, 5e6)
MULTITONE_WINDOW = (2.0e-6, 6.0e-6)
LOW, HIGH = 0.6, 2.4


def load_parameters(path):
    """Fitted parameters and corner written by the model bench's block step."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no fitted parameters (run the model bench's block step)")
    try:
        record = json.loads(path.read_text())
        return record["parameters"], record["corner"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: garbled parameter file ({error})") from None


def multitone(seed, tones=MULTITONE_TONES, band=MULTITONE_BAND, start=ENVELOPE_START,
              stop=MULTITONE_WINDOW[1] + 0.1e-6, step=1e-9):
    """Seeded sum of tones scaled to span exactly LOW to HIGH after start.

    Returns (time, envelope); the envelope holds its first value before start.
    """
    generator = np.random.default_rng(seed)
    freqs = generator.uniform(*band, tones)
    phases = generator.uniform(0, 2 * np.pi, tones)
    amplitudes = generator.uniform(0.5, 1.0, tones)
    time = np.arange(start, stop + step / 2, step)
    raw = sum(a * np.sin(2 * np.pi * f * (time - start) + p) for a, f, p in zip(amplitudes, freqs, phases))
    envelope = LOW + (HIGH - LOW) * (raw - raw.min()) / (raw.max() - raw.min())
    return np.concatenate([[0.0], time]), np.concatenate([[envelope[0]], envelope])


def pwl_stimulus(time, values):
    points = [f"{t:.6g} {v:.6g}" for t, v in zip(time, values)]
    lines = ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "venv_src env 0 pwl(\n" + "\n".join(lines) + "\n+ )\n"


def backoff(params, conditions, run_dir):
    """Efficiency and output power of the sine envelope scaled down in steps."""
    rows = []
    for decibel in BACKOFF_DB:
        scale = 10 ** (-decibel / 20)
        mean, amplitude = 1.5 * scale, 0.9 * scale
        row = {"backoff_db": decibel, "low_v": mean - amplitude, "high_v": mean + amplitude}
        try:
            waves = run_model(params, conditions, Path(run_dir) / f"backoff_{decibel}db",
                              sine_stimulus(mean, amplitude), BACKOFF_WINDOW[1])
            time = signal(waves, "time")
            vout = signal(waves, "v(vout_b)")
            grid = np.linspace(*BACKOFF_WINDOW, 8001)
            row["pout_mw"] = float(np.mean(np.interp(grid, time, vout) ** 2) / params["r_load"] * 1e3)
            row["efficiency_pct"] = model_efficiency(waves, params, *BACKOFF_WINDOW)
        except (ModelError, WaveformError) as error:
            row["failure"] = str(error)
        rows.append(row)
    return rows


def multitone_records(params, conditions, run_dir):
    """Tracking error, delay and efficiency on the seeded multi-tone envelopes."""
    rows = []
    for seed in MULTITONE_SEEDS:
        row = {"seed": seed}
        try:
            time, values = multitone(seed)
            waves = run_model(params, conditions, Path(run_dir) / f"multitone_{seed}",
                              pwl_stimulus(time, values), MULTITONE_WINDOW[1] + 0.05e-6)
            sampled = signal(waves, "time")
            delay, error = tracking_error(sampled, signal(waves, "v(env)"), signal(waves, "v(vout_b)"),
                                          *MULTITONE_WINDOW)
            row.update(delay_ns=delay * 1e9, error_rms_mv=error * 1e3,
                       efficiency_pct=model_efficiency(waves, params, *MULTITONE_WINDOW))
        except (ModelError, WaveformError) as error:
            row["failure"] = str(error)
        rows.append(row)
    return rows


# ----------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def cell(row, key, digits):
    return f"{row[key]:.{digits}f}" if key in row else "failed"


def source_line(conditions, params_path):
    return (f"Every figure comes from the averaged model (model/etm_avg.va), with the parameters that\n"
            f"the model bench's block step fitted on the blocks at the {conditions.get('name') or 'given'} "
            f"corner\n(VIN = {conditions['vdd']:g} V), read from {params_path}.")


def write_backoff(rows, conditions, params_path, page, plot):
    body = banner("model_backoff.rst", "efficiency against back-off, from the model", "make backoff") + [
        "===============================",
        "ermtrack efficiency at back-off",
        "===============================",
        "",
        "1. Conditions",
        "=============",
        "",
        "The 5 MHz sine envelope's mean and swing are both scaled down from 1.5 V and 0.9 V (0.6 to",
        "2.4 V) in steps of 2 dB, into 50 ohm and 100 pF. Efficiency is taken over four envelope",
        "periods from 2.0 us and corrected for the energy stored in CF, the inductor and the load",
        "capacitor.",
        "",
        source_line(conditions, params_path),
        "",
        "2. Results",
        "==========",
        "",
        "The results are listed in the following table.",
        "",
        table(["Back-off (dB)", "Envelope (V)", "Output (mW)", "Efficiency (%)"],
              [[row["backoff_db"], f"{row['low_v']:.3f} to {row['high_v']:.3f}", cell(row, "pout_mw", 2),
                cell(row, "efficiency_pct", 1)] for row in rows]),
    ]
    body += failures(rows, "backoff_db", "dB")
    body += ["", f".. image:: {Path(plot).name}", ""]
    Path(page).write_text("\n".join(body) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    good = [row for row in rows if "efficiency_pct" in row]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot([row["backoff_db"] for row in good], [row["efficiency_pct"] for row in good], "o-")
    axis.set_xlabel("Back-off (dB)")
    axis.set_ylabel("Efficiency (%)")
    axis.set_title(f"Model, {conditions.get('name') or 'given'} parameters", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(plot, dpi=100)
    plt.close(figure)


def write_multitone(rows, conditions, params_path, page, plot):
    body = banner("model_multitone.rst", "multi-tone tracking, from the model", "make multitone") + [
        "==============================",
        "ermtrack multi-tone envelopes",
        "==============================",
        "",
        "1. Conditions",
        "=============",
        "",
        f"Each envelope is a sum of {MULTITONE_TONES} tones between {MULTITONE_BAND[0] / 1e6:g} and "
        f"{MULTITONE_BAND[1] / 1e6:g} MHz, with",
        "frequencies, amplitudes and phases drawn from the seed, scaled to span exactly 0.6 to 2.4 V",
        "from 1.6 us, into 50 ohm and 100 pF. The tracking error is the rms error after the best delay",
        "within 0 to 10 ns, and efficiency is corrected for stored energy, both over 2.0 to 6.0 us.",
        "The model leaves out the switching ripple, so its tracking error reads low against the",
        "transistors.",
        "",
        source_line(conditions, params_path),
        "",
        "2. Results",
        "==========",
        "",
        "The results are listed in the following table.",
        "",
        table(["Seed", "Error (mV rms)", "Delay (ns)", "Efficiency (%)"],
              [[row["seed"], cell(row, "error_rms_mv", 1), cell(row, "delay_ns", 2), cell(row, "efficiency_pct", 1)]
               for row in rows]),
    ]
    body += failures(rows, "seed", "seed")
    body += ["", f".. image:: {Path(plot).name}", ""]
    Path(page).write_text("\n".join(body) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    good = [row for row in rows if "error_rms_mv" in row]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.bar([str(row["seed"]) for row in good], [row["error_rms_mv"] for row in good])
    axis.axhline(40, color="red", linewidth=1, label="specification's limit")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_xlabel("Seed")
    axis.set_ylabel("Tracking error (mV rms)")
    axis.set_title(f"Model, {conditions.get('name') or 'given'} parameters", fontsize=10)
    figure.tight_layout()
    figure.savefig(plot, dpi=100)
    plt.close(figure)


def banner(name, description, target):
    rule = ".. " + "=" * 70
    return [rule, f".. {name}    {description}", rule, "",
            f".. Made by {target} (measure/model_records.py).", ""]


def failures(rows, key, unit):
    failed = [row for row in rows if "failure" in row]
    if not failed:
        return []
    lines = ["", "The following runs failed."]
    lines += [f"- {unit} {row[key]}: {row['failure']}" for row in failed]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["backoff", "multitone"])
    parser.add_argument("--params", required=True, help="parameters written by the model bench")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--page", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    try:
        params, conditions = load_parameters(args.params)
    except ModelError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    if args.record == "backoff":
        rows = backoff(params, conditions, args.run_dir)
        write_backoff(rows, conditions, args.params, args.page, args.plot)
    else:
        rows = multitone_records(params, conditions, args.run_dir)
        write_multitone(rows, conditions, args.params, args.page, args.plot)
    failed = sum("failure" in row for row in rows)
    print(f"{args.record}: {len(rows) - failed} runs, {failed} failed, written to {args.page}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
