# ======================================================================
# track.py    tracking error, delay, CF balance and efficiency
# ======================================================================
"""Figures of the track benches, printed as 'name = number'."""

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


def stored_energy(capacitors, inductors, index):
    """Energy in the given capacitors (C, V) and inductors (L, I) at one sample."""
    energy = sum(0.5 * c * v[index] ** 2 for c, v in capacitors)
    return energy + sum(0.5 * inductance * i[index] ** 2 for inductance, i in inductors)


def efficiency_pct(time, vout, rload, supplies, start, stop, capacitors=(), inductors=()):
    """Load power over the power drawn from the supplies, in %.

    supplies is a list of (voltage, current) pairs with ngspice's sign, so a
    source that delivers power has a negative current. The energy that the
    window leaves in the capacitors (C, V) and inductors (L, I), such as CF,
    the inductor and the load capacitor, is taken off the input energy.
    """
    mask = window(time, start, stop)
    p_out = average(time, vout**2 / rload, start, stop)
    p_in = sum(average(time, -v * i, start, stop) for v, i in supplies)

    inside = np.flatnonzero(mask)
    first, last = inside[0], inside[-1]
    stored = stored_energy(capacitors, inductors, last) - stored_energy(capacitors, inductors, first)
    p_in -= stored / (stop - start)
    if p_in <= 0:
        raise WaveformError(f"supplies deliver no power ({p_in:.3g} W)")
    return float(p_out / p_in * 100)


def mean_current(time, current, start, stop):
    """Time average of a current over [start, stop]."""
    window(time, start, stop)
    return float(average(time, current, start, stop))


def drift_pct(time, current, start, stop):
    """Change of the mean over the second half of [start, stop] against the first half, in %."""
    middle = (start + stop) / 2
    early = mean_current(time, current, start, middle)
    late = mean_current(time, current, middle, stop)
    if late == 0:
        raise WaveformError("mean current is zero")
    return float(abs(late - early) / abs(late) * 100)


def share_error_pct(inductor_mean, load_mean):
    """How far the inductor's mean current falls short of the load's, in %."""
    if load_mean <= 0:
        raise WaveformError(f"load mean current {load_mean:.3g} A is not positive")
    return float((load_mean - inductor_mean) / load_mean * 100)


def constant(waves, name):
    """A bench value written as a constant column, such as a device's capacitance."""
    values = signal(waves, name)
    if not np.all(values == values[0]) or values[0] <= 0:
        raise WaveformError(f"{name} is not a positive constant")
    return float(values[0])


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
        vout = signal(waves, "v(vout_b)")
        cf_voltage = signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)")
        inductor = (signal(waves, "v(xb.lout_n)") - vout) / constant(waves, "dcr_ohm")
        delay, error = tracking_error(time, signal(waves, "v(env)"), vout, args.start, args.stop)
        balance = balance_error_pct(time, signal(waves, "v(xb.cfp_b)"), signal(waves, "v(xb.cf_bottom)"),
                                    signal(waves, "v(vbat)"), args.balance_from, args.stop)
        efficiency = efficiency_pct(time, vout, args.rload,
                                    [(signal(waves, "v(vbat)"), signal(waves, "i(vbat)")),
                                     (signal(waves, "v(v18)"), signal(waves, "i(v18)"))],
                                    args.start, args.stop,
                                    capacitors=[(constant(waves, "cf_farad"), cf_voltage),
                                                (constant(waves, "cload_farad"), vout)],
                                    inductors=[(constant(waves, "l_henry"), inductor)])
        il_mean = mean_current(time, inductor, args.start, args.stop)
        load_mean = mean_current(time, vout / args.rload, args.start, args.stop)
        il_drift = drift_pct(time, inductor, args.start, args.stop)
        il_error = share_error_pct(il_mean, load_mean)
    except WaveformError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    print(f"error_rms_mv = {error * 1e3:.3f}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    print(f"vcf_error_pct = {balance:.3f}")
    print(f"efficiency_pct = {efficiency:.3f}")
    print(f"il_mean_ma = {il_mean * 1e3:.3f}")
    print(f"iload_mean_ma = {load_mean * 1e3:.3f}")
    print(f"il_share_pct = {100 - il_error:.3f}")
    print(f"il_error_pct = {abs(il_error):.3f}")
    print(f"il_drift_pct = {il_drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
