"""Waveform reading and the sampler's figures of merit.

Every function raises MeasurementError when a figure cannot be measured.
No function returns a zero or a default in place of a figure.
"""

import math
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 50e-12
INPUT_FREQUENCY = 20e9 * 13 / 64
HOLDS = 64
READ_FIRST = 0.60
READ_LAST = 0.96
READ_MID = 0.50
READ_LATE = 0.78
HOLD_RATIO = 0.5
LSB_STEPS = 32


ONSET_LOW = 0.1
ONSET_HIGH = 0.3
LONGEST_DELAY = 0.4

HOLD_READS = tuple(0.50 + 0.05 * index for index in range(7))
FEWEST_READS = 3
FEWEST_HOLDS = 4


class MeasurementError(Exception):
    pass


# waveform files

def _check_record(source, time, columns):
    if len(time) < 2:
        raise MeasurementError(f"{source}: {len(time)} time points, need at least 2")
    for name, values in columns.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasurementError(
                f"{source}: column {name} is not finite (NaN or inf) at point {bad[0]} "
                f"(time {time[bad[0]]:.6g} s)")
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasurementError(
            f"{source}: time does not increase at point {index} "
            f"({time[index - 1]:.9g} s then {time[index]:.9g} s)")


def _pick(source, available, names):
    lowered = [name.lower() for name in available]
    picked = {}
    for name in names:
        count = lowered.count(name.lower())
        if count == 0:
            raise MeasurementError(
                f"{source}: no column {name!r}; the file has {', '.join(available)}")
        if count > 1:
            raise MeasurementError(f"{source}: column {name!r} appears {count} times")
        picked[name] = lowered.index(name.lower())
    return picked


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by "time" and by each requested name.
    Names are matched without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    header_line, header = lines[0]
    if all(_is_number(token) for token in header):
        raise MeasurementError(
            f"{path}: line {header_line} is numbers, not a header of vector names "
            "(set wr_vecnames before wrdata)")
    if header[0].lower() != "time":
        raise MeasurementError(f"{path}: first column is {header[0]!r}, expected time")
    if [name.lower() for name in header].count("time") > 1:
        raise MeasurementError(
            f"{path}: several time columns (set wr_singlescale before wrdata)")
    for token in header:
        if _is_number(token):
            raise MeasurementError(
                f"{path}: header has a number {token!r} where a name belongs, "
                "so a column name is missing")

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    counts = {len(fields) for _, fields in rows}
    if len(counts) == 1 and len(header) not in counts:
        raise MeasurementError(
            f"{path}: header names {len(header)} columns but every row has {counts.pop()}, "
            "so a column name is missing or extra")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header has "
                f"{len(header)} (truncated row?)")
    picked = _pick(path, header, names)
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for column, token in zip(header, fields):
                if not _is_number(token):
                    raise MeasurementError(
                        f"{path}: line {number}, column {column}: {token!r} is not a number")
        raise

    time = data[:, 0]
    result = {"time": time}
    for name, index in picked.items():
        result[name] = data[:, index]
    _check_record(path, time, result)
    return result


