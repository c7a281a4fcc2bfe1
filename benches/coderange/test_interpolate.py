"""Code range interpolation tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import interpolate  # noqa: E402
from interpolate import InterpolationError  # noqa: E402

BASE = 8.4e-6
LSB = 40e-9
SCALE = 2.0e12
EXPONENT = 1.3


def linear_currents():
    return [BASE + code * LSB for code in range(256)]


def law(current, scale=SCALE, exponent=EXPONENT):
    return scale * current ** exponent


def measured_from(currents, frequency_of):
    return {code: frequency_of(currents[code]) for code in (0, 128, 255)}


# Known answers

def test_one_law_gives_back_its_exponent_and_every_frequency():
    print("interpolate: one power law through all three points")
    currents = linear_currents()
    result, lower, upper = interpolate.frequencies(currents, measured_from(currents, law))
    assert lower == pytest.approx(EXPONENT, rel=1e-12)
    assert upper == pytest.approx(EXPONENT, rel=1e-12)
    for current, frequency in zip(currents, result):
        assert frequency == pytest.approx(law(current), rel=1e-12)


def test_largest_step_of_a_linear_dac_is_at_code_zero():
    print("interpolate: step at code 0 of a linear current")
    currents = linear_currents()
    result, _, _ = interpolate.frequencies(currents, measured_from(currents, law))
    step, code = interpolate.largest_step(result)
    expected = ((BASE + LSB) / BASE) ** EXPONENT * 100 - 100
    assert code == 0
    assert step == pytest.approx(expected, rel=1e-9)
    assert step == pytest.approx(0.6195, abs=1e-3)


def test_each_half_keeps_its_own_exponent():
    print("interpolate: a different law below and above code 128")
    currents = linear_currents()
    middle = currents[128]
    upper_exponent = 0.8
    upper_scale = law(middle) / middle ** upper_exponent

    def piecewise(current):
        return law(current) if current <= middle else law(current, upper_scale, upper_exponent)

    result, lower, upper = interpolate.frequencies(currents, measured_from(currents, piecewise))
    assert lower == pytest.approx(EXPONENT, rel=1e-12)
    assert upper == pytest.approx(upper_exponent, rel=1e-12)
    for current, frequency in zip(currents, result):
        assert frequency == pytest.approx(piecewise(current), rel=1e-12)


def test_a_falling_frequency_gives_a_negative_exponent():
    print("interpolate: frequency falling with current")
    currents = linear_currents()
    result, lower, upper = interpolate.frequencies(currents, measured_from(currents, lambda current: 1 / current))
    assert lower == pytest.approx(-1, rel=1e-12)
    assert upper == pytest.approx(-1, rel=1e-12)
    assert result[0] > result[255]


def test_range_figures_and_their_signs():
    print("interpolate: distance from the target on each side")
    assert interpolate.below_pct(190e6, 200e6) == pytest.approx(5.0)
    assert interpolate.above_pct(210e6, 200e6) == pytest.approx(5.0)
    assert interpolate.below_pct(210e6, 200e6) == pytest.approx(-5.0)
    assert interpolate.above_pct(190e6, 200e6) == pytest.approx(-5.0)


# Worst step in both orders

def with_steps(first_code, first_size, second_code, second_size):
    currents = linear_currents()
    for code, size in ((first_code, first_size), (second_code, second_size)):
        for later in range(code + 1, 256):
            currents[later] += size * LSB
    return currents


@pytest.mark.parametrize("early, late, worst", [(3.0, 1.0, 40), (1.0, 3.0, 200)])
def test_worst_step_is_found_wherever_it_lies(early, late, worst):
    print(f"interpolate: extra steps of {early} and {late} LSB at codes 40 and 200")
    currents = with_steps(40, early, 200, late)
    result, _, _ = interpolate.frequencies(currents, measured_from(currents, law))
    step, code = interpolate.largest_step(result)
    assert code == worst
    expected = (currents[worst + 1] / currents[worst]) ** EXPONENT * 100 - 100
    assert step == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("early, late, worst", [(-6.0, -2.0, 40), (-2.0, -6.0, 200)])
def test_a_falling_step_counts_by_its_size(early, late, worst):
    print(f"interpolate: falling steps of {early} and {late} LSB at codes 40 and 200")
    currents = with_steps(40, early, 200, late)
    result, _, _ = interpolate.frequencies(currents, measured_from(currents, law))
    step, code = interpolate.largest_step(result)
    assert code == worst
    expected = 100 - (currents[worst + 1] / currents[worst]) ** EXPONENT * 100
    assert step == pytest.approx(expected, rel=1e-9)


# Missing and garbled input

def test_missing_code_fails():
    print("interpolate: 255 currents")
    currents = linear_currents()
    with pytest.raises(InterpolationError, match="255 currents"):
        interpolate.frequencies(currents[:-1], measured_from(currents, law))


def test_missing_measured_frequency_fails():
    print("interpolate: no frequency at code 128")
    currents = linear_currents()
    measured = measured_from(currents, law)
    del measured[128]
    with pytest.raises(InterpolationError, match="code 128"):
        interpolate.frequencies(currents, measured)


@pytest.mark.parametrize("bad", [0.0, -1e-6, math.nan, math.inf, "8.4e-6", None])
def test_garbled_current_fails(bad):
    print(f"interpolate: current {bad!r} at code 17")
    currents = linear_currents()
    measured = measured_from(currents, law)
    currents[17] = bad
    with pytest.raises(InterpolationError, match="code 17"):
        interpolate.frequencies(currents, measured)


@pytest.mark.parametrize("bad", [0.0, -200e6, math.nan])
def test_garbled_frequency_fails(bad):
    print(f"interpolate: frequency {bad!r} at code 255")
    currents = linear_currents()
    measured = measured_from(currents, law)
    measured[255] = bad
    with pytest.raises(InterpolationError, match="frequency"):
        interpolate.frequencies(currents, measured)


def test_equal_currents_give_no_exponent():
    print("interpolate: equal currents at codes 0 and 128")
    currents = linear_currents()
    measured = measured_from(currents, law)
    currents[128] = currents[0]
    with pytest.raises(InterpolationError, match="no exponent"):
        interpolate.frequencies(currents, measured)


def test_one_frequency_has_no_step():
    print("interpolate: a single frequency")
    with pytest.raises(InterpolationError, match="at least two"):
        interpolate.largest_step([200e6])
