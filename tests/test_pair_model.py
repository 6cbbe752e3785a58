import math

import numpy as np
import pytest

from aegsampler import icarus, model, pair_model
from aegsampler.measure import MeasurementError, fit_sine, sfdr_db

PERIOD = 50e-12
AMPLITUDE = 0.15
KNOWN = {"gain": 1.12, "track_pole_hz": 27e9, "feedthrough": -1.5e-3, "droop_v_per_s": 2e7,
         "third_order_per_v2": -0.45}

# a short record keeps the file fast; the image at 32 - 7 = 25 has its own bin in 64 samples
SAMPLES = 32
CYCLES = 7
SETTLE = 8
FREQUENCY = CYCLES / SAMPLES / PERIOD
EDGES_A = (SETTLE + np.arange(SAMPLES) + 0.5) * PERIOD
EDGES_B = EDGES_A + PERIOD / 2
SKEW = 0.5e-12


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    runs = {}

    def run(skew=0.0, gain_ratio=1.0):
        if (skew, gain_ratio) not in runs:
            folder = tmp_path_factory.mktemp("pair")
            runs[skew, gain_ratio] = icarus.run_pair_samples(KNOWN, folder, SAMPLES, CYCLES, AMPLITUDE,
                                                             skew, gain_ratio, settle=SETTLE)
        return runs[skew, gain_ratio]

    return run


def channels(record):
    """Amplitude and phase of each channel, both against channel a's nominal instants."""
    amplitude_a, phase_a, _ = fit_sine(EDGES_A, record[0::2], FREQUENCY)
    amplitude_b, phase_b, _ = fit_sine(EDGES_B, record[1::2], FREQUENCY)
    return amplitude_b / amplitude_a, phase_b - phase_a


# record

def test_cycle_count_gives_each_spur_its_own_bin():
    count = 2 * pair_model.SAMPLES
    cycles = pair_model.CYCLES
    assert cycles % 2 == 1 and cycles == model.SFDR_CYCLES
    harmonics = [min(k * cycles % count, count - k * cycles % count) for k in range(2, 10)]
    bins = [cycles, pair_model.SAMPLES - cycles] + harmonics
    assert len(set(bins)) == len(bins) and 0 not in bins
    assert pair_model.INPUT_FREQUENCY == pytest.approx(4.08e9, rel=0.01)


def test_ideal_pair_is_one_channel_at_twice_the_rate(pair, tmp_path):
    record = pair()
    assert record.shape == (2 * SAMPLES,)
    single = icarus.run_samples(KNOWN, tmp_path, SAMPLES, CYCLES, AMPLITUDE, settle=SETTLE)
    assert np.max(np.abs(record[0::2] - single)) < 1e-12

    # both records are limited by the third order alone
    assert sfdr_db(record, CYCLES) == pytest.approx(sfdr_db(single, CYCLES), abs=0.05)
    assert pair_model.image_dbc(record, CYCLES) < -100
    ratio, turn = channels(record)
    assert ratio == pytest.approx(1.0, abs=1e-6) and abs(turn) < 1e-4


# known images

@pytest.mark.parametrize("skew", [SKEW, -SKEW])
def test_skew_puts_an_image_of_pi_fin_dt(pair, skew):
    record = pair(skew=skew)
    image = pair_model.image_dbc(record, CYCLES)
    assert image == pytest.approx(20 * math.log10(math.pi * FREQUENCY * abs(skew)), abs=0.5)
    assert sfdr_db(record, CYCLES) == pytest.approx(-image, abs=1e-6)

    # a late channel b samples the sine further on, so its phase leads a's by 2 pi fin dt
    ratio, turn = channels(record)
    assert turn == pytest.approx(2 * math.pi * FREQUENCY * skew, rel=0.02)
    assert ratio == pytest.approx(1.0, abs=1e-3)


def test_gain_ratio_puts_an_image_of_half_the_difference(pair):
    record = pair(gain_ratio=1.01)
    assert pair_model.image_dbc(record, CYCLES) == pytest.approx(20 * math.log10(0.01 / 2), abs=0.5)
    ratio, turn = channels(record)
    assert ratio == pytest.approx(1.01, rel=1e-6) and abs(turn) < 1e-4


