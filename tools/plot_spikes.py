#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_spikes.py    Spike train plot from the spikes bench
# ----------------------------------------------------------------------
"""Plot electrode input and channel output written by benches/spikes.sp."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_spikes.py SPIKES.txt OUT.png", file=sys.stderr)
        return 2
    data = numpy.loadtxt(argv[1])
    if data.ndim != 2 or data.shape[1] < 3:
        print(f"plot_spikes: {argv[1]} has no time, input and output columns", file=sys.stderr)
        return 1
    time_ms = 1e3 * data[:, 0]
    input_uv = 1e6 * data[:, 1]
    output_mv = 1e3 * data[:, 2]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.plot(time_ms, input_uv, color="tab:blue", linewidth=0.8)
    top.set_ylabel("electrode (uV)")
    bottom.plot(time_ms, output_mv, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (ms)")
    top.set_title("Spike train at 70 dB after calibration\n(make demo: spikes bench at tt, schematic)", fontsize=10)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
