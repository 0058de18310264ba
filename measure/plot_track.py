# ======================================================================
# plot_track.py    output against the envelope, from the track bench
# ======================================================================
"""Plot VOUT and the envelope of a track run into a small PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import WaveformError, read_wrdata, signal  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.plot_track TRACK.DAT OUT.PNG", file=sys.stderr)
        return 2
    try:
        waves = read_wrdata(argv[0])
        time = signal(waves, "time") * 1e6
        envelope = signal(waves, "v(env)")
        output = signal(waves, "v(vout_b)")
        flying = signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)")
    except WaveformError as error:
        print(f"plot_track: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    axes[0].plot(time, envelope, label="envelope", linewidth=0.8)
    axes[0].plot(time, output, label="VOUT", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(time, flying, linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("V(CF) / V")
    axes[1].set_xlabel("time / us")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
