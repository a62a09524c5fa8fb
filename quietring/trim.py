"""Coarse code choice and fine-range bookkeeping of the trim search."""

TARGET_HZ = 64e6
TUNE_LOW = 0.3
TUNE_HIGH = 0.9


def fine_range(table, code):
    """(lowest, highest) frequency of a code over the tuning range."""
    low, high = table[code]
    return min(low, high), max(low, high)


def margin(table, code, target=TARGET_HZ):
    """Distance of the target inside the code's fine range; negative outside."""
    lowest, highest = fine_range(table, code)
    return min(target - lowest, highest - target)


def best_code(table, target=TARGET_HZ):
    """The code whose fine range holds the target with the most margin, and that margin.

    table maps a code to (f at the low tuning end, f at the high tuning end).
    Ties go to the lower code.
    """
    if not table:
        raise ValueError("empty frequency table")
    chosen = max(sorted(table), key=lambda code: margin(table, code, target))
    return chosen, margin(table, chosen, target)


def largest_step_share(table):
    """Largest step between adjacent codes as a share of the narrower neighbour's fine range.

    The step is taken at both tuning ends and the larger one counts. A code
    with no fine range at all gives an infinite share.
    """
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("need two codes or more")
    worst = 0.0
    for lower, upper in zip(codes[:-1], codes[1:]):
        step = max(abs(table[lower][0] - table[upper][0]), abs(table[lower][1] - table[upper][1]))
        span = min(fine_range(table, lower)[1] - fine_range(table, lower)[0],
                   fine_range(table, upper)[1] - fine_range(table, upper)[0])
        worst = max(worst, step / span if span > 0 else float("inf"))
    return worst


def next_tuning(points, target=TARGET_HZ):
    """Next tuning voltage towards the target from (voltage, frequency) points.

    Takes the two closest points that bracket the target and interpolates
    between them, kept at least a tenth of the interval from either end so
    that a bent curve still shrinks the bracket. Returns None when no pair
    brackets the target.
    """
    below = [(volts, freq) for volts, freq in points if freq <= target]
    above = [(volts, freq) for volts, freq in points if freq > target]
    if not below or not above:
        return None
    low = max(below, key=lambda point: point[1])
    high = min(above, key=lambda point: point[1])
    if high[1] == low[1]:
        return (low[0] + high[0]) / 2
    share = (target - low[1]) / (high[1] - low[1])
    share = min(max(share, 0.1), 0.9)
    return low[0] + share * (high[0] - low[0])


def pushing(f_high_supply, f_low_supply, supply_span=0.24, target=TARGET_HZ):
    """Frequency pushing in %/V as a magnitude, over the supply span, as a share of the target."""
    return abs(f_high_supply - f_low_supply) / (supply_span * target) * 100
