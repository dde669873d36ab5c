# ----------------------------------------------------------------------------
# roots.py  Bisection of a monotonic function
# ----------------------------------------------------------------------------
import math


def bisect(function, target, low, high, steps=100, geometric=False):
    """The x in [low, high] where an increasing function crosses target.

    A function that is already at or above target at low returns low, and
    one still below it at high returns high. geometric halves the interval
    on a log scale, for bounds decades apart.
    """
    if function(low) >= target:
        return low
    if function(high) < target:
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) if geometric else 0.5 * (low + high)
