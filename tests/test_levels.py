import numpy as np
import pytest

from aegsampler.levels import least_level, phase_levels
from aegsampler.measure import MeasurementError

PERIOD = 50e-12


def record(track_level, hold_level, periods=12):
    t = np.arange(0, periods * PERIOD, 0.1e-12)
    clock = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    wave = np.where(clock > 0, track_level, hold_level)
    return t, clock, wave


def test_track_and_hold_levels_in_both_orders():
    assert phase_levels(*record(2.0, 1.6)) == pytest.approx((2.0, 1.6), abs=1e-9)
    assert phase_levels(*record(1.6, 2.0)) == pytest.approx((1.6, 2.0), abs=1e-9)


def test_swapped_clock_swaps_the_levels():
    t, clock, wave = record(2.0, 1.6)
    assert phase_levels(t, -clock, wave) == pytest.approx((1.6, 2.0), abs=1e-9)


def test_short_or_garbled_record_fails():
    t, clock, wave = record(2.0, 1.6, periods=6)
    with pytest.raises(MeasurementError, match="fewer than two"):
        phase_levels(t, clock, wave)
    t, clock, wave = record(2.0, 1.6)
    wave[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        phase_levels(t, clock, wave)


def test_least_level_skips_the_settling_part():
    t, clock, wave = record(2.0, 1.6)
    wave = wave - 0.5 * (t < 0.2e-9)
    assert least_level(t, wave) == pytest.approx(1.6, abs=1e-9)
    assert least_level(t, -wave) == pytest.approx(-2.0, abs=1e-9)


def test_least_level_of_a_short_or_garbled_record_fails():
    t, clock, wave = record(2.0, 1.6, periods=4)
    with pytest.raises(MeasurementError, match="no record"):
        least_level(t, wave)
    t, clock, wave = record(2.0, 1.6)
    wave[3000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        least_level(t, wave)
