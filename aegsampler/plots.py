"""Plots for the datasheet: python3 -m aegsampler.plots held SIM.dat OUT.png, or pair PAIR_SIM.dat OUT.png."""

import sys
from pathlib import Path

import numpy as np

from . import interleave, measure
from .measure import CLOCK_PERIOD

SIZE_IN = (8, 3.6)
DPI = 100
HELD_TITLE = "held samples, typical corner, core extracted, mid-scale trim (sim bench)"
PAIR_TITLE = "aegsampler_pair, typical corner, mid-scale codes, 128 interleaved samples (pair_sim bench)"
CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcdefaults()
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, axes, image_path, title, legend, grid="major"):
    axes.set_title(title, fontsize=10)
    axes.legend(loc=legend, fontsize=8)
    axes.grid(alpha=0.3, which=grid)

    # no Software entry, so that the same data give the same bytes
    figure.tight_layout()
    figure.savefig(image_path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def held_samples(data_path, image_path, title=HELD_TITLE):
    plt = pyplot()
    waves = measure.read_wrdata(data_path, ["clock", "output", "input"])
    t, clock, output, inp = (waves[name] for name in ("time", "clock", "output", "input"))
    delay = measure.output_delay(t, output, clock, CLOCK_PERIOD)
    windows = measure.hold_windows(t, clock, CLOCK_PERIOD, delay)[-64:]
    middle = measure.read_at(t, output, windows, 0.5)
    sampled = windows[:, 0] - delay
    shown = t >= windows[0, 0] - CLOCK_PERIOD

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(t[shown] * 1e9, inp[shown] * 1e3, color="0.6", lw=0.8, label="input at the pins")
    axes.plot(t[shown] * 1e9, output[shown] * 1e3, color="tab:blue", lw=0.7, label="output")
    axes.plot((sampled + 0.5 * (windows[:, 1] - windows[:, 0])) * 1e9, middle * 1e3, "o",
              ms=3, color="tab:red", label="mid-hold samples")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential (mV)")
    save(plt, figure, axes, image_path, title, "upper right")


def track_response(responses, image_path, title):
    """responses: corner name to (frequency in Hz, gain in dB)."""
    plt = pyplot()
    from matplotlib.ticker import FormatStrFormatter
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for corner, (frequency, gain_db) in responses.items():
        axes.semilogx(frequency / 1e9, gain_db, lw=1.0, color=CORNER_COLOURS.get(corner), label=corner)
    axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from the source (dB)")
    save(plt, figure, axes, image_path, title, "lower left", grid="both")


def trim_feedthrough(sweeps, image_path, title):
    """sweeps: corner name to (16 feedthrough figures in dB, chosen code)."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    codes = np.arange(16)
    for corner, (figures, chosen) in sweeps.items():
        colour = CORNER_COLOURS.get(corner)
        axes.plot(codes, figures, "o-", ms=3, lw=1.0, color=colour, label=corner)
        axes.plot([chosen], [figures[chosen]], "s", ms=9, mfc="none", mew=1.5, color=colour)
    axes.plot([], [], "s", ms=9, mfc="none", mew=1.5, color="0.3", label="chosen code")
    axes.set_xticks(codes)
    axes.set_xticklabels([format(code, "04b") for code in codes], fontsize=7)
    axes.set_xlabel("trim[3:0]")
    axes.set_ylabel("feedthrough (dB)")
    save(plt, figure, axes, image_path, title, "lower left")


def model_spectrum(frequency, level_dbc, spur, image_path, title):
    """level_dbc against frequency in Hz; spur is the index of the largest spur."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    floor = max(level_dbc.min() - 10, -160)
    axes.vlines(frequency / 1e9, floor, np.maximum(level_dbc, floor), lw=0.8, color="tab:blue")
    sfdr = -level_dbc[spur]
    axes.axhline(level_dbc[spur], ls="--", lw=0.8, color="tab:red")
    axes.plot([frequency[spur] / 1e9], [level_dbc[spur]], "o", ms=5, color="tab:red",
              label=f"largest spur, SFDR {sfdr:.1f} dB")
    axes.set_xlim(0, frequency[-1] / 1e9)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    save(plt, figure, axes, image_path, title, "upper right")


def pair_samples(data_path, image_path, title=PAIR_TITLE, frequency=measure.INPUT_FREQUENCY):
    """The pair's interleaved mid-hold samples over the input, and their spectrum."""
    plt = pyplot()
    waves = measure.read_wrdata(data_path, ["clock", "output_a", "output_b", "input"])
    t, inp = waves["time"], waves["input"]
    channels = {name: interleave.channel(t, waves["clock"], waves[f"output_{name}"], inp, CLOCK_PERIOD,
                                         frequency, measure.HOLDS, name) for name in "ab"}
    a, b = channels["a"], channels["b"]
    if b["instants"][0] < a["instants"][0]:
        samples = interleave.interleave(b["instants"], b["middle"], a["instants"], a["middle"], CLOCK_PERIOD)
    else:
        samples = interleave.interleave(a["instants"], a["middle"], b["instants"], b["middle"], CLOCK_PERIOD)
    cycles = round(frequency * CLOCK_PERIOD * measure.HOLDS)
    power = measure.power_spectrum(samples)
    level = 10 * np.log10(np.maximum(power / power[cycles], 1e-16))
    bins = np.arange(level.size) / (samples.size * CLOCK_PERIOD / 2)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE_IN[0], 2 * SIZE_IN[1]), dpi=DPI)
    shown = t >= min(a["instants"][0], b["instants"][0]) - CLOCK_PERIOD
    upper.plot(t[shown] * 1e9, inp[shown] * 1e3, color="0.6", lw=0.8, label="input at the pins")
    for name, colour in (("a", "tab:blue"), ("b", "tab:red")):
        upper.plot(channels[name]["instants"] * 1e9, channels[name]["middle"] * 1e3, "o", ms=3,
                   color=colour, label=f"channel {name}, mid-hold")
    upper.set_xlabel("sampling instant (ns)")
    upper.set_ylabel("differential (mV)")
    upper.set_title(title, fontsize=10)
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.vlines(bins / 1e9, -120, np.maximum(level, -120), lw=0.8, color="tab:blue", label="128 samples at 40 GS/s")
    lower.set_xlim(0, bins[-1] / 1e9)
    lower.set_ylim(-120, 10)
    lower.set_xlabel("frequency (GHz), 40 GS/s")
    lower.set_ylabel("level (dBc)")
    save(plt, figure, lower, image_path, "spectrum of the interleaved samples", "upper right")


def main(argv):
    plotters = {"held": held_samples, "pair": pair_samples}
    if len(argv) != 4 or argv[1] not in plotters:
        print("usage: python3 -m aegsampler.plots {held,pair} RECORD.dat OUT.png", file=sys.stderr)
        return 2
    try:
        plotters[argv[1]](Path(argv[2]), Path(argv[3]))
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