def test_pair_sfdr_over_its_own_record(tmp_path):
    result = pair_model.pair_sfdr(KNOWN, tmp_path, SKEW, 1.0, AMPLITUDE)
    assert result["samples"] == 1024 and result["cycles"] == 209
    expected = 20 * math.log10(math.pi * pair_model.INPUT_FREQUENCY * SKEW)
    assert result["image_dbc"] == pytest.approx(expected, abs=0.5)
    assert result["sfdr_db"] == pytest.approx(-result["image_dbc"], abs=1e-6)


# refusals

GOOD = {"samples": "4", "cycles": "1", "settle": "0", "amplitude": "0.1", "skew": "0.5e-12",
        "gain_ratio": "1.01", "out": "pair.txt"}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return folder, icarus._compile(folder, "pair_tb", [icarus.MODEL, icarus.PAIR_BENCH], {})


def plusargs(**changes):
    values = {**GOOD, **changes}
    return [f"+{name}={value}" for name, value in values.items() if value is not None]


def test_bench_runs_with_good_plusargs(bench):
    folder, image = bench
    icarus._simulate(folder, image, plusargs())
    assert icarus.read_samples(folder / "pair.txt", 8).shape == (8,)


@pytest.mark.parametrize("name", list(GOOD))
def test_bench_refuses_a_missing_plusarg(bench, name):
    folder, image = bench
    with pytest.raises(MeasurementError, match=f"FAIL: .*\\+{name}="):
        icarus._simulate(folder, image, plusargs(**{name: None}))


@pytest.mark.parametrize("name, value", [
    ("samples", "0"), ("samples", "1.5"), ("cycles", "fast"), ("settle", "-1"),
    ("amplitude", "fast"), ("amplitude", "1e999"), ("skew", "1e-12x"), ("skew", "13e-12"),
    ("skew", "-13e-12"), ("gain_ratio", "0"), ("gain_ratio", "-1.01"), ("gain_ratio", "nan"),
])
def test_bench_refuses_a_bad_plusarg(bench, name, value):
    folder, image = bench
    with pytest.raises(MeasurementError, match=f"FAIL: .*\\+{name}="):
        icarus._simulate(folder, image, plusargs(**{name: value}))


@pytest.mark.parametrize("change, message", [
    ({"skew_s": math.nan}, "finite"),
    ({"skew_s": 13e-12}, "quarter period"),
    ({"gain_ratio": 0.0}, "not positive"),
    ({"samples": 0}, "positive whole number"),
])
def test_runner_refuses_bad_settings(tmp_path, change, message):
    settings = {"samples": 4, "cycles": 1, "amplitude": 0.1, "skew_s": 0.0, "gain_ratio": 1.0, **change}
    with pytest.raises(MeasurementError, match=message):
        icarus.run_pair_samples(KNOWN, tmp_path, **settings)


@pytest.mark.parametrize("old, new, message", [
    ('$fstrobe(file, "%.15e", vout_a);', '$display("%.15e", vout_a);', "4 samples, expected 8"),
    ("repeat (samples)", "repeat (samples - 1)", "6 samples, expected 8"),
    ('$fstrobe(file, "%.15e", scaled_b);', "", "4 samples, expected 8"),
    ('"%.15e", scaled_b', '"%.15e volt", scaled_b', "not a number"),
    ("gain_ratio * vout_b", "gain_ratio * vout_b / 0.0", "not finite"),
])
def test_runner_refuses_a_garbled_or_short_record(tmp_path, monkeypatch, old, new, message):
    text = icarus.PAIR_BENCH.read_text()
    assert text.count(old) == 1
    changed = tmp_path / "pair_tb.sv"
    changed.write_text(text.replace(old, new))
    monkeypatch.setattr(icarus, "PAIR_BENCH", changed)
    with pytest.raises(MeasurementError, match=message):
        icarus.run_pair_samples(KNOWN, tmp_path / "run", 4, 1, 0.1, SKEW, 1.0, settle=0)
