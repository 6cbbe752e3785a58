import math

import numpy as np
import pytest

from aegsampler import model
from aegsampler.measure import CLOCK_PERIOD, INPUT_FREQUENCY, MeasurementError

KNOWN = {"gain": 1.12, "track_pole_hz": 27e9, "feedthrough": -1.5e-3, "droop_v_per_s": 2e7,
         "third_order_per_v2": -0.45}
STEP = 0.5e-12
SKEW = 0.37e-12


def record(parameters, periods=72, amplitude=0.1):
    times = np.arange(0.0, periods * CLOCK_PERIOD, STEP)
    clock = 0.2 * np.sin(2 * np.pi * (times - SKEW) / CLOCK_PERIOD)
    vin = amplitude * np.sin(2 * np.pi * INPUT_FREQUENCY * times + 0.3)
    return times, clock, model.simulate(times, vin, clock, parameters), vin


def fitted(parameters, **options):
    times, clock, out, vin = record(parameters, **options)
    return model.fit(times, clock, out, vin)[0]


def test_known_parameters_come_back():
    found = fitted(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("name", model.NAMES)
def test_each_parameter_doubled_is_seen(name):
    changed = dict(KNOWN, **{name: 2 * KNOWN[name]})
    assert fitted(changed)[name] == pytest.approx(changed[name], rel=0.01)


@pytest.mark.parametrize("name", ["feedthrough", "third_order_per_v2", "droop_v_per_s"])
def test_swapped_sign_is_seen(name):
    changed = dict(KNOWN, **{name: -KNOWN[name]})
    assert fitted(changed)[name] == pytest.approx(changed[name], rel=0.01)


def test_aperture_and_delay_of_a_shifted_record():
    times, clock, out, vin = record(KNOWN)
    lag = 6e-12
    later = np.interp(times - lag, times, out)
    found, seen = model.fit(times[40:], clock[40:], later[40:], vin[40:])
    assert found["gain"] == pytest.approx(KNOWN["gain"], rel=0.01)
    assert found["third_order_per_v2"] == pytest.approx(KNOWN["third_order_per_v2"], rel=0.03)
    assert seen["delay_ps"] == pytest.approx(lag * 1e12, abs=1.0)


def test_equations_hold_and_track():
    times = np.arange(0.0, 4 * CLOCK_PERIOD, 0.05e-12)
    clock = np.where((times % CLOCK_PERIOD) < CLOCK_PERIOD / 2, 1.0, -1.0)
    vin = 0.05 + 1e9 * times * 0.01
    parameters = dict(KNOWN, droop_v_per_s=1e6, feedthrough=0.1, third_order_per_v2=0.0)
    out = model.simulate(times, vin, clock, parameters)
    edge = np.searchsorted(times, 1.5 * CLOCK_PERIOD)
    later = np.searchsorted(times, 1.9 * CLOCK_PERIOD)
    expected = (out[edge - 1] + 0.1 * (vin[later] - vin[edge - 1])
                + 1e6 * (times[later] - times[edge - 1]))
    assert out[later] == pytest.approx(expected, abs=2e-6)
    # late in track the output lags its target by about one time constant
    tau = 1 / (2 * math.pi * KNOWN["track_pole_hz"])
    late = np.searchsorted(times, 1.45 * CLOCK_PERIOD)
    slope = 1e7
    assert out[late] == pytest.approx(KNOWN["gain"] * (vin[late] - slope * tau), abs=2e-4)


def test_too_few_holds_fail():
    times, clock, out, vin = record(KNOWN, periods=12)
    with pytest.raises(MeasurementError, match="holds"):
        model.fit(times, clock, out, vin)
    with pytest.raises(MeasurementError, match="at least"):
        model.fit(times, clock, out, vin, holds=8)


def test_garbled_records_fail():
    times, clock, out, vin = record(KNOWN)
    broken = out.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.fit(times, clock, broken, vin)
    with pytest.raises(MeasurementError):
        model.fit(times, clock, out[:-1], vin)
    noise = np.random.default_rng(1).normal(0.0, 0.02, out.size)
    with pytest.raises(MeasurementError):
        model.fit(times, clock, out + noise, vin)


def test_parameters_are_checked():
    with pytest.raises(MeasurementError, match="lack"):
        model.check_parameters({"gain": 1.0})
    with pytest.raises(MeasurementError, match="positive"):
        model.check_parameters(dict(KNOWN, track_pole_hz=0.0))