def read_raw(path, names):
    """Read a transient from a SPICE raw file (binary or ascii) through spicelib.

    Returns a dict of float arrays keyed by "time" and by each requested name.
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        raw = RawRead(path, traces_to_read=None, verbose=False)
        available = raw.get_trace_names()
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable raw file ({error})") from error
    if not available:
        raise MeasurementError(f"{path}: no plot or no variables in the raw file")
    time_name = next((name for name in available if name.lower() == "time"), None)
    if time_name is None:
        raise MeasurementError(
            f"{path}: no time variable, so the raw file is not a transient "
            f"(variables {', '.join(available)})")
    picked = _pick(path, available, names)

    result = {}
    try:
        result["time"] = np.asarray(raw.get_trace(time_name).get_wave(), dtype=float)
        for name, index in picked.items():
            wave = np.asarray(raw.get_trace(available[index]).get_wave())
            if np.iscomplexobj(wave):
                raise MeasurementError(f"{path}: {name} is complex, not a transient")
            result[name] = wave.astype(float)
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path}: raw data could not be read ({error})") from error
    for name, values in result.items():
        if len(values) != len(result["time"]):
            raise MeasurementError(f"{path}: {name} has {len(values)} points, time has "
                                   f"{len(result['time'])}")
    _check_record(path, result["time"], result)
    return result


# clock and hold windows

def as_record(t, *waves):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    for wave in arrays:
        if wave.shape != t.shape:
            raise MeasurementError(
                f"waveform has {wave.shape} points, time has {t.shape}")
    _check_record("waveform", t, {f"wave {index}": wave for index, wave in enumerate([t] + arrays)})
    return t, arrays


def clock_crossings(t, clock, edge="falling"):
    """Interpolated zero crossings of the differential clock, falling or rising."""
    t, (clock,) = as_record(t, clock)
    if edge == "falling":
        index = np.flatnonzero((clock[:-1] > 0) & (clock[1:] <= 0))
    elif edge == "rising":
        index = np.flatnonzero((clock[:-1] <= 0) & (clock[1:] > 0))
    else:
        raise ValueError(f"edge must be 'falling' or 'rising', not {edge!r}")
    before, after = clock[index], clock[index + 1]
    return t[index] + (t[index + 1] - t[index]) * before / (before - after)


def _mean_slope(t, out, starts, period, points):
    phase = np.arange(points) * (period / points)
    middle = 0.5 * (t[1:] + t[:-1])
    slope = np.abs(np.diff(out) / np.diff(t))
    folded = [np.interp(start + phase, middle, slope) for start in starts]
    return phase, np.mean(folded, axis=0)


def output_delay(t, out, clock, period, points=1000):
    """Clock-to-output delay in seconds, from the folded mean absolute output slope.

    The fold starts at each falling clock crossing. From the quietest phase of
    the hold the fold is followed forward to the acquisition that ends the hold.
    Its rising edge, taken where it passes a tenth and three tenths of the
    slope's range, is extended back to the hold's floor; that foot is where the
    output starts to acquire again. The delay is the foot less half a period.
    """
    t, (out, clock) = as_record(t, out, clock)
    crossings = clock_crossings(t, clock)
    middle_first = 0.5 * (t[0] + t[1])
    middle_last = 0.5 * (t[-1] + t[-2])
    starts = crossings[(crossings >= middle_first) & (crossings + period <= middle_last)]
    if starts.size < 2:
        raise MeasurementError(
            f"only {starts.size} whole clock periods in the record, cannot fold the output slope")
    phase, slope = _mean_slope(t, out, starts, period, points)

    quiet = int(np.argmin(slope))
    floor, top = slope[quiet], float(np.max(slope))
    if not top > floor:
        raise MeasurementError("the folded output slope is flat, so no hold is seen")
    order = (quiet + np.arange(points)) % points
    step = phase[1] - phase[0]

    def rise(share):
        level = floor + share * (top - floor)
        above = np.flatnonzero(slope[order] > level)
        if above.size == 0:
            raise MeasurementError("the folded output slope never rises after the hold")
        index, previous = order[above[0]], order[above[0] - 1]
        low, high = slope[previous], slope[index]
        return quiet_phase(previous) + step * (level - low) / (high - low), level

    def quiet_phase(index):
        return phase[quiet] + step * ((index - quiet) % points)

    early, early_level = rise(ONSET_LOW)
    late, late_level = rise(ONSET_HIGH)
    foot = early - (late - early) * (early_level - floor) / (late_level - early_level)
    delay = (foot - 0.5 * period) % period
    if delay > 0.75 * period:
        delay -= period
    if not -0.1 * period <= delay <= LONGEST_DELAY * period:
        raise MeasurementError(
            f"the output acquires {delay * 1e12:.1f} ps after the rising clock crossing, so the "
            "windows after the falling crossings are not holds (track and hold swapped?)")
    return float(delay)


def hold_windows(t, clock, period, delay, edge="falling"):
    """Hold windows at the output, as rows of (start, end) in seconds.

    Each window runs from a falling clock crossing plus the delay for half a
    period. Only windows wholly inside the record are returned.
    """
    t, (clock,) = as_record(t, clock)
    starts = clock_crossings(t, clock, edge) + delay
    ends = starts + 0.5 * period
    inside = (starts >= t[0]) & (ends <= t[-1])
    return np.column_stack([starts[inside], ends[inside]])


def read_at(t, v, windows, fraction):
    """Linear interpolation of v at the given fraction of each window."""
    t, (v,) = as_record(t, v)
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    if not 0.0 <= fraction <= 1.0:
        raise MeasurementError(f"read fraction {fraction} is outside 0 to 1")
    instants = windows[:, 0] + fraction * (windows[:, 1] - windows[:, 0])
    outside = np.flatnonzero((instants < t[0]) | (instants > t[-1]))
    if outside.size:
        raise MeasurementError(
            f"read at {instants[outside[0]]:.6g} s is outside the record "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return np.interp(instants, t, v)


def check_hold(t, out, windows, ratio=HOLD_RATIO):
    """Check that the windows are holds and return the slope ratio inside/outside.

    Outside means the rest of the span from the first window start to the last
    window end. Raises when the ratio is not below the limit.
    """
    t, (out,) = as_record(t, out)
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    if len(windows) == 0:
        raise MeasurementError("no hold windows to check")
    middle = 0.5 * (t[1:] + t[:-1])
    step = np.diff(t)
    slope = np.abs(np.diff(out) / step)
    span = (middle >= windows[0, 0]) & (middle <= windows[-1, 1])
    position = np.searchsorted(windows[:, 0], middle, side="right") - 1
    inside = span & (position >= 0)
    inside[inside] = middle[inside] <= windows[position[inside], 1]
    outside = span & ~inside
    if step[inside].sum() <= 0 or step[outside].sum() <= 0:
        raise MeasurementError("the windows leave no time inside or outside to compare slopes")
    mean_inside = np.sum(slope[inside] * step[inside]) / step[inside].sum()
    mean_outside = np.sum(slope[outside] * step[outside]) / step[outside].sum()
    if not mean_inside < ratio * mean_outside:
        raise MeasurementError(
            f"the windows are not holds: mean output slope inside is "
            f"{mean_inside / mean_outside if mean_outside > 0 else math.inf:.3g} of that "
            f"outside, limit {ratio} (track and hold edges swapped?)")
    return mean_inside / mean_outside


# figures

def power_spectrum(samples):
    """One-sided power of each bin of a record, as the mean square of that bin's tone.

    DC is weighted as a tone, so its bin reads twice its mean square; no figure reads it."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    spectrum = np.fft.rfft(samples)
    weight = np.full(spectrum.size, 2.0)
    if count % 2 == 0:
        # the Nyquist bin has no mirror image
        weight[-1] = 1.0
    return weight * np.abs(spectrum) ** 2 / count ** 2


