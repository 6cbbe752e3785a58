import math

import numpy as np
import pytest

from aegsampler.measure import MeasurementError, sfdr_db

COUNT = 64
CYCLES = 13


def record(spurs, count=COUNT, cycles=CYCLES):
    """A unit sine with spurs given as (cycles in the record, level in dBc)."""
    n = np.arange(count)
    values = np.sin(2 * np.pi * cycles * n / count + 0.3)
    for index, (place, level) in enumerate(spurs):
        values += 10 ** (level / 20) * np.sin(2 * np.pi * place * n / count + 1.1 * index)
    return values


def test_one_spur_sets_the_sfdr():
    assert sfdr_db(record([(20, -40.0)]), CYCLES) == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("spurs", [
    [(20, -40.0), (31, -50.0)],
    [(20, -50.0), (31, -40.0)],
])
def test_the_larger_of_two_spurs_counts(spurs):
    assert sfdr_db(record(spurs), CYCLES) == pytest.approx(40.0, abs=0.1)


def test_a_spur_above_half_the_rate_folds():
    third = 3 * CYCLES
    assert third > COUNT / 2
    folded = sfdr_db(record([(third, -40.0), (5, -50.0)]), CYCLES)
    direct = sfdr_db(record([(COUNT - third, -40.0), (5, -50.0)]), CYCLES)
    assert folded == pytest.approx(40.0, abs=0.1)
    assert folded == pytest.approx(direct, abs=1e-9)


def test_a_spur_at_half_the_rate_is_counted_once():
    # a cosine at N/2 keeps its whole power a^2 in one bin, against 1/2 for the unit sine
    n = np.arange(COUNT)
    values = record([]) + 0.01 * np.cos(np.pi * n)
    assert sfdr_db(values, CYCLES) == pytest.approx(40.0 - 10 * math.log10(2), abs=0.01)


def test_dc_is_left_out():
    assert sfdr_db(record([(20, -40.0)]) + 0.5, CYCLES) == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("values, cycles, message", [
    (np.where(np.arange(COUNT) == 7, np.nan, record([(20, -40.0)])), CYCLES, "NaN or inf"),
    (np.where(np.arange(COUNT) == 7, np.inf, record([(20, -40.0)])), CYCLES, "NaN or inf"),
    (record([(20, -40.0)]).reshape(8, 8), CYCLES, "1-D"),
    (record([(20, -40.0)]), 12, "not coprime"),
    (record([(20, -40.0)]), 12.5, "whole number"),
    (record([(20, -40.0)]), 32, "whole number"),
    (record([(20, -40.0)]), 0, "whole number"),
    (record([(3, -40.0)], count=7, cycles=2), 2, "at least 8"),
    (np.zeros(COUNT), CYCLES, "no power at the fundamental"),
])
def test_garbled_records_raise(values, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        sfdr_db(values, cycles)
