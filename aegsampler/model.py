"""The sampler's real-number model: its equations, the fit to a transistor transient, and the
model bench.

The equations are those of model/aegsampler.sv. In track the output follows
gain * (vin + third_order * vin**3) through one pole; in hold it keeps its value at the
falling edge, plus feedthrough times the input's change since the edge, plus droop times
the time since the edge."""

import json
import math
import os
from pathlib import Path

import numpy as np

from . import measure, trim
from .measure import CLOCK_PERIOD, HOLD_READS, INPUT_FREQUENCY, MeasurementError

NAMES = ("gain", "track_pole_hz", "feedthrough", "droop_v_per_s", "third_order_per_v2")
FIT_HOLDS = 64
FEWEST_FIT_HOLDS = 16
LOWEST_POLE = 3e9
HIGHEST_POLE = 300e9
LARGEST_LAG = 0.3 * CLOCK_PERIOD
WORST_RESIDUAL = 0.02


def check_parameters(parameters):
    missing = [name for name in NAMES if name not in parameters]
    unknown = sorted(set(parameters) - set(NAMES))
    if missing or unknown:
        raise MeasurementError(f"model parameters lack {', '.join(missing) or 'none'} and hold "
                               f"unknown {', '.join(unknown) or 'none'}")
    values = {}
    for name in NAMES:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"model parameter {name} = {parameters[name]!r} is not a number") from error
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError(f"a model parameter is not finite: {values}")
    if not values["track_pole_hz"] > 0:
        raise MeasurementError(f"the track pole must be positive, not {values['track_pole_hz']}")
    return values


# equations

def _crossing(t0, t1, c0, c1):
    return t0 + (t1 - t0) * c0 / (c0 - c1)


def _run(times, target, vin, clock, pole, feedthrough, droop, start=0.0):
    """The model's output on the time grid, for a given track target."""
    rate = 2 * math.pi * pole
    out = np.empty_like(times)
    value = start
    tracking = clock[0] > 0
    edge_time = edge_out = edge_in = 0.0
    if not tracking:
        edge_time, edge_out, edge_in = times[0], value, vin[0]
    out[0] = value
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        c0, c1 = clock[index - 1], clock[index]
        u0, u1 = target[index - 1], target[index]
        x0, x1 = vin[index - 1], vin[index]
        now = t0
        if tracking and c1 <= 0:
            # falling edge inside the step
            crossing = _crossing(t0, t1, c0, c1)
            share = (crossing - t0) / (t1 - t0)
            goal = u0 + share * (u1 - u0)
            value += (goal - value) * (1 - math.exp(-rate * (crossing - t0)))
            edge_time, edge_out, edge_in = crossing, value, x0 + share * (x1 - x0)
            tracking = False
        elif not tracking and c1 > 0:
            # rising edge inside the step
            crossing = _crossing(t0, t1, c0, c1)
            share = (crossing - t0) / (t1 - t0)
            value = (edge_out + feedthrough * (x0 + share * (x1 - x0) - edge_in)
                     + droop * (crossing - edge_time))
            now = crossing
            tracking = True
        if tracking:
            value += (u1 - value) * (1 - math.exp(-rate * (t1 - now)))
        else:
            value = edge_out + feedthrough * (x1 - edge_in) + droop * (t1 - edge_time)
        out[index] = value
    return out


def simulate(times, vin, clock, parameters, start=0.0):
    """The model's output for an input and a clock (track while clock > 0) on one time grid."""
    times, (vin, clock) = measure.as_record(times, vin, clock)
    values = check_parameters(parameters)
    target = values["gain"] * (vin + values["third_order_per_v2"] * vin ** 3)
    return _run(times, target, vin, clock, values["track_pole_hz"], values["feedthrough"],
                values["droop_v_per_s"], start)


# fit

def _golden(cost, low, high, steps=40):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return 0.5 * (a + b)


def fit(t, clock, out, inp, period=CLOCK_PERIOD, frequency=INPUT_FREQUENCY, holds=FIT_HOLDS,
        source=None):
    """The five model parameters from one transient of the whole circuit.

    t, clock (clkp - clkn), out and inp (both differential, the input at the pins) are arrays.
    Returns the parameters and what the fit saw (delay, aperture shift, residual)."""
    try:
        return _fit(t, clock, out, inp, period, frequency, holds)
    except MeasurementError as error:
        if source is None:
            raise
        raise MeasurementError(f"{source}: {error}") from error


