import cmath
import math
import shutil

import numpy as np
import pytest

from aegsampler import icarus
from aegsampler.measure import MeasurementError, fit_sine, thd_dbc

SAMPLES = 64
CYCLES = 13
SETTLE = 16
PERIOD = 50e-12
STEP = 100e-15
FREQUENCY = CYCLES / SAMPLES / PERIOD
EDGES = (SETTLE + np.arange(SAMPLES)) * PERIOD + PERIOD / 2
AMPLITUDE = 0.1

# a pole at 10 THz settles to 0.2 % within one 100 fs step, so the track output follows its target
IDEAL = {"gain": 1.0, "track_pole_hz": 1e13, "feedthrough": 0.0, "droop_v_per_s": 0.0,
         "third_order_per_v2": 0.0}


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    runs = {}

    def run(amplitude=AMPLITUDE, **changes):
        parameters = {**IDEAL, **changes}
        key = (amplitude, tuple(sorted(parameters.items())))
        if key not in runs:
            folder = tmp_path_factory.mktemp("samples")
            runs[key] = icarus.run_samples(parameters, folder, SAMPLES, CYCLES, amplitude,
                                           settle=SETTLE)
        return runs[key]

    return run


def wrapped(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def test_icarus_is_on_path():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"


# known answers

def test_gain_of_an_ideal_sampler(held):
    samples = held(gain=1.25)
    assert samples.shape == (SAMPLES,)
    amplitude, phase, offset = fit_sine(EDGES, samples, FREQUENCY)
    assert amplitude == pytest.approx(1.25 * AMPLITUDE, rel=1e-3)
    assert abs(phase) < 1e-3 and abs(offset) < 1e-9


def held_response(pole, frequency):
    """Held sample over input, both as phasors, for a one-pole track of half a period.

    Each track starts from the previous held value instead of the continuous response, and
    that start decays by rho = exp(-2 pi pole P/2) before the edge (1.4 % at 27 GHz).
    """
    omega = 2 * math.pi * frequency
    response = 1 / (1 + 1j * frequency / pole)
    rho = math.exp(-math.pi * pole * PERIOD)
    period = cmath.exp(-1j * omega * PERIOD)
    half = cmath.exp(-0.5j * omega * PERIOD)
    return response * (1 + rho * (period - half) / (1 - rho * period))


def test_track_pole_sets_amplitude_and_lag(held):
    pole = 27e9
    amplitude, phase, _ = fit_sine(EDGES, held(track_pole_hz=pole), FREQUENCY)
    expected = held_response(pole, FREQUENCY)

    # with a long track the answer is |H| and atan(f/fp), which the short track moves by
    # 0.75 % and 5 mrad here. The step takes its target at its own end, which leads the
    # continuous response by half a step (omega T / 2 = 1.28 mrad) and changes the
    # amplitude by less than 1e-6.
    lead = math.pi * FREQUENCY * STEP
    assert abs(amplitude / AMPLITUDE - abs(expected)) < 1e-5
    assert abs((-phase) - (-cmath.phase(expected) - lead)) < 1e-4
    assert abs(amplitude / AMPLITUDE - 1 / math.hypot(1, FREQUENCY / pole)) < 0.01
    assert abs(-phase - math.atan(FREQUENCY / pole)) < 0.008


@pytest.mark.parametrize("third_order, relative_phase", [(-0.4, 0.0), (0.4, math.pi)])
def test_third_order_sets_hd3_and_its_sign(held, third_order, relative_phase):
    samples = held(third_order_per_v2=third_order)
    harmonic = abs(third_order) * AMPLITUDE ** 2 / 4
    fundamental = 1 + 3 * third_order * AMPLITUDE ** 2 / 4
    expected = 20 * math.log10(harmonic / fundamental)
    assert thd_dbc(samples, CYCLES, harmonics=[3]) == pytest.approx(expected, abs=0.01)

    # -x^3 puts +sin(3 wt) on the output, so the third harmonic is in phase with three
    # times the fundamental for a negative third order and opposite for a positive one
    _, first_phase, _ = fit_sine(EDGES, samples, FREQUENCY)
    _, third_phase, _ = fit_sine(EDGES, samples, 3 * FREQUENCY)
    assert abs(wrapped(third_phase - 3 * first_phase - relative_phase)) < 0.01


@pytest.mark.parametrize("droop", [1e6, -1e6])
def test_droop_shifts_the_held_samples(held, droop):
    shift = held(gain=1.25, droop_v_per_s=droop) - held(gain=1.25)
    assert np.allclose(shift, droop * PERIOD / 4, rtol=0, atol=1e-12)


@pytest.mark.parametrize("feedthrough", [0.05, -0.05])
def test_feedthrough_adds_the_input_change_in_hold(held, feedthrough):
    shift = held(gain=1.25, feedthrough=feedthrough) - held(gain=1.25)
    change = AMPLITUDE * (np.sin(2 * np.pi * FREQUENCY * (EDGES + PERIOD / 4))
                          - np.sin(2 * np.pi * FREQUENCY * EDGES))
    assert np.min(np.abs(change)) < 0.1 * np.max(np.abs(change))
    assert np.allclose(shift, feedthrough * change, rtol=0, atol=1e-12)


# start-up

def test_startup_passes_on_the_model(tmp_path):
    log = icarus.run_startup(tmp_path)
    assert "PASS" in log


@pytest.mark.parametrize("old, new, message", [
    ("vout = held(now);", "vout = held(now) / 0.0;", "FAIL: output .* is not finite"),
    ("vout = held(now);", "vout = 0.0 / 0.0;", "FAIL: output .* is not finite"),
    ("vout = held(now);", "vout = 0.9 * held(now);", "FAIL: held"),
    ("if (clk === 1'b0) begin", "if (clk !== 1'b1) begin", "FAIL: output .* does not track"),
])
def test_startup_fails_on_a_broken_model(tmp_path, old, new, message):
    text = icarus.MODEL.read_text()
    assert text.count(old) == 1
    model = tmp_path / "aegsampler.sv"
    model.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        icarus.run_startup(tmp_path / "run", model=model)


def test_startup_takes_the_parameters(tmp_path):
    with pytest.raises(MeasurementError, match="FAIL: output .* does not track"):
        icarus.run_startup(tmp_path, parameters={**IDEAL, "track_pole_hz": 2e9})


def test_startup_fails_on_a_model_that_does_not_compile(tmp_path):
    model = tmp_path / "aegsampler.sv"
    model.write_text(icarus.MODEL.read_text().replace("endmodule", "endmodule endmodule"))
    with pytest.raises(MeasurementError, match="iverilog failed"):
        icarus.run_startup(tmp_path / "run", model=model)


# runner failures

@pytest.mark.parametrize("old, new, message", [
    ('$fstrobe(file, "%.15e", vout);', '$display("%.15e", vout);', "0 samples, expected 64"),
    ("repeat (samples)", "repeat (samples - 1)", "63 samples, expected 64"),
])
def test_runner_refuses_a_missing_or_short_record(tmp_path, monkeypatch, old, new, message):
    text = icarus.SAMPLES_BENCH.read_text()
    assert text.count(old) == 1
    bench = tmp_path / "samples_tb.sv"
    bench.write_text(text.replace(old, new))
    monkeypatch.setattr(icarus, "SAMPLES_BENCH", bench)
    with pytest.raises(MeasurementError, match=message):
        icarus.run_samples(IDEAL, tmp_path / "run", SAMPLES, CYCLES, AMPLITUDE)


def test_runner_refuses_to_run_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        icarus.run_samples(IDEAL, tmp_path / "run", SAMPLES, CYCLES, AMPLITUDE)
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        icarus.run_startup(tmp_path / "run")


def test_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "samples.txt"
    with pytest.raises(MeasurementError, match="no samples written"):
        icarus.read_samples(path, 3)
    path.write_text("1.0\nnan\n2.0\n")
    with pytest.raises(MeasurementError, match="not finite"):
        icarus.read_samples(path, 3)
    path.write_text("1.0\nfast\n2.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        icarus.read_samples(path, 3)


@pytest.mark.parametrize("change, message", [
    ({"gain": math.nan}, "not finite"),
    ({"track_pole_hz": 0.0}, "positive"),
    ({"gain_db": 1.0}, "unknown"),
])
def test_runner_refuses_bad_parameters(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        icarus.run_samples({**IDEAL, **change}, tmp_path, SAMPLES, CYCLES, AMPLITUDE)


# python model

def test_python_model_agrees_with_icarus(held):
    from aegsampler.model import simulate

    parameters = {"gain": 1.25, "track_pole_hz": 27e9, "feedthrough": -0.03,
                  "droop_v_per_s": 2e7, "third_order_per_v2": -0.4}
    amplitude = 0.3
    samples = held(amplitude, **parameters)

    # the same 100 fs grid as the bench, the clock low at each falling edge and at each
    # rising edge's own step, so that both edges fall on grid points
    per_period = round(PERIOD / STEP)
    index = np.arange((SETTLE + SAMPLES + 1) * per_period)
    times = index * STEP
    phase = index % per_period
    clock = ((phase > 0) & (phase < per_period // 2)).astype(float)
    vin = amplitude * np.sin(2 * np.pi * FREQUENCY * times)
    out = simulate(times, vin, clock, parameters)

    reads = (SETTLE + np.arange(SAMPLES)) * per_period + 3 * per_period // 4
    # both take the same steps, so only rounding parts them
    assert np.max(np.abs(out[reads] - samples)) < 1e-9


@pytest.mark.parametrize("argument", ["+samples=fast", "+samples=4x", "+amplitude=0.1volt", "+settle=-1"])
def test_samples_bench_refuses_a_malformed_setting(tmp_path, argument):
    image = icarus._compile(tmp_path, "samples_tb", [icarus.MODEL, icarus.SAMPLES_BENCH], {})
    good = {"samples": "4", "cycles": "1", "amplitude": "0.1", "settle": "0", "out": "samples.txt"}
    name = argument[1:].split("=")[0]
    plusargs = [f"+{key}={value}" for key, value in good.items() if key != name] + [argument]
    with pytest.raises(MeasurementError, match="FAIL"):
        icarus._simulate(tmp_path, image, plusargs)
