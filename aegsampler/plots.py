"""Plots for the datasheet: python3 -m aegsampler.plots held SIM.dat OUT.png."""

import sys
from pathlib import Path

from . import measure
from .measure import CLOCK_PERIOD


def held_samples(data_path, image_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measure.read_wrdata(data_path, ["clock", "output", "input"])
    t, clock, output, inp = (waves[name] for name in ("time", "clock", "output", "input"))
    delay = measure.output_delay(t, output, clock, CLOCK_PERIOD)
    windows = measure.hold_windows(t, clock, CLOCK_PERIOD, delay)[-64:]
    middle = measure.read_at(t, output, windows, 0.5)
    sampled = windows[:, 0] - delay
    shown = t >= windows[0, 0] - CLOCK_PERIOD

    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    axes.plot(t[shown] * 1e9, inp[shown] * 1e3, color="0.6", lw=0.8, label="input at the pins")
    axes.plot(t[shown] * 1e9, output[shown] * 1e3, color="tab:blue", lw=0.7, label="output")
    axes.plot((sampled + 0.5 * (windows[:, 1] - windows[:, 0])) * 1e9, middle * 1e3, "o",
              ms=3, color="tab:red", label="mid-hold samples")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential (mV)")
    axes.set_title("held samples, typical corner, core extracted, mid-scale trim (sim bench)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)


def main(argv):
    if len(argv) != 4 or argv[1] != "held":
        print("usage: python3 -m aegsampler.plots held SIM.dat OUT.png", file=sys.stderr)
        return 2
    try:
        held_samples(Path(argv[2]), Path(argv[3]))
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
