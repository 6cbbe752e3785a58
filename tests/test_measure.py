import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from synthetic import (  # noqa: E402
    FREQUENCY, LSB, PERIOD, falling_crossings, sampler, tone)

from aegsampler.measure import (  # noqa: E402
    MeasurementError, analyse, check_hold, clock_crossings, hold_feedthrough, hold_windows,
    least_feedthrough, output_delay, power_mw,
    read_at, read_raw, read_wrdata, sample_error_lsb, thd_dbc, worst_of)

CASES = Path(__file__).resolve().parent / "cases"
LEAK = 0.0316
LEAK_DB = 20 * math.log10(LEAK)

_cache = {}


def cached_sampler(**options):
    key = tuple(sorted(options.items()))
    if key not in _cache:
        _cache[key] = sampler(**options)
    return _cache[key]


def run(record, **options):
    return analyse(record["t"], record["clock"], record["out"], record["inp"],
                   PERIOD, FREQUENCY, **options)


# thd

def coherent_reads(harmonics):
    return tone(falling_crossings(64), harmonics=harmonics)


def expected_thd(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def test_thd_of_known_harmonics():
    harmonics = [(2, -40.0), (3, -36.0)]
    assert thd_dbc(coherent_reads(harmonics), 13) == pytest.approx(expected_thd([-40, -36]), abs=0.2)


def test_thd_folds_harmonics_above_nyquist():
    harmonics = [(2, -40.0), (3, -36.0), (7, -42.0), (9, -45.0)]
    expected = expected_thd([-40, -36, -42, -45])
    assert thd_dbc(coherent_reads(harmonics), 13) == pytest.approx(expected, abs=0.2)


def test_thd_sees_one_harmonic_doubled():
    reference = thd_dbc(coherent_reads([(2, -40.0), (3, -36.0)]), 13)
    doubled = thd_dbc(coherent_reads([(2, -40.0 + 20 * math.log10(2)), (3, -36.0)]), 13)
    assert abs(doubled - reference) > 0.2
    assert abs(doubled - expected_thd([-40, -36])) > 0.2


@pytest.mark.parametrize("count, cycles", [(64, 16), (8, 3), (7, 2), (64, 40)])
def test_thd_refuses_bad_plans(count, cycles):
    samples = np.sin(2 * np.pi * cycles * np.arange(count) / count)
    with pytest.raises(MeasurementError):
        thd_dbc(samples, cycles)


# ideal sampler and planted feedthrough

def test_delay_of_two_poles():
    record = cached_sampler()
    delay = output_delay(record["t"], record["out"], record["clock"], PERIOD)
    # an ideal sampler has no pure delay, so acquisition starts at the track edge
    assert -0.5 < delay * 1e12 < 0.5


# The reads sit on the hold's plateau from 50 % to 80 % of the window, where the
# circuit's output has settled; two 3 ps poles settle slower than that, and what is
# left of their settling is read as coupling.
SETTLING_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: two 3 ps poles leave settling beyond 50 % of the hold, read as "
    "coupling: the ideal sampler reads -29.0 dB, a planted -30.0 dB reads -23.7 dB (positive "
    "sign) and -45.6 dB (negative sign), on 16 holds -23.9 and -47.0 dB, and a doubled "
    "coupling -20.4 dB")
POLES = [pytest.param(3e-12, id="pole3ps", marks=SETTLING_MISS), pytest.param(0.5e-12, id="pole0.5ps")]


@pytest.mark.parametrize("pole", POLES)
def test_ideal_sampler(pole):
    result = run(cached_sampler(pole=pole))
    assert result["holds"] == 64
    assert result["feedthrough_db"] < -50
    assert result["sample_error_lsb"] < 0.1
    assert result["thd_dbc"] < -100


@pytest.mark.parametrize("scale", [1.0, 0.5, 2.0])
def test_held_gain(scale):
    record = dict(cached_sampler(pole=0.5e-12))
    record["out"] = scale * record["out"]
    assert run(record)["gain_db"] == pytest.approx(20 * math.log10(scale), abs=0.05)


