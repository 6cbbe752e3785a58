import math

import numpy as np
import pytest
from scipy.signal import lfilter, lfilter_zi

from aegsampler.interleave import (
    channel, image_dbc, interleave, least_image, linear_code, pair_figures, skew_and_gain,
    split_gain)
from aegsampler.measure import MeasurementError, read_wrdata

PERIOD = 50e-12
IMAGE_FREQUENCY = 19.0625e9
THD_FREQUENCY = 4.0625e9
HOLDS = 64
AMPLITUDE = 0.1
EDGE = 0.37e-12
STEP = 0.1e-12
POLE = 0.5e-12

# channels differ in output delay and coupling so that every per-channel key is checked
DELAYS = {"a": 2e-12, "b": 3e-12}
LEAKS = {"a": 1e-5, "b": 3e-5}

_cache = {}


def tone(times, frequency, harmonics=()):
    wave = AMPLITUDE * np.sin(2 * np.pi * frequency * times + 0.3)
    for order, level in harmonics:
        wave = wave + AMPLITUDE * 10 ** (level / 20) * np.sin(
            2 * np.pi * order * frequency * times + 0.7 * order)
    return wave


def two_poles(wave, tau=POLE, step=STEP):
    """Two single poles, exact for a wave linear between time points."""
    decay = math.exp(-step / tau)
    ramp = 1 - tau * (1 - decay) / step
    numerator, denominator = [ramp, 1 - decay - ramp], [1, -decay]
    for _ in range(2):
        wave, _ = lfilter(numerator, denominator, wave,
                          zi=lfilter_zi(numerator, denominator) * wave[0])
    return wave


def channel_output(times, frequency, harmonics, first_edge, late, gain, delay, leak):
    """Track the input delay seconds late, then hold the input taken late seconds after each
    edge for half a period, plus leak times the input change since the edge."""
    track = tone(times - delay, frequency, harmonics)
    since = times - (first_edge + delay)
    edge = first_edge + PERIOD * np.floor(since / PERIOD)
    hold = (since >= 0) & (since - (edge - first_edge) < 0.5 * PERIOD)
    held = track.copy()
    held[hold] = (tone(edge[hold] + late, frequency, harmonics)
                  + leak * (track[hold] - tone(edge[hold], frequency, harmonics)))
    return two_poles(gain * held)


def pair_record(skew=0.0, ratio=1.0, frequency=IMAGE_FREQUENCY, harmonics=(), periods=67):
    """Two ideal channels on one sine clock. A positive skew makes b sample late and a
    negative one makes a sample early by as much; the gain ratio is put on b when above 1
    and on a (inverted) when below."""
    key = (skew, ratio, frequency, harmonics, periods)
    if key in _cache:
        return _cache[key]
    times = np.arange(0.0, periods * PERIOD, STEP)
    clock = 0.4 * np.sin(2 * np.pi * (times - EDGE) / PERIOD)
    late = {"a": max(-skew, 0.0), "b": max(skew, 0.0)}
    gain = {"a": 1 / ratio if ratio < 1 else 1.0, "b": ratio if ratio > 1 else 1.0}
    edges = {"a": EDGE + 0.5 * PERIOD, "b": EDGE}
    record = {"t": times, "clock": clock, "inp": tone(times, frequency, harmonics)}
    for name in ("a", "b"):
        record[f"out_{name}"] = channel_output(times, frequency, harmonics, edges[name],
                                               late[name], gain[name], DELAYS[name], LEAKS[name])
    _cache[key] = record
    return record


def figures(record, frequency=IMAGE_FREQUENCY, holds=HOLDS, swap=False):
    outs = (record["out_b"], record["out_a"]) if swap else (record["out_a"], record["out_b"])
    return pair_figures(record["t"], record["clock"], *outs, record["inp"], PERIOD, frequency,
                        holds)


def skew_image_db(skew):
    return 20 * math.log10(math.pi * IMAGE_FREQUENCY * abs(skew))


# pair records with a known answer
# A 5 % tolerance on the skew and the gain difference fails on a factor of 2 or a swapped sign.

CASES = [(0.4e-12, 1.01), (-0.7e-12, 0.985)]


@pytest.mark.parametrize("skew, ratio", CASES)
def test_planted_skew_and_gain(skew, ratio):
    result = figures(pair_record(skew, ratio))
    assert result["skew_ps"] == pytest.approx(skew * 1e12, rel=0.05)
    assert 10 ** (result["gain_ratio_db"] / 20) - 1 == pytest.approx(ratio - 1, rel=0.05)
    assert result["gain_b_db"] - result["gain_a_db"] == pytest.approx(
        20 * math.log10(ratio), rel=0.05)


