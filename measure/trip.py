import math

import numpy as np


class TripError(Exception):
    pass


def find_trip(decide, low, high, steps):
    """The level at which decide(level) turns from True (below the trip) to False, by bisection.

    decide is called exactly steps times inside the window, and once more at an edge when every
    answer was the same, to show that the trip lies inside. The result is the middle of the last
    interval, so its error is at most (high - low) / 2**(steps + 1).
    """
    if not (isinstance(steps, int) and steps >= 1):
        raise TripError(f"steps must be a whole number of at least 1, not {steps!r}")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise TripError(f"the window [{low!r}, {high!r}] is empty or not finite")

    below, above = low, high
    moved_below = moved_above = False
    for _ in range(steps):
        middle = 0.5 * (below + above)
        if _answer(decide, middle):
            below, moved_below = middle, True
        else:
            above, moved_above = middle, True

    # An edge that never moved is checked once, since the trip may lie beyond it.
    if not moved_below and not _answer(decide, low):
        raise TripError(f"the decision is False at the window's low edge {low!r}, so the trip lies below it")
    if not moved_above and _answer(decide, high):
        raise TripError(f"the decision is True at the window's high edge {high!r}, so the trip lies above it")
    return 0.5 * (below + above)


def _answer(decide, level):
    answer = decide(level)
    if not isinstance(answer, bool):
        raise TripError(f"decide({level!r}) gave {answer!r}, not a decision")
    return answer


def worst_magnitude(values):
    """The largest magnitude among the offsets, as the residual row takes it."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise TripError(f"no finite offsets to take the worst of: {values!r}")
    return max(abs(value) for value in values)


def trim_span(at_middle, at_bottom, at_top):
    """The smaller excursion from the middle code to either end code, and the mean step per code.

    The offsets are input-referred. The bottom code must give the higher trip point, since a
    higher code moves the comparator towards a low output, as a higher ramp does.
    """
    for value in (at_middle, at_bottom, at_top):
        if not math.isfinite(value):
            raise TripError(f"an offset of the span is not finite: {value!r}")
    if not at_bottom > at_middle > at_top:
        raise TripError(f"the trim is not monotonic: code 0 {at_bottom!r}, code 32 {at_middle!r}, code 63 {at_top!r}")
    span = min(at_bottom - at_middle, at_middle - at_top)
    step = (at_bottom - at_top) / 63
    return span, step


def settled_at(time, values, until, tolerance, window):
    """The time from which the mean of values over the preceding window stays within tolerance of
    that mean at until. The window mean removes a ripple of that period, such as a clock's."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise TripError("the settling trace needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.diff(time) >= 0)):
        raise TripError("the settling trace is not finite or its time runs backwards")
    if not (tolerance > 0 and window > 0 and time[0] + window < until <= time[-1]):
        raise TripError(f"no window of {window!r} s before {until!r} s inside the trace")

    grid = np.linspace(time[0], until, int(np.ceil((until - time[0]) / window * 200)) + 1)
    level = np.interp(grid, time, values)
    area = np.concatenate(([0.0], np.cumsum((level[1:] + level[:-1]) * np.diff(grid) / 2)))
    span = int(round(window / (grid[1] - grid[0])))
    mean = (area[span:] - area[:-span]) / (grid[span:] - grid[:-span])
    ends = grid[span:]
    outside = np.nonzero(np.abs(mean - mean[-1]) > tolerance)[0]
    return float(ends[0] if outside.size == 0 else ends[outside[-1] + 1])
