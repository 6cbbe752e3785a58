"""The interleaved pair's figures and the arithmetic of its trim search.

Channel a holds after the falling crossings of the differential clock and
channel b after the rising ones, so together they sample at twice the clock
rate. Every function raises MeasurementError when a figure cannot be measured.
"""

import math

import numpy as np

from . import measure
from .measure import MeasurementError

SPACING_TOLERANCE = 0.1
CLOCK_SIGNS = {"a": 1.0, "b": -1.0}


# channels

def channel(t, clock, out, inp, period, frequency, holds, name, delay=None):
    """One channel's sampling instants, mid-hold reads and single-channel figures.

    Channel b is measured on the negated clock, so its holds follow the rising
    crossings of clock. The instants are the hold windows less the clock-to-output
    delay, measured unless it is given, which puts them on the clock crossings at
    the pins.
    """
    if name not in CLOCK_SIGNS:
        raise ValueError(f"channel must be 'a' or 'b', not {name!r}")
    t, (clock, out, inp) = measure.as_record(t, clock, out, inp)
    clock = CLOCK_SIGNS[name] * clock

    result = measure.analyse(t, clock, out, inp, period, frequency, holds=holds, thd=False, delay=delay)
    if delay is None:
        delay = result["delay_ps"] * 1e-12
    windows = measure.hold_windows(t, clock, period, delay)[-holds:]
    result["instants"] = windows[:, 0] - delay
    result["middle"] = measure.read_at(t, out, windows, measure.READ_MID)
    return result


def _series(label, instants, values):
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.ndim != 1 or instants.shape != values.shape:
        raise MeasurementError(
            f"channel {label}: {instants.shape} instants for {values.shape} values")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"channel {label}: instants or values hold NaN or inf")
    return instants, values


def interleave(a_instants, a_values, b_instants, b_values, period):
    """The 2N samples of both channels in time order a0 b0 a1 b1 ...

    Each b instant must fall after its own a and before the next a, and every
    spacing of the merged instants must lie within 10 % of half a period.
    """
    a_instants, a_values = _series("a", a_instants, a_values)
    b_instants, b_values = _series("b", b_instants, b_values)
    if a_instants.size != b_instants.size:
        raise MeasurementError(
            f"channel a holds {a_instants.size} samples and channel b {b_instants.size}")
    if a_instants.size == 0:
        raise MeasurementError("no samples to interleave")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"clock period {period} is not a positive number")

    # merged order
    instants = np.column_stack([a_instants, b_instants]).ravel()
    values = np.column_stack([a_values, b_values]).ravel()
    spacing = np.diff(instants)
    half = 0.5 * period
    bad = np.flatnonzero(np.abs(spacing - half) > SPACING_TOLERANCE * half)
    if bad.size:
        index = bad[0]
        raise MeasurementError(
            f"interleaved samples {index} and {index + 1} are {spacing[index] * 1e12:.3g} ps "
            f"apart, not {half * 1e12:.3g} ps within {SPACING_TOLERANCE:.0%} (channels out of "
            "order or a hold missing?)")
    return values


# figures

def image_dbc(samples, cycles):
    """The interleaving image at bin N/2 - cycles over the signal at bin cycles, in dB.

    samples is a coherent record of N interleaved samples holding a whole
    number of input cycles.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 4 or count % 2:
        raise MeasurementError(
            f"the image needs a 1-D record of an even number of samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("image record holds NaN or inf")
    if cycles != int(cycles) or not 0 < cycles < count // 2:
        raise MeasurementError(
            f"{cycles} cycles in {count} samples is not a whole number between 0 and N/2")
    cycles = int(cycles)
    image = count // 2 - cycles
    if image == cycles:
        raise MeasurementError(
            f"{cycles} cycles in {count} samples puts the image on the signal bin")

    power = measure.power_spectrum(samples)
    if not power[cycles] > 0:
        raise MeasurementError("no power at the signal bin")
    if not power[image] > 0:
        raise MeasurementError("no power at the image bin, the image is not measurable")
    return 10 * math.log10(power[image] / power[cycles])


def skew_and_gain(a_instants, a_values, b_instants, b_values, frequency):
    """Skew in seconds and gain ratio in dB of channel b against channel a.

    Each channel's reads are fitted with one sine of the known frequency
    against that channel's own instants. The skew is the phase of b less the
    phase of a over 2 pi f, wrapped into half an input period either way, so it
    is positive when b samples late. The spacing of the instants themselves is
    not part of it.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"input frequency {frequency} is not a positive number")
    a_amplitude, a_phase, _ = measure.fit_sine(*_series("a", a_instants, a_values), frequency)
    b_amplitude, b_phase, _ = measure.fit_sine(*_series("b", b_instants, b_values), frequency)
    if not (a_amplitude > 0 and b_amplitude > 0):
        raise MeasurementError("a channel's fitted sine has no amplitude")

    phase = (b_phase - a_phase + math.pi) % (2 * math.pi) - math.pi
    skew = phase / (2 * math.pi * frequency)
    return skew, 20 * math.log10(b_amplitude / a_amplitude)


