import math


class MeasureError(Exception):
    pass


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` that values cross level in the given direction, linearly
    interpolated. A waveform that never crosses raises."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= after:
                return moment
    sense = "rise through" if rising else "fall through"
    raise MeasureError(f"waveform does not {sense} {level:.6g} after {after:.6g} s")


def edge_times(time, values, low, high, rising, thresholds, after=0.0):
    """Times at which a swing from low to high (or back) passes each threshold fraction."""
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"swing {low:g} to {high:g} is not positive")
    levels = [low + fraction * swing for fraction in thresholds]
    if not rising:
        levels = [high - fraction * swing for fraction in thresholds]
    return [crossing(time, values, level, rising, after) for level in levels]


def integral(time, values, start, stop):
    """Trapezoidal integral between start and stop, with the ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty integration window {start:g} to {stop:g}")
    slack = 1e-9 * (time[-1] - time[0])
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def interpolate(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment:g} lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def agree(first, second, tolerance):
    """Relative difference of two figures; raises past the tolerance."""
    scale = max(abs(first), abs(second))
    if scale == 0:
        return 0.0
    difference = abs(first - second) / scale
    if not math.isfinite(difference) or difference > tolerance:
        raise MeasureError(f"{first:.6g} and {second:.6g} differ by {100 * difference:.3g}%, "
                           f"more than {100 * tolerance:.3g}%")
    return difference


def worst_state(leakages):
    """The state with the highest leakage, from {when: watts}."""
    if not leakages:
        raise MeasureError("no leakage state")
    for state, value in leakages.items():
        if not math.isfinite(value):
            raise MeasureError(f"leakage of state {state} is {value}")
    return max(leakages, key=lambda state: leakages[state])
