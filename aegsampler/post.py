"""Post-processing of the bench decks: python3 -m aegsampler.post BENCH."""

import os
import sys
from pathlib import Path

from . import interleave, measure
from .measure import CLOCK_PERIOD, INPUT_FREQUENCY, MeasurementError
from .netlist import read_devices
from .pair_trim import IMAGE_FREQUENCY
from .stress import (current_name, needed_nodes, npn_devices, read_card, running_figures,
                     stress_figures)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def sim(folder):
    waves = measure.read_wrdata(folder / "sim.dat", ["clock", "output", "input", "supply"])
    t = waves["time"]
    result = measure.analyse(t, waves["clock"], waves["output"], waves["input"],
                             CLOCK_PERIOD, INPUT_FREQUENCY)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not set")
    power = measure.power_mw(t, vdd + 0 * t, waves["supply"], CLOCK_PERIOD)
    print(f"sample_error_lsb = {result['sample_error_lsb']:.4f}")
    print(f"power_mw = {power:.3f}")
    print(f"thd_untrimmed_dbc = {result['thd_dbc']:.2f}")
    print(f"thd78_untrimmed_dbc = {result['thd78_dbc']:.2f}")
    print(f"delay_ps = {result['delay_ps']:.2f}")


def pair_sim(folder):
    waves = measure.read_wrdata(folder / "pair_sim.dat", ["clock", "output_a", "output_b", "input", "supply"])
    t = waves["time"]
    for name, output in (("a", "output_a"), ("b", "output_b")):
        result = interleave.channel(t, waves["clock"], waves[output], waves["input"], CLOCK_PERIOD,
                                    INPUT_FREQUENCY, measure.HOLDS, name)
        print(f"sample_error_{name}_lsb = {result['sample_error_lsb']:.4f}")
        print(f"gain_{name}_db = {result['gain_db']:.3f}")
        print(f"delay_{name}_ps = {result['delay_ps']:.2f}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not set")
    print(f"power_mw = {measure.power_mw(t, vdd + 0 * t, waves['supply'], CLOCK_PERIOD):.3f}")


def pair_image(folder):
    waves = measure.read_wrdata(folder / "pair_image.dat", ["clock", "output_a", "output_b", "input"])
    figures = interleave.pair_figures(waves["time"], waves["clock"], waves["output_a"], waves["output_b"],
                                      waves["input"], CLOCK_PERIOD, IMAGE_FREQUENCY, measure.HOLDS)
    print(f"image_dbc = {figures['image_dbc']:.2f}")
    print(f"skew_ps = {figures['skew_ps']:.4f}")
    print(f"gain_ratio_db = {figures['gain_ratio_db']:.4f}")


def stress(folder):
    devices = read_devices(folder / "cells.spice", folder / "run.sp")
    card = read_card(folder / "run.sp")
    nodes = [f"v({node})" for node in needed_nodes(devices)]
    currents = [current_name(device, card) for device in npn_devices(devices)]
    powerup = measure.read_raw(folder / "powerup.raw", nodes)
    running = measure.read_raw(folder / "running.raw", nodes + currents)

    runs = [stress_figures(waves, devices) for waves in (powerup, running)]
    worst = {figure: max((run[figure] for run in runs), key=lambda pair: pair[0]) for figure in runs[0]}
    for figure, (value, device) in worst.items():
        print(f"{figure} = {value:.4f}")
        print(f"worst device for {figure.removesuffix('_v')}: {device}")

    for figure, (value, device, detail) in running_figures(running, devices, card).items():
        print(f"{figure} = {value:.4f}")
        print(f"worst device for {figure.rsplit('_', 1)[0]}: {device} ({detail})")


def main(argv):
    benches = {"sim": sim, "pair_sim": pair_sim, "pair_image": pair_image, "stress": stress}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m aegsampler.post {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
