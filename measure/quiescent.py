# ======================================================================
# quiescent.py    supply current of the idling modulator
# ======================================================================
"""Quiescent current over whole periods of the idle cycle, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.ripple import rising_moves, settled_dwells, stage_level, whole_periods
from measure.track import constant
from measure.waveform import WaveformError, read_wrdata, signal, window

MIN_PERIODS = 3

# Successive periods of a settled idle cycle agree to well under 0.1 %;
# a spread above this is a record that has not settled.
SETTLED_PCT = 2.0


class Reading(NamedTuple):
    """Mean supply current over a window, with CF's share taken out."""

    start: float
    stop: float
    supply: float
    cf: float

    @property
    def quiescent(self):
        return self.supply - self.cf


def idle_periods(time, lx, vin, start, stop):
    """Rising edges that bound the whole periods of the idle cycle in [start, stop].

    Returns the edge times, or an empty list where the stage holds one
    level throughout. A stage that moves without closing a whole period
    gives no reading.
    """
    mask = window(time, start, stop)
    inside = np.flatnonzero(mask)
    if len(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.3g} and {stop:.3g} s")
    if np.any(vin[inside] <= 0):
        raise WaveformError(f"VIN not positive between {start:.3g} and {stop:.3g} s")
    level = stage_level(lx[inside], vin[inside])
    moves = rising_moves(time[inside], level)
    if len(settled_dwells(time[inside], level)) <= 1:
        return []

    first, last, periods = whole_periods(moves)
    if not periods:
        raise WaveformError(f"the stage moves between {start:.3g} and {stop:.3g} s but closes no whole "
                            f"period, so the window is shorter than one period of the idle cycle")
    kind = next((before, after) for moment, before, after in moves if moment == first)
    return [moment for moment, before, after in moves if (before, after) == kind and first <= moment <= last]


def supply_reading(time, supply, vcf, cf_farad, vin, start, stop):
    """Mean supply current over the samples in [start, stop] and the part of it that CF stores.

    CF's share is the change of its energy over the window, as a current
    drawn from VIN. It is taken out of the quiescent figure, because CF
    gives it back once its balance swaps.
    """
    inside = np.flatnonzero(window(time, start, stop))
    first, last = inside[0], inside[-1]
    span = time[last] - time[first]
    if span <= 0:
        raise WaveformError(f"no time between {start:.3g} and {stop:.3g} s")
    part = slice(first, last + 1)
    mean = np.trapezoid(supply[part], time[part]) / span
    stored = 0.5 * cf_farad * (vcf[last] ** 2 - vcf[first] ** 2)
    vin_mean = np.trapezoid(vin[part], time[part]) / span
    return Reading(float(time[first]), float(time[last]), float(mean), float(stored / (vin_mean * span)))


def ready_throughout(time, ready, vdd_ctl, start, stop):
    """READY high over the whole window, so the figure is the awake modulator's."""
    mask = window(time, start, stop)
    if np.any(ready[mask] < vdd_ctl[mask] / 2):
        raise WaveformError(f"READY is low between {start:.3g} and {stop:.3g} s, so the modulator is not idling awake")


def spread_pct(values):
    """Spread of per-period figures, max less min, in % of their mean."""
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    if mean <= 0:
        raise WaveformError(f"mean per-period current {mean:.3g} A is not positive")
    return float((values.max() - values.min()) / mean * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/quiescent.dat)")
    parser.add_argument("--start", type=float, required=True, help="earliest start of the window, s")
    parser.add_argument("--stop", type=float, required=True, help="latest end of the window, s")
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "quiescent.dat"
    try:
        waves = read_wrdata(data)
        time = signal(waves, "time")
        vin = signal(waves, "v(vbat)")
        supply = -(signal(waves, "i(vbat)") + signal(waves, "i(v18)"))
        vcf = signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)")
        cf_farad = constant(waves, "cf_farad")

        ready_throughout(time, signal(waves, "v(ready_b)"), signal(waves, "v(v18)"), args.start, args.stop)
        edges = idle_periods(time, signal(waves, "v(xb.lx_b)"), vin, args.start, args.stop)
        print(f"periods = {max(len(edges) - 1, 0)}")
        if not edges:
            whole = supply_reading(time, supply, vcf, cf_farad, vin, args.start, args.stop)
            spread = 0.0
        else:
            if len(edges) - 1 < MIN_PERIODS:
                raise WaveformError(f"{len(edges) - 1} whole periods of the idle cycle between {args.start:.3g} "
                                    f"and {args.stop:.3g} s, fewer than {MIN_PERIODS}")
            whole = supply_reading(time, supply, vcf, cf_farad, vin, edges[0], edges[-1])
            each = [supply_reading(time, supply, vcf, cf_farad, vin, begin, end).quiescent
                    for begin, end in zip(edges, edges[1:])]
            spread = spread_pct(each)
            if spread > SETTLED_PCT:
                raise WaveformError(f"the periods' figures spread by {spread:.2f} %, more than {SETTLED_PCT} %, "
                                    f"so the idle cycle has not settled")
    except WaveformError as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1

    if edges:
        print(f"period_us = {(edges[-1] - edges[0]) / (len(edges) - 1) * 1e6:.4f}")
    print(f"window_start_us = {whole.start * 1e6:.4f}")
    print(f"window_stop_us = {whole.stop * 1e6:.4f}")
    print(f"period_spread_pct = {spread:.3f}")
    print(f"isupply_ma = {whole.supply * 1e3:.4f}")
    print(f"icf_ma = {whole.cf * 1e3:.4f}")
    print(f"iq_ma = {whole.quiescent * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