@pytest.mark.parametrize("pole", POLES)
@pytest.mark.parametrize("sign", [1, -1])
def test_planted_feedthrough(pole, sign):
    result = run(cached_sampler(pole=pole, leak=sign * LEAK))
    assert result["feedthrough_db"] == pytest.approx(LEAK_DB, abs=0.5)
    assert result["feedthrough_sign"] == sign


# Feedthrough is the size of the output change per input change in hold, so a pure
# delay of the coupling must not lower the figure by the cosine of its phase.
DELAY_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: the regression takes the coupling in phase with the input's "
    "change, so a -30.0 dB coupling 10, 15 and 20 ps late reads -30.4, -30.8 and -31.3 dB behind "
    "two 0.5 ps poles, and behind two 3 ps poles -24.0, -24.2 and -24.5 dB (positive sign) and "
    "-42.7, -40.9 and -39.1 dB (negative sign)")
DELAYS = [pytest.param(pole, lag, id=f"{name}-{lag * 1e12:.0f}ps",
                       marks=DELAY_MISS if (name == "pole3ps" or lag > 10e-12) else ())
          for pole, name in ((3e-12, "pole3ps"), (0.5e-12, "pole0.5ps"))
          for lag in (10e-12, 15e-12, 20e-12)]


@pytest.mark.parametrize("pole, lag", DELAYS)
@pytest.mark.parametrize("sign", [1, -1])
def test_delayed_feedthrough(pole, lag, sign):
    result = run(cached_sampler(pole=pole, leak=sign * LEAK, lag=lag))
    assert result["feedthrough_db"] == pytest.approx(LEAK_DB, abs=0.5)
    assert result["feedthrough_sign"] == sign


@pytest.mark.parametrize("pole", POLES)
def test_doubled_feedthrough(pole):
    single = run(cached_sampler(pole=pole, leak=LEAK))["feedthrough_db"]
    double = run(cached_sampler(pole=pole, leak=2 * LEAK))["feedthrough_db"]
    assert double == pytest.approx(LEAK_DB + 20 * math.log10(2), abs=0.5)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.2)


@pytest.mark.parametrize("pole", POLES)
@pytest.mark.parametrize("sign", [1, -1])
def test_feedthrough_on_trim_holds(pole, sign):
    result = run(cached_sampler(pole=pole, leak=sign * LEAK), holds=16)
    assert result["feedthrough_db"] == pytest.approx(LEAK_DB, abs=0.5)
    assert result["feedthrough_sign"] == sign


def test_coarse_record_refused():
    record = cached_sampler(leak=LEAK)
    keep = slice(None, None, 40)
    coarse = {name: record[name][keep] for name in ("t", "clock", "out", "inp")}
    with pytest.raises(MeasurementError, match="coarser than"):
        run(coarse)


