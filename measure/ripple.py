# ======================================================================
# ripple.py    output ripple at a DC envelope
# ======================================================================
"""Output ripple over whole switching periods of the ripple bench, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.track import balance_error_pct
from measure.waveform import WaveformError, read_wrdata, signal, window

MIN_PERIODS = 3

# A balance swap visits the other level of the pair for two clock periods
# (40 ns), and the commutation rings for a few ns. Neither is a period of
# the hysteretic loop, so a level counts only after three clock periods.
MIN_DWELL = 60e-9
SWAP_VISIT = 20e-9


def ripple_pp(time, values, start, stop):
    """Peak-to-peak of values over [start, stop]."""
    mask = window(time, start, stop)
    return float(np.max(values[mask]) - np.min(values[mask]))


def stage_level(lx, vin):
    """Level of the switch node as 0, VIN/2 or VIN, numbered 0, 1, 2."""
    return np.clip(np.rint(lx / (vin / 2)), 0, 2).astype(int)


def settled_dwells(time, level, min_dwell=MIN_DWELL):
    """[level, start, end] of the dwells left once short visits are removed."""
    changes = np.flatnonzero(np.diff(level)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(time) - 1]))

    # Visits that return to the level they left go first, so that a dwell
    # that they split into short pieces is joined again.
    dwells = []
    for first, last in zip(starts, ends):
        dwells.append([int(level[first]), time[first], time[last]])
        if len(dwells) >= 3 and dwells[-1][0] == dwells[-3][0] and dwells[-2][2] - dwells[-2][1] < min_dwell:
            dwells[-3][2] = dwells[-1][2]
            del dwells[-2:]

    settled = []
    for dwell in dwells:
        if dwell[2] - dwell[1] < min_dwell:
            continue
        if settled and settled[-1][0] == dwell[0]:
            settled[-1][2] = dwell[2]
        else:
            settled.append(dwell)
    return settled


def rising_moves(time, level, min_dwell=MIN_DWELL):
    """(time, level before, level after) of each move up to a settled dwell."""
    dwells = settled_dwells(time, level, min_dwell)
    return [(after[1], before[0], after[0]) for before, after in zip(dwells, dwells[1:]) if after[0] > before[0]]


def rising_edges(time, level, min_dwell=MIN_DWELL):
    """Times at which the stage moves up a level to a settled dwell."""
    return np.array([moment for moment, _, _ in rising_moves(time, level, min_dwell)])


def switching_window(time, lx, vin, start, stop):
    """(first edge, last edge, whole periods) of the stage within [start, stop].

    Near VIN/2 one period of the loop can cross both bands, with a move
    from 0 to VIN/2 and another from VIN/2 to VIN, so a period runs from one
    move to the next move between the same two levels. The kind of move
    that gives the most whole periods sets the window.
    """
    mask = window(time, start, stop)
    inside = np.flatnonzero(mask)
    level = stage_level(lx[inside], vin[inside])
    best = whole_periods(rising_moves(time[inside], level))
    if best[2] < MIN_PERIODS:
        swaps = whole_periods(swap_moves(time[inside], level))
        if swaps[2] > best[2]:
            best = swaps
    return best


def whole_periods(moves):
    """(first edge, last edge, periods) of the kind of move that gives the most periods."""
    best = (None, None, 0)
    for kind in sorted({(before, after) for _, before, after in moves}):
        edges = [moment for moment, before, after in moves if (before, after) == kind]
        if len(edges) - 1 > best[2] or (len(edges) - 1 == best[2] and best[0] is not None and edges[0] < best[0]):
            best = (edges[0], edges[-1], len(edges) - 1)
    return best


def swap_moves(time, level):
    """Moves up of the balance swaps' visits, from the start of the longest settled dwell.

    A stage that holds VIN/2 for most of the record and regulates through
    its balance swaps, with a move of the hysteretic loop now and then, has
    the swaps as its switching. The loop's own moves count among the
    visits, so the window takes them in. A dwell shorter than half the
    record is a loop that cycles, and gives no visits. Ringing shorter than
    SWAP_VISIT is not a visit.
    """
    dwells = settled_dwells(time, level)
    if not dwells:
        return []
    held, since, until = max(dwells, key=lambda dwell: dwell[2] - dwell[1])
    if until - since < (time[-1] - time[0]) / 2:
        return []
    visits = rising_moves(time, level, SWAP_VISIT)
    return [(moment, before, after) for moment, before, after in visits
            if moment > since and (before == held or after == held)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/ripple.dat)")
    parser.add_argument("--start", type=float, required=True, help="earliest start of the window, s")
    parser.add_argument("--stop", type=float, required=True, help="latest end of the window, s")
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ripple.dat"
    try:
        waves = read_wrdata(data)
        time = signal(waves, "time")
        vin = signal(waves, "v(vbat)")
        first, last, periods = switching_window(time, signal(waves, "v(xb.lx_b)"), vin, args.start, args.stop)
        print(f"periods = {periods}")
        if periods < MIN_PERIODS:
            raise WaveformError(f"{periods} whole switching periods between {args.start:.3g} and "
                                f"{args.stop:.3g} s, fewer than {MIN_PERIODS}")
        ripple = ripple_pp(time, signal(waves, "v(vout_b)"), first, last)
        balance = balance_error_pct(time, signal(waves, "v(xb.cfp_b)"), signal(waves, "v(xb.cf_bottom)"),
                                    vin, first, last)
    except WaveformError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"fsw_mhz = {periods / (last - first) / 1e6:.3f}")
    print(f"window_start_us = {first * 1e6:.4f}")
    print(f"window_stop_us = {last * 1e6:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"vcf_error_pct = {balance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