@pytest.mark.parametrize("skew", [0.4e-12, -0.7e-12])
def test_image_of_skew_alone(skew):
    result = figures(pair_record(skew=skew))
    assert result["image_dbc"] == pytest.approx(skew_image_db(skew), abs=0.5)
    assert abs(result["gain_ratio_db"]) < 1e-3


@pytest.mark.parametrize("ratio", [1.01, 0.985])
def test_image_of_gain_alone(ratio):
    result = figures(pair_record(ratio=ratio))
    assert result["image_dbc"] == pytest.approx(20 * math.log10(abs(ratio - 1) / 2), abs=0.5)
    assert abs(result["skew_ps"]) < 1e-3


def test_channel_figures_keep_their_channel():
    result = figures(pair_record(0.4e-12, 1.01))
    assert result["delay_a_ps"] == pytest.approx(DELAYS["a"] * 1e12, abs=0.5)
    assert result["delay_b_ps"] == pytest.approx(DELAYS["b"] * 1e12, abs=0.5)
    assert result["feedthrough_a_db"] == pytest.approx(20 * math.log10(LEAKS["a"]), abs=0.5)
    assert result["feedthrough_b_db"] == pytest.approx(20 * math.log10(LEAKS["b"]), abs=0.5)
    assert result["gain_a_db"] == pytest.approx(0.0, abs=0.005)
    assert result["gain_b_db"] == pytest.approx(20 * math.log10(1.01), abs=0.005)
    assert result["sample_error_a_lsb"] < 0.05
    assert "thd_dbc" in result


def test_channel_instants_are_its_clock_edges():
    record = pair_record()
    for name, first in (("a", EDGE + 0.5 * PERIOD), ("b", EDGE)):
        result = channel(record["t"], record["clock"], record[f"out_{name}"], record["inp"],
                         PERIOD, IMAGE_FREQUENCY, HOLDS, name)
        assert len(result["instants"]) == len(result["middle"]) == HOLDS
        offsets = (result["instants"] - first) / PERIOD
        np.testing.assert_allclose(offsets, np.round(offsets), atol=1e-4)
        np.testing.assert_allclose(result["middle"], tone(result["instants"], IMAGE_FREQUENCY),
                                   atol=1e-5)


def test_stream_led_by_b():
    record = pair_record(0.4e-12, 1.01)
    reference = figures(record)
    keep = record["t"] < 66.2 * PERIOD
    cut = {name: wave[keep] for name, wave in record.items()}
    result = figures(cut)
    for name in ("image_dbc", "skew_ps", "gain_ratio_db"):
        assert result[name] == pytest.approx(reference[name], rel=0.01)


def test_thd_of_interleaved_samples():
    harmonics = ((3, -40.0),)
    result = figures(pair_record(frequency=THD_FREQUENCY, harmonics=harmonics), THD_FREQUENCY)
    assert result["thd_dbc"] == pytest.approx(-40.0, abs=0.3)


# swapped channels and edges

def test_swapped_outputs_fail():
    with pytest.raises(MeasurementError, match="channel a: .*not holds"):
        figures(pair_record(0.4e-12, 1.01), swap=True)


def test_channel_on_the_other_edge_fails():
    record = pair_record()
    with pytest.raises(MeasurementError, match="not holds"):
        channel(record["t"], record["clock"], record["out_a"], record["inp"], PERIOD,
                IMAGE_FREQUENCY, HOLDS, "b")
    with pytest.raises(ValueError):
        channel(record["t"], record["clock"], record["out_a"], record["inp"], PERIOD,
                IMAGE_FREQUENCY, HOLDS, "c")


def ideal_reads(count=64, skew=0.0, ratio=1.0):
    a_instants = EDGE + PERIOD * (np.arange(count) + 0.5)
    b_instants = a_instants + 0.5 * PERIOD
    a_values = tone(a_instants, IMAGE_FREQUENCY)
    b_values = ratio * tone(b_instants + skew, IMAGE_FREQUENCY)
    return a_instants, a_values, b_instants, b_values