def _coherent(figure, samples, cycles, fewest):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < fewest:
        raise MeasurementError(
            f"{figure} needs a 1-D record of at least {fewest} samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{figure} record holds NaN or inf")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a whole number below N/2")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(
            f"{cycles} cycles and {count} samples are not coprime, so samples repeat")
    return samples, count, cycles


def thd_dbc(samples, cycles, harmonics=range(2, 10)):
    """THD in dBc of a coherent record holding a whole number of input cycles."""
    samples, count, cycles = _coherent("THD", samples, cycles, 4)

    bins = set()
    for harmonic in harmonics:
        place = harmonic * cycles % count
        place = min(place, count - place)
        if place == 0:
            raise MeasurementError(f"harmonic {harmonic} aliases onto DC")
        if place == cycles:
            raise MeasurementError(f"harmonic {harmonic} aliases onto the fundamental")
        bins.add(place)

    power = power_spectrum(samples)
    fundamental = power[cycles]
    if fundamental <= 0:
        raise MeasurementError("no power at the fundamental")
    distortion = sum(power[place] for place in bins)
    if distortion <= 0:
        raise MeasurementError("no power at any harmonic, THD is not measurable")
    return 10 * math.log10(distortion / fundamental)


def sfdr_db(samples, cycles):
    """SFDR in dB of a coherent record: the fundamental over the largest other bin, DC left out."""
    samples, _, cycles = _coherent("SFDR", samples, cycles, 8)

    power = power_spectrum(samples)
    fundamental = power[cycles]
    if fundamental <= 0:
        raise MeasurementError("no power at the fundamental")
    spur = float(np.max(np.delete(power[1:], cycles - 1)))
    if spur <= 0:
        raise MeasurementError("no power in any bin but the fundamental, SFDR is not measurable")
    return 10 * math.log10(fundamental / spur)


