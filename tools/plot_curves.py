#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_curves.py    Datasheet curves from the sign-off benches
# ----------------------------------------------------------------------
"""Plot the pass band, the gain steps and the input noise density from the
files that benches/passband.sp and benches/noise.sp write in their runs."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

GAINS = range(6)


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_curves: {path} is missing")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SystemExit(f"plot_curves: {path} has no frequency and value columns")
    return data[:, 0], data[:, 1]


def finish(figure, axis, title, out):
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------
# Pass band at maximum gain
# ----------------------------------------------------------------------
def passband(runs, out):
    frequency, gain = load(pathlib.Path(runs) / "tt_gain_5.0" / "passband.txt")
    figure, axis = plt.subplots(figsize=(6.5, 3.6), dpi=100)
    axis.semilogx(frequency, gain, color="tab:blue", linewidth=1.0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the electrode (dB)")
    axis.set_ylim(gain.max() - 30, gain.max() + 3)
    finish(figure, axis, "Pass band at 70 dB, nominal VMOSR\n(passband bench at tt, gain 5, VGA extracted)", out)


# ----------------------------------------------------------------------
# Gain steps
# ----------------------------------------------------------------------
def gain_steps(runs, out):
    figure, axis = plt.subplots(figsize=(6.5, 3.6), dpi=100)
    for code in GAINS:
        frequency, gain = load(pathlib.Path(runs) / f"tt_gain_{code}.0" / "passband.txt")
        axis.semilogx(frequency, gain, linewidth=1.0, label=f"GAIN {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the electrode (dB)")
    axis.set_ylim(10, 75)
    axis.legend(fontsize=8, ncol=3, loc="lower center")
    finish(figure, axis, "Channel gain at each GAIN code\n(passband bench at tt, gain 0 to 5, VGA extracted)", out)


# ----------------------------------------------------------------------
# Input-referred noise density
# ----------------------------------------------------------------------
def noise(runs, out):
    run = pathlib.Path(runs) / "tt_gain_5"
    low_frequency, low_density = load(run / "noise_lfp.txt")
    high_frequency, high_density = load(run / "noise_ap.txt")
    frequency = numpy.concatenate([low_frequency, high_frequency])
    density = numpy.concatenate([low_density, high_density])
    figure, axis = plt.subplots(figsize=(6.5, 3.6), dpi=100)
    axis.loglog(frequency, 1e9 * density, color="tab:red", linewidth=1.0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    finish(figure, axis, "Input-referred noise density at 70 dB, electrode noise excluded\n"
           "(noise bench at tt, gain 5, VGA extracted)", out)


PLOTS = {"passband": passband, "gain_steps": gain_steps, "noise": noise}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print("usage: plot_curves.py passband|gain_steps|noise RUNS_DIR OUT.png", file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
