import math

import pytest

import aegsampler.pair_trim as pair_trim
from aegsampler.measure import MeasurementError

CODES = {"trim_a": 2, "trim_b": 3, "skew": 16, "gain_a": 8, "gain_b": 8}


def test_pair_bits_put_each_code_on_its_own_pins():
    bits = pair_trim.pair_bits(dict(CODES, skew=0b10011, gain_b=0b0110))
    assert [bits[f"k{bit}"] for bit in range(5)] == [1, 1, 0, 0, 1]
    assert [bits[f"gb{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [bits[f"ta{bit}"] for bit in range(4)] == [0, 1, 0, 0]
    assert [bits[f"tb{bit}"] for bit in range(4)] == [1, 1, 0, 0]
    assert [bits[f"ga{bit}"] for bit in range(4)] == [0, 0, 0, 1]


@pytest.mark.parametrize("codes", [dict(CODES, skew=32), dict(CODES, gain_a=-1),
                                   {key: value for key, value in CODES.items() if key != "skew"}])
def test_pair_bits_refuse_a_code_out_of_range_or_missing(codes):
    with pytest.raises(MeasurementError):
        pair_trim.pair_bits(codes)


def test_deck_sets_every_code_and_the_frequency_before_each_run():
    runs = [(CODES, 16, 4.0625e9, "one.dat"), (dict(CODES, skew=31), 64, 19.0625e9, "two.dat")]
    text = pair_trim.pair_deck("* header\n.temp 27\n", "/run/cells.spice", runs)
    second = text[text.index("wrdata one.dat"):]
    assert "alterparam k4=1" in second and "alterparam k0=1" in second
    assert "alterparam fin=1.90625e+10" in second and "wrdata two.dat" in second
    assert text.count("reset") == 2 and text.splitlines()[0] == "aegsampler_pair trim session"


class Plant:
    """A pair whose skew and gain ratio are straight lines in their codes, with a cross term."""

    def __init__(self, skew_ps, ratio_db, skew_step=0.056, gain_step=0.039, cross=0.02, back=0.005):
        self.skew_ps, self.ratio_db = skew_ps, ratio_db
        self.skew_step, self.gain_step, self.cross, self.back = skew_step, gain_step, cross, back
        self.calls = []

    def __call__(self, env, header, codes, frequency, name):
        self.calls.append(dict(codes))
        steps = (codes["gain_b"] - 8) - (codes["gain_a"] - 8)
        skew = self.skew_ps + self.skew_step * (codes["skew"] - 16) + self.cross * steps
        ratio = self.ratio_db + self.gain_step * steps + self.back * (codes["skew"] - 16)
        dg = 10 ** (ratio / 20) - 1
        image = 10 * math.log10((math.pi * frequency * skew * 1e-12) ** 2 + (dg / 2) ** 2 + 1e-9)
        return {"image_dbc": image, "skew_ps": skew, "gain_ratio_db": ratio}


@pytest.mark.parametrize("skew_ps, ratio_db", [(0.5, 0.1), (-0.5, -0.1), (0.3, -0.4), (-0.7, 0.15)])
def test_search_finds_the_codes_of_a_linear_pair_in_six_records(monkeypatch, skew_ps, ratio_db):
    plant = Plant(skew_ps, ratio_db)
    monkeypatch.setattr(pair_trim, "record", plant)
    monkeypatch.setattr(pair_trim, "trim_header", lambda env: "")
    codes, tried = pair_trim.search({}, 2, 3)
    assert len(tried) <= pair_trim.MOST_RECORDS == 6
    assert len(plant.calls) == len(tried)
    best = plant(None, None, codes, pair_trim.IMAGE_FREQUENCY, "")
    assert abs(best["skew_ps"]) <= plant.skew_step and abs(best["gain_ratio_db"]) <= plant.gain_step
    assert codes["trim_a"] == 2 and codes["trim_b"] == 3


def test_search_keeps_the_least_image_of_the_records(monkeypatch):
    plant = Plant(0.0, 0.0)
    monkeypatch.setattr(pair_trim, "record", plant)
    monkeypatch.setattr(pair_trim, "trim_header", lambda env: "")
    codes, tried = pair_trim.search({}, 8, 8)
    assert codes["skew"] == 16 and codes["gain_a"] == codes["gain_b"] == 8
    assert len(tried) == len(plant.calls) == 3


def test_search_fails_when_the_skew_does_not_move(monkeypatch):
    plant = Plant(0.4, 0.0, skew_step=0.0, back=0.0)
    monkeypatch.setattr(pair_trim, "record", plant)
    monkeypatch.setattr(pair_trim, "trim_header", lambda env: "")
    with pytest.raises(MeasurementError, match="do not move the skew and gain ratio apart"):
        pair_trim.search({}, 8, 8)


def test_solve_takes_the_cross_terms_and_refuses_slopes_that_cannot_tell_the_codes_apart():
    skew_move, gain_move = pair_trim.solve([[0.05, 0.04], [0.02, 0.039]], [-0.5, 0.1])
    assert 0.05 * skew_move + 0.04 * gain_move == pytest.approx(-0.5)
    assert 0.02 * skew_move + 0.039 * gain_move == pytest.approx(0.1)
    assert skew_move < 0 < gain_move
    with pytest.raises(MeasurementError, match="apart"):
        pair_trim.solve([[0.05, 0.1], [0.02, 0.04]], [-0.5, 0.1])
    with pytest.raises(MeasurementError, match="not numbers"):
        pair_trim.solve([[0.05, float("nan")], [0.02, 0.04]], [-0.5, 0.1])