def hold_feedthrough(out_reads, in_reads):
    """Hold feedthrough from several reads a hold over the hold's plateau.

    Row k of each array holds the reads of hold k, in time order; in_reads is the
    input at the pins at the same instants less the clock-to-output delay. The
    output's change since the first read is regressed on the input's change since
    the first read, over every later read of every hold at once, after the mean
    change of each read instant over all holds (the waveform common to every hold)
    is taken out. Returns (level in dB, sign).
    """
    arrays = [np.asarray(values, dtype=float) for values in (out_reads, in_reads)]
    if arrays[0].shape != arrays[1].shape or arrays[0].ndim != 2:
        raise MeasurementError("feedthrough reads differ in shape")
    holds, reads = arrays[0].shape
    if reads < FEWEST_READS:
        raise MeasurementError(f"feedthrough needs at least {FEWEST_READS} reads a hold, got {reads}")
    if holds < FEWEST_HOLDS:
        raise MeasurementError(f"feedthrough needs at least {FEWEST_HOLDS} holds, got {holds}")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasurementError("feedthrough reads hold NaN or inf")
    changes = []
    for values in arrays:
        change = values[:, 1:] - values[:, :1]
        changes.append((change - change.mean(axis=0)).ravel())
    out_change, in_change = changes
    weight = float(in_change @ in_change)
    if not weight > 0:
        raise MeasurementError("the input does not change within the holds")
    slope = float(in_change @ out_change) / weight
    if slope == 0:
        raise MeasurementError("the output does not follow the input in hold at all")
    return 20 * math.log10(abs(slope)), 1 if slope > 0 else -1


def fit_sine(times, values, frequency):
    """Least-squares sine of a known frequency.

    Returns (amplitude, phase, offset) for offset + amplitude * sin(2 pi f t + phase).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasurementError("sine fit times and values differ in shape")
    if times.size < 4:
        raise MeasurementError(f"sine fit needs at least 4 points, got {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("sine fit data holds NaN or inf")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasurementError("sample instants do not determine a sine (all at one phase?)")
    return math.hypot(sine, cosine), math.atan2(cosine, sine), float(offset)


def sample_error_lsb(sample_times, reads_list, frequency):
    """Largest read error against one fitted sine, in LSB of that sine.

    Every array in reads_list holds one read per hold, taken for the sampling
    instants in sample_times. LSB is 2 x amplitude / 32.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    reads = [np.asarray(values, dtype=float) for values in reads_list]
    if not reads:
        raise MeasurementError("no reads for the sample error")
    for values in reads:
        if values.shape != sample_times.shape:
            raise MeasurementError(
                f"{values.shape} reads for {sample_times.shape} sampling instants")
    times = np.concatenate([sample_times] * len(reads))
    values = np.concatenate(reads)
    amplitude, phase, offset = fit_sine(times, values, frequency)
    lsb = 2 * amplitude / LSB_STEPS
    if lsb <= 0:
        raise MeasurementError("the fitted sine has no amplitude")
    fitted = offset + amplitude * np.sin(2 * np.pi * frequency * times + phase)
    return float(np.max(np.abs(values - fitted)) / lsb)


def power_mw(t, v, i, period):
    """Mean of v x i in mW over the last whole number of periods of the record.

    The current is positive into the circuit.
    """
    t, (v, i) = as_record(t, v, i)
    periods = math.floor((t[-1] - t[0]) / period * (1 + 1e-12))
    if periods < 1:
        raise MeasurementError(
            f"record of {(t[-1] - t[0]) * 1e12:.4g} ps is shorter than one period")
    start = t[-1] - periods * period
    keep = t > start
    times = np.concatenate([[start], t[keep]])
    product = np.concatenate([[np.interp(start, t, v) * np.interp(start, t, i)], (v * i)[keep]])
    energy = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times))
    return float(1e3 * energy / (periods * period))


# picking

