"""Node levels in track and in hold: python3 -m aegsampler.levels (post of the levels bench)."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import CLOCK_PERIOD, MeasurementError

NODES = {
    "tia_collector": "v(xdut.tp)",
    "inverter_emitter": "v(xdut.xfi.ea)",
    "b": "v(xdut.bp)",
    "h": "v(xdut.hp)",
    "cascode_emitter": "v(xdut.xsef.yp)",
    "switch_emitter": "v(xdut.xsef.ep)",
    "cascode_base": "v(xdut.vhc)",
    "driver_emitter": "v(xdut.xdrv.ep)",
    "clock_track_switch": "v(xdut.ckt)",
    "output": "v(outp)",
}
SETTLE = 0.3e-9
LAST_PART = 0.3


def phase_levels(t, clock, wave, period=CLOCK_PERIOD, settle=SETTLE):
    """Mean of the wave over the last part of each track and each hold, as (track, hold).

    Track runs from a rising clock crossing to the next falling one. Only whole phases
    after settle seconds count.
    """
    t, (clock, wave) = measure.as_record(t, clock, wave)
    rising = measure.clock_crossings(t, clock, "rising")
    falling = measure.clock_crossings(t, clock, "falling")
    means = {"track": [], "hold": []}
    for name, starts, ends in (("track", rising, falling), ("hold", falling, rising)):
        for start in starts[starts >= settle]:
            later = ends[ends > start]
            if not later.size:
                continue
            end = later[0]
            if end - start > 0.75 * period:
                raise MeasurementError(f"a {name} phase lasts {(end - start) * 1e12:.1f} ps")
            keep = (t >= end - LAST_PART * (end - start)) & (t < end)
            if np.count_nonzero(keep) < 2:
                raise MeasurementError(f"too few points in the {name} phase at {start * 1e12:.1f} ps")
            means[name].append(float(np.mean(wave[keep])))
    if len(means["track"]) < 2 or len(means["hold"]) < 2:
        raise MeasurementError("fewer than two whole track and hold phases after settling")
    return float(np.mean(means["track"])), float(np.mean(means["hold"]))


def least_level(t, wave, settle=SETTLE):
    """Least value of the wave after settle seconds."""
    t, (wave,) = measure.as_record(t, wave)
    keep = t >= settle
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"no record after {settle * 1e9:.2f} ns")
    return float(np.min(wave[keep]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    waves = measure.read_wrdata(Path(folder) / "levels.dat", ["clock", *NODES.values()])
    for name, column in NODES.items():
        track, hold = phase_levels(waves["time"], waves["clock"], waves[column])
        print(f"{name}_track_v = {track:.3f}")
        print(f"{name}_hold_v = {hold:.3f}")

    # the driver's emitters are its short-channel tails' drains
    least = least_level(waves["time"], waves[NODES["driver_emitter"]])
    print(f"driver_emitter_least_v = {least:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
