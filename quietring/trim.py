"""Coarse code choice and fine-range bookkeeping of the trim search."""

TARGET_HZ = 64e6
TUNE_LOW = 0.3
TUNE_HIGH = 0.9
GRID_STEP = 0.03
LIVE_GAIN = 10e6


def grid(low=TUNE_LOW, high=TUNE_HIGH, step=GRID_STEP):
    """Tuning voltages from low to high in equal steps of at most step, both ends included."""
    intervals = max(1, int(-(-round((high - low) / step, 9) // 1)))
    return [round(low + (high - low) * index / intervals, 6) for index in range(intervals + 1)]


def fine_range(table, code):
    """(lowest, highest) frequency of a code's fine range."""
    first, second = table[code]
    return min(first, second), max(first, second)


def margin(table, code, target=TARGET_HZ):
    """Distance of the target inside the code's fine range; negative outside."""
    lowest, highest = fine_range(table, code)
    return min(target - lowest, highest - target)


def best_code(table, target=TARGET_HZ):
    """The code whose fine range holds the target with the most margin, and that margin.

    table maps a code to the two ends of its fine range, in either order.
    Ties go to the lower code.
    """
    if not table:
        raise ValueError("empty frequency table")
    chosen = max(sorted(table), key=lambda code: margin(table, code, target))
    return chosen, margin(table, chosen, target)


def live_window(points, least_gain=LIVE_GAIN):
    """The live window of a tuning curve: (first, last) index into the sorted points.

    The window is the longest contiguous run of grid intervals whose local
    gain keeps one sign and has at least the given magnitude, measured by
    the frequency it spans. Returns None when no interval qualifies.
    """
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("a tuning curve needs two points or more")
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points[:-1], points[1:])]
    best, best_span = None, 0.0
    start = None
    for index, slope in enumerate(slopes + [0.0]):
        live = abs(slope) >= least_gain
        same = start is not None and live and (slope > 0) == (slopes[start] > 0)
        if start is not None and not same:
            span = abs(points[index][1] - points[start][1])
            if span > best_span:
                best, best_span = (start, index), span
            start = None
        if live and start is None:
            start = index
    return best


def window_range(points, least_gain=LIVE_GAIN):
    """Frequencies at the two ends of the live window, or None without one."""
    points = sorted(points)
    window = live_window(points, least_gain)
    if window is None:
        return None
    return points[window[0]][1], points[window[1]][1]


def tuning_for(points, target=TARGET_HZ, least_gain=LIVE_GAIN):
    """Tuning voltage for the target, interpolated on the grid inside the live window.

    Where the target lies outside the window, the nearer window end is
    returned (or the nearest grid point when there is no window).
    """
    points = sorted(points)
    window = live_window(points, least_gain)
    if window is None:
        return min(points, key=lambda point: abs(point[1] - target))[0]
    inside = points[window[0]:window[1] + 1]
    for (v1, f1), (v2, f2) in zip(inside[:-1], inside[1:]):
        if min(f1, f2) <= target <= max(f1, f2):
            return v1 + (target - f1) / (f2 - f1) * (v2 - v1)
    return min((inside[0], inside[-1]), key=lambda point: abs(point[1] - target))[0]


def largest_step_share(table):
    """Largest step between adjacent codes as a share of the narrower neighbour's fine range.

    table maps a code to (frequency at the low tuning end, frequency at the
    high tuning end) of its fine range. The step is taken at both ends and
    the larger one counts. A code with no fine range at all gives an
    infinite share.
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


def pushing(f_high_supply, f_low_supply, supply_span=0.24, target=TARGET_HZ):
    """Frequency pushing in %/V as a magnitude, over the supply span, as a share of the target."""
    return abs(f_high_supply - f_low_supply) / (supply_span * target) * 100
