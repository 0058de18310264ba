# ======================================================================
# wake.py    settling time and overshoot from enable
# ======================================================================
"""Wake-up time and overshoot of the wake bench, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, read_wrdata, signal, window


def edge_time(time, values, level):
    """First rising crossing of level, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    if index.size == 0:
        raise WaveformError(f"no rising edge through {level}")
    i = index[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def settle_time(time, start, conditions):
    """Time from start until every condition holds to the end of the record.

    conditions is a list of boolean arrays (True where within tolerance).
    Returns (time in s, settled) where settled is False when a condition
    still fails at the last sample; the time is then the record's length.
    """
    window(time, start, time[-1])
    inside = np.logical_and.reduce(conditions)
    if not inside[-1]:
        return float(time[-1] - start), False
    outside = np.flatnonzero(~inside & (time >= start))
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    return float(time[last + 1] - start), True


def overshoot_pct(time, start, target, output):
    """Largest excursion of the output beyond its target after start, in % of the target.

    The side that counts is the one away from where the output stood at start,
    so a rise from below is judged above the target and a fall from above below it.
    """
    after = window(time, start, time[-1])
    level = float(np.median(target[after]))
    if level <= 0:
        raise WaveformError(f"target {level} V is not positive")
    beyond = output[after] - level
    if np.interp(start, time, output) > level:
        beyond = -beyond
    return max(float(beyond.max()), 0.0) / level * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/wake.dat)")
    parser.add_argument("--output-tolerance", type=float, default=0.02)
    parser.add_argument("--cf-tolerance", type=float, default=0.05)
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.dat"
    try:
        waves = read_wrdata(data)
        time = signal(waves, "time")
        enable = signal(waves, "v(en_s)")
        start = edge_time(time, enable, enable.max() / 2)
        target = signal(waves, "v(env)")
        output = signal(waves, "v(vout_b)")
        cf = signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)")
        half = signal(waves, "v(xb.vin)") / 2
        half = np.full_like(half, np.median(half[time >= start]))
        overshoot = overshoot_pct(time, start, target, output)
        settle, settled = settle_time(time, start, [
            np.abs(output - target) <= args.output_tolerance * np.abs(target),
            np.abs(cf - half) <= args.cf_tolerance * half,
        ])
    except WaveformError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    if not settled:
        print("wake: not settled within the record; settle_us is the record length", file=sys.stderr)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"overshoot_pct = {overshoot:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
