"""Search for the input at which one column decision turns, one simulation a step."""

# A step is one ngspice process of about half a CPU-minute, so the search starts where the
# turn is expected, steps outward by doubling distances until the decision changes, and then
# halves that interval. Every point it tries lies on a grid of the first distance over a power
# of two, so two searches on the same grid can be subtracted without adding their errors.

GRID_TOLERANCE = 1e-9


class BracketError(RuntimeError):
    """No change of the decision within the span, so the turn lies outside it."""


def bracket(step, start, first, widest):
    """(low, high) with step(low) False and step(high) True, low and high at most widest from start.

    step(x) is the decision at x, False below the turn and True at and above it.
    """
    kept = step(start)
    sign = -1.0 if kept else 1.0
    near, distance = start, first
    while distance <= widest + GRID_TOLERANCE:
        far = start + sign * distance
        if step(far) != kept:
            return (far, near) if kept else (near, far)
        near, distance = far, 2 * distance
    side = "below" if kept else "above"
    raise BracketError(f"the decision is {'kept' if kept else 'cleared'} at {near:+.4f} LSB, "
                       f"so the turn lies {side} the span")


def narrow(step, low, high, width):
    """Halve (low, high) until it is no wider than width."""
    while high - low > width + GRID_TOLERANCE:
        middle = (low + high) / 2
        if step(middle):
            high = middle
        else:
            low = middle
    return low, high


def turn(step, start, first, widest, width):
    """Interval of width or less that holds the turn, found from start outward."""
    return narrow(step, *bracket(step, start, first, widest), width)
