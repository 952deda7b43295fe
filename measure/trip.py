import math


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
