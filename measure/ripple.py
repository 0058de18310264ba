# ======================================================================
# ripple.py    output ripple at a DC envelope
# ======================================================================
"""Peak-to-peak output ripple of the ripple bench, printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.track import balance_error_pct
from measure.waveform import WaveformError, read_wrdata, signal, window


def ripple_pp(time, values, start, stop):
    """Peak-to-peak of values over [start, stop]."""
    mask = window(time, start, stop)
    return float(np.max(values[mask]) - np.min(values[mask]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/ripple.dat)")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ripple.dat"
    try:
        waves = read_wrdata(data)
        time = signal(waves, "time")
        ripple = ripple_pp(time, signal(waves, "v(vout_b)"), args.start, args.stop)
        vin = signal(waves, "v(vbat)")
        balance = balance_error_pct(time, signal(waves, "v(xb.cfp_b)"), signal(waves, "v(xb.cf_bottom)"),
                                    vin, args.start, args.stop)
    except WaveformError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"vcf_error_pct = {balance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
