# ======================================================================
# ripple.py    output ripple at a DC envelope
# ======================================================================
"""Output ripple over whole switching periods of the ripple bench, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from measure.track import balance_error_pct
from measure.waveform import WaveformError, read_wrdata, signal, window

MIN_PERIODS = 3
HALF        = 1    # level number of VIN/2

# A balance swap visits the other level of the pair for two clock periods
# (40 ns), and the commutation rings for a few ns. Neither is a period of
# the hysteretic loop, so a level counts only after three clock periods.
MIN_DWELL   = 60e-9
SWAP_VISIT  = 20e-9


class Window(NamedTuple):
    """Ripple window and the whole periods of the loop and of the swaps in it."""

    first: Optional[float]
    last: Optional[float]
    loop_moves: int
    loop_periods: int
    swap_periods: int

    @property
    def periods(self):
        return self.loop_periods + self.swap_periods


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
    """Ripple window of the stage within [start, stop], as a Window.

    Near VIN/2 one period of the loop can cross both bands, with a move
    from 0 to VIN/2 and another from VIN/2 to VIN, so a period runs from one
    move to the next move between the same two levels. The kind of move
    that gives the most whole periods sets the window.

    A loop with fewer than MIN_PERIODS whole periods still sets the window,
    and the balance swaps in the VIN/2 dwells between its moves make up the
    count. A loop that moves without closing a period gives no window,
    because the swaps alone would cut its excursion in half or leave it
    out. Only where the loop does not move and VIN/2 is held throughout are
    the swaps the periods.
    """
    mask = window(time, start, stop)
    inside = np.flatnonzero(mask)
    if len(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.3g} and {stop:.3g} s")
    if np.any(vin[inside] <= 0):
        raise WaveformError(f"VIN not positive between {start:.3g} and {stop:.3g} s")
    time = time[inside]
    level = stage_level(lx[inside], vin[inside])
    dwells = settled_dwells(time, level)
    moves = max(len(dwells) - 1, 0)

    # Loop cycling
    first, last, loop = whole_periods(rising_moves(time, level))
    if loop >= MIN_PERIODS:
        return Window(first, last, moves, loop, 0)

    # Slow loop among swaps
    if moves:
        if not loop:
            return Window(None, None, moves, 0, 0)
        held = [dwell for dwell in dwells if dwell[0] == HALF and first <= dwell[1] and dwell[2] <= last]
        swaps = sum(whole_periods(swap_visits(time, level, dwell))[2] for dwell in held)
        return Window(first, last, moves, loop, swaps)

    # VIN/2 held throughout
    if not dwells or dwells[0][0] != HALF:
        return Window(None, None, 0, 0, 0)
    first, last, swaps = whole_periods(swap_visits(time, level, dwells[0]))
    return Window(first, last, 0, 0, swaps)


def whole_periods(moves):
    """(first edge, last edge, periods) of the kind of move that gives the most periods."""
    best = (None, None, 0)
    for kind in sorted({(before, after) for _, before, after in moves}):
        edges = [moment for moment, before, after in moves if (before, after) == kind]
        if len(edges) - 1 > best[2] or (len(edges) - 1 == best[2] and best[0] is not None and edges[0] < best[0]):
            best = (edges[0], edges[-1], len(edges) - 1)
    return best


def swap_visits(time, level, dwell):
    """Moves up of the balance swaps' visits inside one settled VIN/2 dwell.

    The dwell's start and end both bound the visits, so that a visit after
    the loop has left VIN/2 never counts towards this dwell. Ringing shorter
    than SWAP_VISIT is not a visit.
    """
    _, since, until = dwell
    part = (time >= since) & (time < until)
    return rising_moves(time[part], level[part], SWAP_VISIT)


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
        found = switching_window(time, signal(waves, "v(xb.lx_b)"), vin, args.start, args.stop)
        print(f"loop_periods = {found.loop_periods}")
        print(f"swap_periods = {found.swap_periods}")
        print(f"periods = {found.periods}")
        if found.loop_moves and not found.loop_periods:
            raise WaveformError(f"the hysteretic loop moves {found.loop_moves} times between {args.start:.3g} and "
                                f"{args.stop:.3g} s but closes no whole period, so the record is too short "
                                f"for its ripple")
        if found.periods < MIN_PERIODS:
            raise WaveformError(f"{found.periods} whole switching periods between {args.start:.3g} and "
                                f"{args.stop:.3g} s, fewer than {MIN_PERIODS}")
        ripple = ripple_pp(time, signal(waves, "v(vout_b)"), found.first, found.last)
        balance = balance_error_pct(time, signal(waves, "v(xb.cfp_b)"), signal(waves, "v(xb.cf_bottom)"),
                                    vin, found.first, found.last)
    except WaveformError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"fsw_mhz = {found.periods / (found.last - found.first) / 1e6:.3f}")
    print(f"window_start_us = {found.first * 1e6:.4f}")
    print(f"window_stop_us = {found.last * 1e6:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"vcf_error_pct = {balance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