def _fit(t, clock, out, inp, period, frequency, holds):
    if holds < FEWEST_FIT_HOLDS:
        raise MeasurementError(f"the fit needs at least {FEWEST_FIT_HOLDS} holds, asked for {holds}")
    t, (clock, out, inp) = measure.as_record(t, clock, out, inp)
    delay = measure.output_delay(t, out, clock, period)
    windows = measure.hold_windows(t, clock, period, delay)
    if len(windows) < holds:
        raise MeasurementError(f"too few holds for the fit: {len(windows)} in the record, "
                               f"need {holds}")
    windows = windows[-holds:]
    measure.check_hold(t, out, windows)
    edges = windows[:, 0] - delay
    span = 0.5 * period

    # hold: feedthrough as measured, droop from the change common to every hold
    shares = np.array(HOLD_READS)
    out_reads = np.column_stack([measure.read_at(t, out, windows, share) for share in shares])
    in_reads = np.column_stack([measure.read_at(t, inp, windows - delay, share) for share in shares])
    level_db, sign = measure.hold_feedthrough(out_reads, in_reads)
    feedthrough = sign * 10 ** (level_db / 20)
    change = (out_reads[:, 1:] - out_reads[:, :1]) - feedthrough * (in_reads[:, 1:] - in_reads[:, :1])
    elapsed = (shares[1:] - shares[0]) * span
    droop = float(change.mean(axis=0) @ elapsed / (elapsed @ elapsed))

    # the model on its own time axis: the transistors' output is taken the clock-to-output
    # delay later, and the model's input is the source's tone as it arrives at the pins, without
    # the distortion that the chip's own input puts on the pins (about -60 dBc of third
    # harmonic at typical), which the fitted third order then carries
    first = edges[0] - 3 * period
    grid_step = min(float(np.median(np.diff(t))), period / 100)
    grid = np.arange(max(first, t[0] + period), t[-1] - delay - LARGEST_LAG, grid_step)
    model_clock = np.interp(grid, t, clock)
    compared = grid >= edges[0] - 0.5 * period
    read_times = (edges[:, None] + shares[None, :] * span).ravel()
    observed = out_reads.ravel()
    amplitude_in, phase_in, offset_in = measure.fit_sine(grid, np.interp(grid, t, inp), frequency)
    amplitude, observed_phase, _ = measure.fit_sine(read_times, observed, frequency)

    def tone(shift):
        return offset_in + amplitude_in * np.sin(2 * np.pi * frequency * (grid - shift) + phase_in)

    # the third-order basis has its fundamental taken out, so that it answers to the third
    # harmonic alone and the gain takes the compression
    compression = 0.75 * amplitude_in ** 2

    def candidate(pole):
        """Gain and third order from the hold reads, for one pole, with the model's input
        shifted so that its held samples are in phase with the transistors'; returns the
        whole waveform's rms error as well."""
        trial = _run(grid, tone(0.0), tone(0.0), model_clock, pole, 0.0, 0.0)
        trial_phase = measure.fit_sine(read_times, np.interp(read_times, grid, trial), frequency)[1]
        turn = (trial_phase - observed_phase + math.pi) % (2 * math.pi) - math.pi
        shift = turn / (2 * math.pi * frequency)
        vin = tone(shift)
        waves = [_run(grid, vin, vin, model_clock, pole, 0.0, 0.0),
                 _run(grid, vin ** 3 - compression * vin, vin, model_clock, pole, 0.0, 0.0),
                 np.ones_like(grid)]
        fixed = _run(grid, np.zeros_like(grid), vin, model_clock, pole, feedthrough, droop)
        basis = np.column_stack([np.interp(read_times, grid, wave) for wave in waves])
        target = observed - np.interp(read_times, grid, fixed)
        solution, _, _, _ = np.linalg.lstsq(basis, target, rcond=None)
        hold_rms = float(np.sqrt(np.mean((target - basis @ solution) ** 2)))
        model_out = (fixed + np.column_stack(waves) @ solution)[compared]

        def mismatch(lag):
            later = np.interp(grid[compared] + delay + lag, t, out)
            return float(np.sqrt(np.mean((model_out - later) ** 2)))

        lag = _golden(mismatch, -LARGEST_LAG, LARGEST_LAG, steps=30)
        return mismatch(lag), shift, solution, hold_rms, lag

    # track pole: the one whose model comes closest to the transistors' whole output, track
    # and hold, over the fitted holds; the output may lag the model, because the switch pair
    # turns on over several picoseconds of the sine clock and the acquisition starts late
    poles = np.geomspace(LOWEST_POLE, HIGHEST_POLE, 25)
    costs = [candidate(pole)[0] for pole in poles]
    best = int(np.argmin(costs))
    if best in (0, len(poles) - 1):
        raise MeasurementError(f"the track pole fits best at the end of the searched range "
                               f"({poles[best] / 1e9:.3g} GHz)")
    pole = math.exp(_golden(lambda value: candidate(math.exp(value))[0],
                            math.log(poles[best - 1]), math.log(poles[best + 1]), steps=24))
    whole_rms, shift, (linear_gain, cubic, offset), rms, lag = candidate(pole)
    gain = linear_gain - compression * cubic
    if not gain > 0:
        raise MeasurementError(f"the fitted gain is {gain:.4g}, not positive")
    if rms > WORST_RESIDUAL * amplitude:
        raise MeasurementError(
            f"the model leaves {rms * 1e3:.3g} mV rms of the hold reads unexplained, more than "
            f"{WORST_RESIDUAL:.0%} of the {amplitude * 1e3:.3g} mV held amplitude")

    parameters = {"gain": float(gain), "track_pole_hz": float(pole), "feedthrough": float(feedthrough),
                  "droop_v_per_s": droop, "third_order_per_v2": float(cubic / gain)}
    seen = {"input_amplitude_v": amplitude_in, "delay_ps": delay * 1e12,
            "aperture_shift_ps": shift * 1e12, "offset_v": float(offset), "residual_v": rms,
            "waveform_residual_v": whole_rms, "waveform_lag_ps": lag * 1e12, "held_amplitude_v": float(amplitude),
            "holds": int(holds)}
    return parameters, seen