def test_skew_and_gain_signs_and_scale():
    skew, gain = skew_and_gain(*ideal_reads(skew=0.4e-12, ratio=1.01), IMAGE_FREQUENCY)
    assert skew == pytest.approx(0.4e-12, rel=1e-6)
    assert gain == pytest.approx(20 * math.log10(1.01), rel=1e-6)

    a_instants, a_values, b_instants, b_values = ideal_reads(skew=0.4e-12, ratio=1.01)
    skew, gain = skew_and_gain(b_instants, b_values, a_instants, a_values, IMAGE_FREQUENCY)
    assert skew == pytest.approx(-0.4e-12, rel=1e-6)
    assert gain == pytest.approx(-20 * math.log10(1.01), rel=1e-6)

    double, _ = skew_and_gain(*ideal_reads(skew=0.8e-12), IMAGE_FREQUENCY)
    assert double == pytest.approx(0.8e-12, rel=1e-6)


def test_skew_wraps_into_half_an_input_period():
    skew, _ = skew_and_gain(*ideal_reads(skew=0.9 / IMAGE_FREQUENCY), IMAGE_FREQUENCY)
    assert skew == pytest.approx(-0.1 / IMAGE_FREQUENCY, rel=1e-6)


# interleaving

def test_interleave_order():
    a_instants, _, b_instants, _ = ideal_reads(count=3)
    samples = interleave(a_instants, [1.0, 3.0, 5.0], b_instants, [2.0, 4.0, 6.0], PERIOD)
    np.testing.assert_array_equal(samples, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0])


def test_interleave_refuses():
    a_instants, a_values, b_instants, b_values = ideal_reads(count=8)
    with pytest.raises(MeasurementError, match="apart"):
        interleave(a_instants, a_values, b_instants - PERIOD, b_values, PERIOD)
    with pytest.raises(MeasurementError, match="apart"):
        interleave(a_instants, a_values, b_instants + 0.06 * PERIOD, b_values, PERIOD)
    with pytest.raises(MeasurementError, match="apart"):
        interleave(np.delete(a_instants, 3), np.delete(a_values, 3), b_instants[:-1],
                   b_values[:-1], PERIOD)
    with pytest.raises(MeasurementError, match="8 samples and channel b 7"):
        interleave(a_instants, a_values, b_instants[:-1], b_values[:-1], PERIOD)
    garbled = b_values.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        interleave(a_instants, a_values, b_instants, garbled, PERIOD)
    interleave(a_instants, a_values, b_instants + 0.04 * PERIOD, b_values, PERIOD)


# image

def image_record(level, cycles=61, count=128):
    phase = 2 * np.pi * np.arange(count) / count
    return np.sin(cycles * phase + 0.2) + level * np.sin((count // 2 - cycles) * phase + 1.1)


def test_image_known_answer():
    assert image_dbc(image_record(0.01), 61) == pytest.approx(-40.0, abs=1e-9)
    assert image_dbc(image_record(0.02), 61) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)
    assert image_dbc(image_record(0.01, cycles=13), 13) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("samples, cycles", [
    (image_record(0.01, cycles=32), 32),
    (image_record(0.01), 64),
    (image_record(0.01), 0),
    (image_record(0.01), 61.5),
    (image_record(0.01)[:-1], 61),
    (np.zeros(128), 61),
])
def test_image_refuses(samples, cycles):
    with pytest.raises(MeasurementError):
        image_dbc(samples, cycles)


# trim search

def test_least_image_both_orders():
    assert least_image([((8, 3), -38.0), ((8, 5), -44.0), ((9, 5), -41.0)]) == ((8, 5), -44.0)
    assert least_image([((9, 5), -41.0), ((8, 5), -44.0), ((8, 3), -38.0)]) == ((8, 5), -44.0)
    assert least_image([((8, 7), -52.0), ((8, 3), -38.0)]) == ((8, 7), -52.0)
    assert least_image([((8, 3), -38.0), ((8, 7), -52.0)]) == ((8, 7), -52.0)
    assert least_image([((1, 1), -40.0), ((2, 2), -40.0)]) == ((1, 1), -40.0)


def test_least_image_refuses():
    with pytest.raises(MeasurementError):
        least_image([])
    with pytest.raises(MeasurementError):
        least_image([((8, 3), -38.0), ((8, 5), float("nan"))])


def test_linear_code():
    assert linear_code(8, 1.2, 15, -1.6, 0, 15) == 11
    assert linear_code(8, -1.2, 15, 1.6, 0, 15) == 11
    assert linear_code(8, 1.2, 0, 3.6, 0, 15) == 12
    assert linear_code(8, -0.9, 0, -3.3, 0, 15) == 11
    assert linear_code(8, 3.0, 15, 1.0, 0, 15) == 15
    assert linear_code(8, -3.0, 15, -1.0, 0, 15) == 15
    assert linear_code(8, 5.0, 0, -3.0, 0, 15) == 3
    assert linear_code(8, 5.0, 0, 1.0, 0, 15) == 0
    assert linear_code(8, -1.0, 0, -5.0, 0, 15) == 10
    # halfway goes to the higher code
    assert linear_code(8, 0.5, 9, -0.5, 0, 15) == 9
    assert linear_code(8, -0.5, 7, 0.5, 0, 15) == 8


def test_linear_code_refuses():
    with pytest.raises(MeasurementError, match="no slope"):
        linear_code(8, 1.0, 8, 2.0, 0, 15)
    with pytest.raises(MeasurementError, match="does not cross"):
        linear_code(8, 1.0, 15, 1.0, 0, 15)
    with pytest.raises(MeasurementError, match="NaN"):
        linear_code(8, float("nan"), 15, 1.0, 0, 15)
    with pytest.raises(MeasurementError, match="NaN"):
        linear_code(8, 1.0, 15, float("inf"), 0, 15)


def test_split_gain():
    assert split_gain(0) == (8, 8)
    assert split_gain(4) == (6, 10)
    assert split_gain(-4) == (10, 6)
    # b takes half the steps rounded down
    assert split_gain(3) == (6, 9)
    assert split_gain(-3) == (9, 6)
    assert split_gain(1) == (7, 8)
    assert split_gain(-1) == (8, 7)
    assert split_gain(15) == (0, 15)
    assert split_gain(-15) == (15, 0)
    assert split_gain(20) == (0, 15)
    assert split_gain(-21) == (15, 0)
    assert split_gain(5, middle=4, low=0, high=7) == (1, 6)
    with pytest.raises(ValueError):
        split_gain(1.5)


# missing and garbled records

def test_missing_record_fails(tmp_path):
    record = pair_record()
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "pair_image.dat", ["clock", "out_a", "out_b", "input"])
    with pytest.raises(MeasurementError):
        figures(dict(record, out_b=None))
    with pytest.raises(MeasurementError):
        figures(dict(record, out_b=np.array([])))


