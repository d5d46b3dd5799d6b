"""One root finder for the models."""


def crossing(function, low, high, what, error=ValueError, tolerance=1e-9, steps=200):
    """Where function crosses zero between low and high, by Illinois false position with a
    bisection step whenever the secant leaves the bracket."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise error(f"no {what} between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(steps):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle == 0 or high - low < tolerance:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
    return 0.5 * (low + high)
