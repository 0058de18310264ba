# ======================================================================
# track.py    tracking error, delay, CF balance and efficiency
# ======================================================================
"""Figures of the track bench, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, average, read_wrdata, signal, window

GRID_STEP = 0.05e-9


def tracking_error(time, reference, output, start, stop, max_delay=10e-9, search=30e-9):
    """Best-fit delay and the rms error after removing it.

    The delay is searched over [-search, search]; the error is taken at the
    best delay within [0, max_delay], which is the one the limit allows.
    Returns (best delay in s, rms error in V).
    """
    window(time, start - search, stop + search)
    grid = np.arange(start, stop, GRID_STEP)
    out = np.interp(grid, time, output)

    def rms_at(delay):
        ref = np.interp(grid - delay, time, reference)
        return float(np.sqrt(np.mean((out - ref) ** 2)))

    def minimise(low, high):
        delays = np.arange(low, high + GRID_STEP / 2, 0.5e-9)
        errors = [rms_at(d) for d in delays]
        best = delays[int(np.argmin(errors))]
        fine = np.arange(max(low, best - 0.5e-9), min(high, best + 0.5e-9) + 1e-15, 0.01e-9)
        errors = [rms_at(d) for d in fine]
        index = int(np.argmin(errors))
        return float(fine[index]), float(errors[index])

    best_delay, _ = minimise(-search, search)
    _, error = minimise(0.0, max_delay)
    return best_delay, error


def balance_error_pct(time, cfp, cfn, vin, start, stop):
    """Largest |V(CF) - VIN/2| over the window, in % of VIN/2."""
    mask = window(time, start, stop)
    half = vin[mask] / 2
    return float(np.max(np.abs((cfp[mask] - cfn[mask]) - half) / half) * 100)


def efficiency_pct(time, vout, rload, supplies, start, stop):
    """Load power over the power drawn from the supplies, in %.

    supplies is a list of (voltage, current) pairs with ngspice's sign, so a
    source that delivers power has a negative current.
    """
    window(time, start, stop)
    p_out = average(time, vout**2 / rload, start, stop)
    p_in = sum(average(time, -v * i, start, stop) for v, i in supplies)
    if p_in <= 0:
        raise WaveformError(f"supplies deliver no power ({p_in:.3g} W)")
    return float(p_out / p_in * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/track.dat)")
    parser.add_argument("--start", type=float, required=True, help="tracking window start, s")
    parser.add_argument("--stop", type=float, required=True, help="tracking window stop, s")
    parser.add_argument("--balance-from", type=float, required=True, help="CF balance window start, s")
    parser.add_argument("--rload", type=float, default=50.0)
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "track.dat"
    try:
        waves = read_wrdata(data)
        time = signal(waves, "time")
        delay, error = tracking_error(time, signal(waves, "v(env)"), signal(waves, "v(vout_b)"),
                                      args.start, args.stop)
        balance = balance_error_pct(time, signal(waves, "v(xb.cfp_b)"), signal(waves, "v(xb.cf_bottom)"),
                                    signal(waves, "v(vbat)"), args.balance_from, args.stop)
        efficiency = efficiency_pct(time, signal(waves, "v(vout_b)"), args.rload,
                                    [(signal(waves, "v(vbat)"), signal(waves, "i(vbat)")),
                                     (signal(waves, "v(v18)"), signal(waves, "i(v18)"))],
                                    args.start, args.stop)
    except WaveformError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    print(f"error_rms_mv = {error * 1e3:.3f}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    print(f"vcf_error_pct = {balance:.3f}")
    print(f"efficiency_pct = {efficiency:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
