import math

import numpy as np

PERIOD = 50e-12
FREQUENCY = 4.0625e9
AMPLITUDE = 0.1
LSB = 2 * AMPLITUDE / 32
CLOCK_SKEW = 0.37e-12


def tone(times, amplitude=AMPLITUDE, frequency=FREQUENCY, phase=0.3, harmonics=()):
    """Sine plus (order, dBc) harmonics, each at its own phase."""
    wave = amplitude * np.sin(2 * np.pi * frequency * times + phase)
    for order, level in harmonics:
        wave = wave + amplitude * 10 ** (level / 20) * np.sin(
            2 * np.pi * order * frequency * times + 0.7 * order)
    return wave


def falling_crossings(count, period=PERIOD):
    return CLOCK_SKEW + period * (np.arange(count) + 0.5)


def two_poles(times, wave, tau, poles=2):
    """Cascade of single poles, exact for a wave linear between time points."""
    step = times[1] - times[0]
    decay = math.exp(-step / tau)
    ramp = 1 - tau * (1 - decay) / step
    for _ in range(poles):
        result = np.empty_like(wave)
        state = wave[0]
        previous = wave[0]
        for index, value in enumerate(wave.tolist()):
            state = decay * state + (1 - decay) * previous + (value - previous) * ramp
            result[index] = state
            previous = value
        wave = result
    return wave


def sampler(periods=72, step=0.05e-12, pole=3e-12, leak=0.0, lag=0.0, planted=None,
            period=PERIOD, frequency=FREQUENCY):
    """Ideal track and hold of a differential sine, then two output poles.

    The clock (clkp - clkn) is a sine whose falling zero crossings start the
    holds. In hold the output is the value at the crossing plus leak times the
    input change since then, both taken lag seconds late. planted = (hold
    index, volts) offsets one held value.
    """
    times = np.arange(0.0, periods * period, step)
    clock = 0.4 * np.sin(2 * np.pi * (times - CLOCK_SKEW) / period)
    inp = tone(times, frequency=frequency)

    crossings = falling_crossings(periods, period)
    held = inp.copy()
    for index, start in enumerate(crossings):
        hold = (times >= start) & (times < start + period / 2)
        sampled = np.interp(start, times, inp)
        late = np.interp(times[hold] - lag, times, inp) - np.interp(start - lag, times, inp)
        held[hold] = sampled + leak * late
        if planted is not None and planted[0] == index:
            held[hold] += planted[1]
    out = two_poles(times, held, pole)
    return {"t": times, "clock": clock, "inp": inp, "out": out, "crossings": crossings}