def least_feedthrough(codes, figures):
    """The code whose feedthrough (dB) is least; the first one on a tie."""
    codes = list(codes)
    figures = [float(value) for value in figures]
    if len(codes) != len(figures) or not codes:
        raise MeasurementError(f"{len(codes)} codes for {len(figures)} feedthrough figures")
    if not all(math.isfinite(value) for value in figures):
        raise MeasurementError("a feedthrough figure is NaN or inf")
    return codes[figures.index(min(figures))]


def worst_of(values, sense="max"):
    """The largest (sense "max") or smallest (sense "min") value; the first one on a tie."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is NaN or inf")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


# bench entry

def analyse(t, clock, out, inp, period, frequency, holds=HOLDS, thd=None, source=None, delay=None):
    """Every hold figure of one transient, on the last `holds` whole holds.

    t, clock (clkp - clkn), out and inp (both differential) are arrays.
    THD is measured when the holds span a whole number of input cycles, and
    thd=True makes that a requirement; thd=False leaves THD out. Errors are
    prefixed with source (the waveform file) when it is given.

    Feedthrough is the regression of the output's change since 50 % of the window on
    the input's change, over seven reads from 50 % to 80 %: the circuit's output has
    settled from the hold step by then and the next acquisition has not started.
    Settling that outlasts 50 % is read as coupling. A given delay (seconds) replaces the
    measured clock-to-output delay.
    """
    try:
        return _analyse(t, clock, out, inp, period, frequency, holds, thd, delay)
    except MeasurementError as error:
        if source is None:
            raise
        raise MeasurementError(f"{source}: {error}") from error


def _analyse(t, clock, out, inp, period, frequency, holds, thd, delay):
    t, (clock, out, inp) = as_record(t, clock, out, inp)
    if delay is None:
        delay = output_delay(t, out, clock, period)
    windows = hold_windows(t, clock, period, delay)
    if len(windows) < holds:
        raise MeasurementError(f"too few holds: {len(windows)} in the record, need {holds}")
    windows = windows[-holds:]
    check_hold(t, out, windows)

    pins = windows - delay
    out_first = read_at(t, out, windows, READ_FIRST)
    out_last = read_at(t, out, windows, READ_LAST)

    # reads over the hold's plateau
    spacing = (HOLD_READS[1] - HOLD_READS[0]) * 0.5 * period
    span = (t >= windows[0, 0]) & (t <= windows[-1, 1])
    coarsest = float(np.max(np.diff(t[span]))) if np.count_nonzero(span) > 1 else math.inf
    if coarsest > spacing:
        raise MeasurementError(
            f"the record's time step reaches {coarsest * 1e12:.3g} ps in the holds, coarser "
            f"than the {spacing * 1e12:.3g} ps between feedthrough reads")
    out_reads = np.column_stack([read_at(t, out, windows, share) for share in HOLD_READS])
    in_reads = np.column_stack([read_at(t, inp, pins, share) for share in HOLD_READS])
    level_db, sign = hold_feedthrough(out_reads, in_reads)

    middle = read_at(t, out, windows, READ_MID)
    held_amplitude = fit_sine(pins[:, 0], middle, frequency)[0]
    input_amplitude = fit_sine(pins[:, 0], read_at(t, inp, pins, 0.0), frequency)[0]
    if not input_amplitude > 0:
        raise MeasurementError("the input has no amplitude at the sampling instants")

    result = {
        "delay_ps": float(delay * 1e12),
        "gain_db": 20 * math.log10(held_amplitude / input_amplitude),
        "feedthrough_db": level_db,
        "feedthrough_sign": sign,
        "sample_error_lsb": sample_error_lsb(pins[:, 0], [out_first, out_last], frequency),
        "holds": int(holds),
    }

    cycles = frequency * period * holds
    whole = abs(cycles - round(cycles)) < 1e-6 * max(1.0, cycles)
    if thd is True and not whole:
        raise MeasurementError(
            f"{holds} holds span {cycles:.6g} input cycles, not a whole number, so THD "
            "is not coherent")
    if thd is not False and whole:
        result["thd_dbc"] = thd_dbc(middle, round(cycles))
        result["thd78_dbc"] = thd_dbc(read_at(t, out, windows, READ_LATE), round(cycles))
    return result
