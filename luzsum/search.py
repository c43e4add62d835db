"""Search for the input at which one column decision turns, one simulation a step."""

import math

# A step is one ngspice process of about half a CPU-minute, so the search starts where the
# turn is expected, steps outward by doubling distances until the decision changes, and then
# halves that interval. Every point it tries lies on a grid of the first distance from the
# start, so two searches on the same grid can be subtracted without adding their errors.

GRID_TOLERANCE = 1e-9


class BracketError(RuntimeError):
    """No change of the decision within the span, so the turn lies outside it."""


def bracket(step, start, first, widest, limits=None):
    """(low, high) with step(low) False and step(high) True, searched outward from start.

    step(x) is the decision at x, False below the turn and True at and above it. The span is
    start plus or minus widest, or limits = (lowest, highest) when given. A last step that
    would pass the end of the span lands on that end instead.
    """
    lowest, highest = limits if limits is not None else (start - widest, start + widest)
    if not lowest - GRID_TOLERANCE <= start <= highest + GRID_TOLERANCE:
        raise ValueError(f"the start {start:+.4f} lies outside the span {lowest:+.4f} to {highest:+.4f}")
    kept = step(start)
    sign = -1.0 if kept else 1.0
    end = lowest if kept else highest
    near, distance = start, first
    while sign * (end - near) > GRID_TOLERANCE:
        far = start + sign * distance
        if sign * (far - end) > 0:
            far = end
        if step(far) != kept:
            return (far, near) if kept else (near, far)
        near, distance = far, 2 * distance
    side = "below" if kept else "above"
    raise BracketError(f"the decision is {'kept' if kept else 'cleared'} at {near:+.4f} LSB, "
                       f"so the turn lies {side} the span")


def narrow(step, low, high, width):
    """Split (low, high) until it is no wider than width, on the grid of width from low."""
    while high - low > width + GRID_TOLERANCE:
        cells = (high - low) / width
        whole = abs(cells - round(cells)) < 1e-6
        middle = low + math.floor(round(cells) / 2) * width if whole else (low + high) / 2
        if step(middle):
            high = middle
        else:
            low = middle
    return low, high


def turn(step, start, first, widest, width, limits=None):
    """Interval of width or less that holds the turn, found from start outward."""
    return narrow(step, *bracket(step, start, first, widest, limits), width)