def pair_figures(t, clock, out_a, out_b, inp, period, frequency, holds):
    """Every figure of the pair from one transient, on each channel's last `holds` holds.

    The 2 x holds mid-hold reads are interleaved in time order. When the
    record ends on an a hold, b's last holds start first and the stream begins
    with b; the figures do not depend on which channel leads. The image needs
    the interleaved record to hold a whole number of input cycles.
    """
    channels, errors = {}, {}
    for name, out in (("a", out_a), ("b", out_b)):
        try:
            channels[name] = channel(t, clock, out, inp, period, frequency, holds, name)
        except MeasurementError as error:
            errors[name] = error

    # the two channels are one circuit, so where one channel's own delay leaves windows that are
    # not holds (an output that moves before its acquisition puts the foot early), it takes the
    # other channel's; both failing is a failure
    borrowed = ""
    if len(errors) == 2:
        raise MeasurementError(f"channel a: {errors['a']}; channel b: {errors['b']}")
    for name, error in errors.items():
        other = "b" if name == "a" else "a"
        try:
            channels[name] = channel(t, clock, out_a if name == "a" else out_b, inp, period, frequency,
                                     holds, name, delay=channels[other]["delay_ps"] * 1e-12)
        except MeasurementError as again:
            raise MeasurementError(f"channel {name}: {error}; with channel {other}'s delay: {again}") from again
        borrowed = name
    a, b = channels["a"], channels["b"]

    # time order
    if b["instants"][0] < a["instants"][0]:
        samples = interleave(b["instants"], b["middle"], a["instants"], a["middle"], period)
    else:
        samples = interleave(a["instants"], a["middle"], b["instants"], b["middle"], period)

    cycles = frequency * period * holds
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(
            f"{2 * holds} interleaved samples span {cycles:.6g} input cycles, not a whole "
            "number, so the image is not coherent")
    cycles = round(cycles)
    skew, gain_ratio = skew_and_gain(a["instants"], a["middle"], b["instants"], b["middle"],
                                     frequency)

    figures = {
        "image_dbc": image_dbc(samples, cycles),
        "skew_ps": skew * 1e12,
        "gain_ratio_db": gain_ratio,
        "thd_dbc": measure.thd_dbc(samples, cycles),
    }
    for name, result in channels.items():
        figures[f"feedthrough_{name}_db"] = result["feedthrough_db"]
        figures[f"sample_error_{name}_lsb"] = result["sample_error_lsb"]
        figures[f"gain_{name}_db"] = result["gain_db"]
        figures[f"delay_{name}_ps"] = result["delay_ps"]
    figures["borrowed_delay"] = borrowed
    return figures


# trim search

def _finite(*values):
    return all(isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
               for value in values)


def linear_code(zero_code, zero_figure, end_code, end_figure, low, high):
    """The integer code in [low, high] nearest to the zero of the line through two points.

    A crossing exactly halfway between two codes goes to the higher code.
    """
    if not _finite(zero_code, zero_figure, end_code, end_figure):
        raise MeasurementError("a trim code or figure is NaN or inf")
    if low > high:
        raise ValueError(f"code range {low} to {high} is empty")
    if end_code == zero_code:
        raise MeasurementError(f"both points are at code {zero_code}, so the line has no slope")
    slope = (end_figure - zero_figure) / (end_code - zero_code)
    if not math.isfinite(slope) or slope == 0:
        raise MeasurementError(
            f"the figure moves {slope} a code between codes {zero_code} and {end_code}, "
            "so the line does not cross zero once")
    crossing = zero_code - zero_figure / slope
    if not math.isfinite(crossing):
        raise MeasurementError(f"the line crosses zero at {crossing}")
    return int(min(max(math.floor(crossing + 0.5), low), high))


def split_gain(steps, middle=8, low=0, high=15):
    """Gain codes (gain_a, gain_b) that raise b over a by `steps` codes.

    Channel b moves by half the steps rounded down and channel a by the rest the
    other way, so steps and -steps give the same two codes with the channels
    exchanged. Each code is then clipped to the range.
    """
    if steps != int(steps):
        raise ValueError(f"gain steps {steps} is not a whole number")
    if not low <= middle <= high:
        raise ValueError(f"middle code {middle} is outside {low} to {high}")
    steps = int(steps)
    steps_b = steps // 2
    gain_a = middle - (steps - steps_b)
    gain_b = middle + steps_b
    return min(max(gain_a, low), high), min(max(gain_b, low), high)


def least_image(records):
    """The (codes, image_dbc) record with the least image; the first one on a tie."""
    records = list(records)
    if not records:
        raise MeasurementError("no trim records to pick from")
    for record in records:
        if len(record) != 2:
            raise MeasurementError(f"trim record {record!r} is not (codes, image_dbc)")
        if not _finite(record[1]):
            raise MeasurementError(f"image of codes {record[0]} is {record[1]}, not a number")
    figures = [float(record[1]) for record in records]
    return records[figures.index(min(figures))]
