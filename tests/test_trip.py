import math

import pytest

import numpy as np

from measure.trip import TripError, find_trip, settled_at, trim_span, worst_magnitude


def comparator(trip):
    calls = []

    def decide(level):
        calls.append(level)
        return level < trip

    return decide, calls


# TRIP SEARCH
@pytest.mark.parametrize("trip", [0.0123, -0.0377, 0.0004])
def test_known_trip(trip):
    decide, calls = comparator(trip)
    found = find_trip(decide, -0.05, 0.05, 12)
    assert abs(found - trip) <= 0.1 / 2**13
    assert len(calls) == 12


def test_window_need_not_be_centred():
    decide, _ = comparator(0.61)
    assert find_trip(decide, 0.5, 0.7, 16) == pytest.approx(0.61, abs=0.2 / 2**17)


def test_swapped_polarity_fails():
    with pytest.raises(TripError):
        find_trip(lambda level: level > 0.0123, -0.05, 0.05, 12)


@pytest.mark.parametrize("trip", [-0.2, 0.2])
def test_trip_outside_window_fails(trip):
    decide, _ = comparator(trip)
    with pytest.raises(TripError):
        find_trip(decide, -0.05, 0.05, 12)


def test_trip_near_an_edge_is_found():
    decide, calls = comparator(0.04999)
    assert find_trip(decide, -0.05, 0.05, 12) == pytest.approx(0.04999, abs=0.1 / 2**13)
    assert len(calls) == 13


@pytest.mark.parametrize("answer", [None, 1.0, "1", math.nan])
def test_unreadable_decision_fails(answer):
    with pytest.raises(TripError):
        find_trip(lambda level: answer, -0.05, 0.05, 12)


@pytest.mark.parametrize("low, high, steps", [(0.05, -0.05, 12), (0.0, 0.0, 12), (-0.05, math.nan, 12), (-0.05, 0.05, 0), (-0.05, 0.05, 2.5)])
def test_bad_window_or_steps_fails(low, high, steps):
    decide, _ = comparator(0.0)
    with pytest.raises(TripError):
        find_trip(decide, low, high, steps)


# WORST OFFSET
@pytest.mark.parametrize("values", [[0.3, -1.2], [-1.2, 0.3], [1.2, -0.3], [-0.3, 1.2]])
def test_worst_magnitude_either_order_and_sign(values):
    assert worst_magnitude(values) == pytest.approx(1.2)


@pytest.mark.parametrize("values", [[], [0.3, math.nan], [math.inf]])
def test_worst_magnitude_needs_finite_values(values):
    with pytest.raises(TripError):
        worst_magnitude(values)


# TRIM SPAN
@pytest.mark.parametrize("bottom, top, smaller", [(32.0, -41.0, 30.0), (45.0, -26.0, 28.0)])
def test_span_takes_the_smaller_excursion(bottom, top, smaller):
    span, step = trim_span(2.0, bottom, top)
    assert span == pytest.approx(smaller)
    assert step == pytest.approx((bottom - top) / 63)


@pytest.mark.parametrize("middle, bottom, top", [(0.0, -30.0, 30.0), (0.0, 30.0, 31.0), (0.0, math.nan, -30.0)])
def test_span_rejects_reversed_or_missing_trim(middle, bottom, top):
    with pytest.raises(TripError):
        trim_span(middle, bottom, top)


# BIAS SETTLING
TAU = 50e-9
PERIOD = 100e-9


def exponential(sign=1.0, ripple=5e-3):
    time = np.linspace(0, 1.2e-6, 12001)
    values = 0.8 + sign * (1 - np.exp(-time / TAU)) * 0.3 + ripple * np.sin(2 * np.pi * time / PERIOD)
    return time, values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_a_known_exponential(sign):
    # The one-period mean of 0.3 (1 - exp(-t / tau)) is within 1 mV of its end value from
    # t = tau ln(0.3 tau / period (e^(period / tau) - 1) / 1e-3), about 400 ns.
    expected = TAU * math.log(0.3 * TAU / PERIOD * (math.exp(PERIOD / TAU) - 1) / 1e-3)
    time, values = exponential(sign)
    assert settled_at(time, values, 1.15e-6, 1e-3, PERIOD) == pytest.approx(expected, abs=2e-9)


def test_slower_bias_settles_later():
    time, fast = exponential()
    slow = 0.8 + 0.3 * (1 - np.exp(-time / (2 * TAU)))
    assert settled_at(time, slow, 1.15e-6, 1e-3, PERIOD) > 1.7 * settled_at(time, fast, 1.15e-6, 1e-3, PERIOD)


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "beyond", "lengths"])
def test_settling_needs_a_usable_trace(case):
    time, values = exponential()
    until = 1.15e-6
    if case == "short":
        until = 0.5 * PERIOD
    elif case == "nan":
        values[100] = math.nan
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "beyond":
        until = 2e-6
    elif case == "lengths":
        values = values[:-1]
    with pytest.raises(TripError):
        settled_at(time, values, until, 1e-3, PERIOD)