def test_garbled_record_fails():
    record = pair_record()
    out_b = record["out_b"].copy()
    out_b[-2000] = np.nan
    with pytest.raises(MeasurementError, match="channel b: .*not finite"):
        figures(dict(record, out_b=out_b))

    times = record["t"].copy()
    times[5000], times[5001] = times[5001], times[5000]
    with pytest.raises(MeasurementError, match="does not increase"):
        figures(dict(record, t=times))

    with pytest.raises(MeasurementError, match="too few holds"):
        figures(record, holds=70)

    with pytest.raises(MeasurementError, match="not a whole number"):
        figures(record, holds=60)


def test_a_channel_whose_own_delay_fails_takes_the_other_channels(monkeypatch):
    import aegsampler.interleave as interleave_module
    from aegsampler import measure
    record = pair_record(skew=0.4e-12)
    truth = figures(record)
    real = measure.output_delay
    calls = []

    # b's output seen as moving 14 ps early, as a disturbance before its acquisition would
    def early_for_b(t, out, clock, period, points=1000):
        calls.append(out is record["out_b"])
        delay = real(t, out, clock, period, points)
        return delay - 14e-12 if out is record["out_b"] else delay

    monkeypatch.setattr(measure, "output_delay", early_for_b)
    borrowed = pair_figures(record["t"], record["clock"], record["out_a"], record["out_b"], record["inp"],
                            PERIOD, IMAGE_FREQUENCY, HOLDS)
    assert borrowed["borrowed_delay"] == "b" and truth["borrowed_delay"] == ""
    assert borrowed["delay_b_ps"] == pytest.approx(truth["delay_a_ps"])
    assert borrowed["skew_ps"] == pytest.approx(truth["skew_ps"], rel=0.05)
    assert borrowed["image_dbc"] == pytest.approx(truth["image_dbc"], abs=0.5)

    # both channels early is no pair of holds at all
    monkeypatch.setattr(measure, "output_delay", lambda t, out, clock, period, points=1000:
                        real(t, out, clock, period, points) - 14e-12)
    with pytest.raises(MeasurementError, match="channel a: .*channel b: "):
        pair_figures(record["t"], record["clock"], record["out_a"], record["out_b"], record["inp"],
                     PERIOD, IMAGE_FREQUENCY, HOLDS)
    assert interleave_module.channel is channel