def test_garbled_record_refused():
    record = cached_sampler(leak=LEAK)
    out = record["out"].copy()
    out[-3000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        run(dict(record, out=out))
    with pytest.raises(MeasurementError, match="points"):
        run(dict(record, inp=record["inp"][:-10]))


# plateau regression on reads with a known answer

def hold_reads(level=LEAK, holds=24, reads=7, tilt=0.0):
    """Reads of a held value, a coupling, a waveform common to every hold and a tilt."""
    instants = (0.5 + 0.05 * np.arange(reads)) * PERIOD / 2
    starts = falling_crossings(holds)
    times = starts[:, None] + instants
    inp = tone(times)
    coupled = inp - inp[:, :1]
    common = 0.002 * np.sin(2 * np.pi * times[0] / PERIOD)
    out = tone(starts)[:, None] + level * coupled + common + tilt * np.arange(reads)
    return out, inp


def test_hold_feedthrough_known_answer():
    level, sign = hold_feedthrough(*hold_reads())
    assert level == pytest.approx(LEAK_DB, abs=1e-9)
    assert sign == 1


def test_hold_feedthrough_doubled_and_swapped():
    single, _ = hold_feedthrough(*hold_reads())
    double, _ = hold_feedthrough(*hold_reads(level=2 * LEAK))
    swapped, sign = hold_feedthrough(*hold_reads(level=-LEAK))
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert swapped == pytest.approx(single, abs=1e-9)
    assert sign == -1


def test_common_waveform_is_not_coupling():
    level, _ = hold_feedthrough(*hold_reads(tilt=1e-3))
    assert level == pytest.approx(LEAK_DB, abs=1e-9)


def test_hold_feedthrough_refuses():
    out, inp = hold_reads()
    with pytest.raises(MeasurementError, match="at least 3 reads"):
        hold_feedthrough(out[:, :2], inp[:, :2])
    with pytest.raises(MeasurementError, match="at least 4 holds"):
        hold_feedthrough(out[:3], inp[:3])
    with pytest.raises(MeasurementError, match="differ in shape"):
        hold_feedthrough(out, inp[:-1])
    garbled = out.copy()
    garbled[5, 3] = np.inf
    with pytest.raises(MeasurementError, match="NaN or inf"):
        hold_feedthrough(garbled, inp)
    with pytest.raises(MeasurementError, match="does not change"):
        hold_feedthrough(out, np.ones_like(inp))


# swapped track and hold edge

def test_rising_edge_windows_are_not_holds():
    record = cached_sampler()
    t, clock, out = record["t"], record["clock"], record["out"]
    delay = output_delay(t, out, clock, PERIOD)
    check_hold(t, out, hold_windows(t, clock, PERIOD, delay)[-64:])
    with pytest.raises(MeasurementError, match="not holds"):
        check_hold(t, out, hold_windows(t, clock, PERIOD, delay, edge="rising")[-64:])


def test_inverted_clock_raises():
    record = cached_sampler()
    inverted = dict(record, clock=-record["clock"])
    with pytest.raises(MeasurementError, match="not holds"):
        run(inverted)


# sample error

def test_sample_error_of_planted_lsb():
    instants = falling_crossings(64)
    held = tone(instants)
    held[17] += LSB
    error = sample_error_lsb(instants, [held, held.copy()], FREQUENCY)

    # The fit follows the planted reads a little (3 parameters over 128 reads),
    # so about 1 - 6/128 is expected rather than 1.
    assert error == pytest.approx(1.0, abs=0.05)
    assert error == pytest.approx(1 - 6 / 128, abs=0.005)


def test_sample_error_through_analyse():
    record = cached_sampler(pole=0.5e-12, planted=(60, LSB))
    assert run(record)["sample_error_lsb"] == pytest.approx(1.0, abs=0.05)


# record checks

def test_last_holds_are_used():
    record = cached_sampler()
    result = run(record, holds=16)
    assert result["holds"] == 16
    assert "thd_dbc" not in result
    with pytest.raises(MeasurementError, match="not a whole number"):
        run(record, holds=16, thd=True)


def test_too_few_holds():
    record = sampler(periods=40)
    with pytest.raises(MeasurementError, match="too few holds"):
        run(record)


def test_window_outside_record():
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises(MeasurementError, match="outside the record"):
        read_at(t, np.sin(t * 1e10), [[80e-12, 105e-12]], 0.96)


def test_nan_in_waveform():
    record = cached_sampler()
    out = record["out"].copy()
    out[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        clock_crossings(record["t"], out)


def test_source_names_the_file():
    record = sampler(periods=40)
    with pytest.raises(MeasurementError, match="bench.txt: too few holds"):
        run(record, source="bench.txt")


# picking

def test_least_feedthrough_both_orders():
    assert least_feedthrough([3, 7, 9], [-35.0, -31.0, -28.0]) == 3
    assert least_feedthrough([3, 7, 9], [-28.0, -31.0, -35.0]) == 9
    assert least_feedthrough([9, 7, 3], [-31.0, -35.0, -28.0]) == 7
    assert least_feedthrough([1, 2, 3], [-33.0, -30.0, -33.0]) == 1


def test_worst_of_both_orders():
    assert worst_of([-36.0, -34.5, -35.0], "max") == -34.5
    assert worst_of([-35.0, -34.5, -36.0], "max") == -34.5
    assert worst_of([1.0, 2.0, 3.0], "min") == 1.0
    assert worst_of([3.0, 2.0, 1.0], "min") == 1.0
    assert worst_of([3.0, 2.0, 1.0], "max") == 3.0
    with pytest.raises(ValueError):
        worst_of([1.0], "worst")


def test_picking_refuses_nan():
    with pytest.raises(MeasurementError):
        least_feedthrough([1, 2], [-30.0, float("nan")])
    with pytest.raises(MeasurementError):
        worst_of([])


# power

def test_power_of_known_supply():
    t = np.arange(0.0, 3.3 * PERIOD, 0.01e-12) + 7e-12
    phase = 2 * np.pi * t / PERIOD
    v = 2.5 + 0.1 * np.sin(phase)
    i = 0.01 + 0.005 * np.sin(phase)
    assert power_mw(t, v, i, PERIOD) == pytest.approx(25.25, abs=0.01)


def test_power_needs_one_period():
    t = np.linspace(0, 0.8 * PERIOD, 100)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        power_mw(t, np.ones_like(t), np.ones_like(t), PERIOD)


# wrdata files

@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.cir", folder)
    result = subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_read_wrdata_case(rc_files):
    data = read_wrdata(rc_files / "rc_step.txt", ["v(in)", "V(OUT)", "i(vin)"])
    assert set(data) == {"time", "v(in)", "V(OUT)", "i(vin)"}
    assert len(data["time"]) == 70
    assert data["time"][-1] == pytest.approx(100e-12)
    assert data["v(in)"].max() == pytest.approx(0.2)


def garble(rc_files, tmp_path, edit):
    lines = (rc_files / "rc_step.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def truncate_row(lines):
    lines[20] = " ".join(lines[20].split()[:-1])
    return lines


def replace_field(lines, row, column, token):
    fields = lines[row].split()
    fields[column] = token
    lines[row] = " ".join(fields)
    return lines


def text_token(lines):
    return replace_field(lines, 30, 2, "1.2e-3x")


def drop_name(lines):
    lines[0] = lines[0].replace("v(out)", "")
    return lines


def drop_header(lines):
    return lines[1:]


def nan_value(lines):
    return replace_field(lines, 40, 1, "nan")


def reverse_time(lines):
    lines[10], lines[11] = lines[11], lines[10]
    return lines


@pytest.mark.parametrize("edit, message", [
    (truncate_row, "line 21 has 3 fields"),
    (text_token, "line 31, column v\\(out\\)"),
    (drop_name, "header names 3 columns"),
    (drop_header, "not a header"),
    (nan_value, "not finite"),
    (reverse_time, "does not increase"),
])
def test_garbled_wrdata(rc_files, tmp_path, edit, message):
    path = garble(rc_files, tmp_path, edit)
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(path, ["v(in)", "v(out)"])
    assert str(path) in str(caught.value)


def test_wrdata_missing_column_and_file(rc_files, tmp_path):
    with pytest.raises(MeasurementError, match="no column 'v\\(clkp\\)'"):
        read_wrdata(rc_files / "rc_step.txt", ["v(clkp)"])
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(in)"])


# raw files

def test_read_raw_case(rc_files):
    data = read_raw(rc_files / "rc_step.raw", ["v(out)", "i(vin)"])
    text = read_wrdata(rc_files / "rc_step.txt", ["v(out)", "i(vin)"])
    for name in ("time", "v(out)", "i(vin)"):
        np.testing.assert_allclose(data[name], text[name], rtol=1e-6, atol=1e-12)


def test_garbled_raw(rc_files, tmp_path):
    original = (rc_files / "rc_step.raw").read_bytes()

    short = tmp_path / "short.raw"
    short.write_bytes(original[:-100])
    with pytest.raises(MeasurementError, match="short.raw"):
        read_raw(short, ["v(out)"])

    text = tmp_path / "text.raw"
    text.write_bytes(b"this is not a raw file\nat all\n")
    with pytest.raises(MeasurementError, match="text.raw"):
        read_raw(text, ["v(out)"])

    with pytest.raises(MeasurementError, match="no column 'v\\(clkp\\)'"):
        read_raw(rc_files / "rc_step.raw", ["v(clkp)"])
    with pytest.raises(MeasurementError, match="not found"):
        read_raw(tmp_path / "absent.raw", ["v(out)"])