# model bench

# the input's coupling capacitors leave an offset that decays with about 2 ns, which puts a
# skirt into the low bins of the 64-sample spectrum unless the holds start 8 ns in
SETTLE_PERIODS = 160
THD_SAMPLES, THD_CYCLES = 64, 13
SFDR_SAMPLES, SFDR_CYCLES = 1024, 209


def main():
    from . import icarus

    env = trim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    code = trim.production_trim(env)

    runs = [(code, FIT_HOLDS, "transient.dat")]
    trim.run_ngspice(folder, "transient.sp",
                     trim.deck(header, env["SIGNOFF_NETLIST"], runs, settle=SETTLE_PERIODS))
    waves = measure.read_wrdata(folder / "transient.dat", ["clock", "output", "input"])
    record = (waves["time"], waves["clock"], waves["output"], waves["input"])
    transistors = measure.analyse(*record, CLOCK_PERIOD, INPUT_FREQUENCY, holds=FIT_HOLDS, thd=True,
                                  source="transient.dat")
    parameters, seen = fit(*record, source="transient.dat")

    icarus.run_startup(folder / "icarus_startup", parameters)
    amplitude = seen["input_amplitude_v"]
    short = icarus.run_samples(parameters, folder / "icarus_thd", THD_SAMPLES, THD_CYCLES, amplitude)
    long = icarus.run_samples(parameters, folder / "icarus_sfdr", SFDR_SAMPLES, SFDR_CYCLES, amplitude)
    thd_model = measure.thd_dbc(short, THD_CYCLES)
    sfdr = measure.sfdr_db(long, SFDR_CYCLES)
    error = thd_model - transistors["thd_dbc"]

    np.savetxt(folder / "model_64.txt", short, fmt="%.12e")
    np.savetxt(folder / "model_1024.txt", long, fmt="%.12e")
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "code": code,
               "parameters": parameters, "fit": seen,
               "thd_transistor_dbc": transistors["thd_dbc"], "thd_model_dbc": thd_model,
               "thd_error_db": error, "sfdr_db": sfdr, "sfdr_samples": SFDR_SAMPLES,
               "sfdr_cycles": SFDR_CYCLES, "input_amplitude_v": amplitude}
    (folder / "fit.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")

    print(f"code = {code}")
    print(f"thd_transistor_dbc = {transistors['thd_dbc']:.2f}")
    print(f"thd_model_dbc = {thd_model:.2f}")
    print(f"thd_error_db = {error:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"gain = {parameters['gain']:.4f}")
    print(f"track_pole_ghz = {parameters['track_pole_hz'] / 1e9:.3f}")
    print(f"feedthrough = {parameters['feedthrough']:.4e}")
    print(f"droop_mv_per_ns = {parameters['droop_v_per_s'] / 1e6:.3f}")
    print(f"third_order_per_v2 = {parameters['third_order_per_v2']:.4f}")
    print(f"aperture_shift_ps = {seen['aperture_shift_ps']:.2f}")
    print(f"fit_residual_uv = {seen['residual_v'] * 1e6:.1f}")
    print(f"cpu_s = {trim.cpu_seconds():.0f}")


if __name__ == "__main__":
    trim.command(main)
