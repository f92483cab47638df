# ------------------------------------------------------------------
#  crossings.py  Threshold crossings and fixed-step bisection
# ------------------------------------------------------------------

import math

EDGES = ("rise", "fall", "either")


class WaveError(Exception):
    pass


# ---- crossings ----------------------------------------------------

def crossings(times, values, level=0.0, edge="either"):
    """Every crossing of level as (time, edge), linearly interpolated."""
    if edge not in EDGES:
        raise WaveError(f"unknown edge {edge!r}, expected one of {', '.join(EDGES)}")
    if len(times) != len(values):
        raise WaveError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise WaveError(f"a waveform of {len(times)} points has no crossing")
    found = []
    for k in range(len(times) - 1):
        t0, t1 = times[k], times[k + 1]
        v0, v1 = values[k], values[k + 1]
        if t1 < t0:
            raise WaveError(f"time runs backwards at point {k + 1} ({t0:g} then {t1:g})")
        if v0 < level <= v1:
            sense = "rise"
        elif v0 > level >= v1:
            sense = "fall"
        else:
            continue
        if edge in (sense, "either"):
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), sense))
    return found


def crossing(times, values, level=0.0, edge="rise", after=None, count=1):
    """The count-th crossing of level on the given edge later than after."""
    if count < 1:
        raise WaveError(f"crossing number {count} must be 1 or more")
    later = [time for time, _ in crossings(times, values, level, edge)
             if after is None or time > after]
    if len(later) < count:
        where = "" if after is None else f" after {after:g}"
        raise WaveError(f"{edge} crossing {count} of {level:g}{where} not found "
                        f"({len(later)} found)")
    return later[count - 1]


def slope_at(times, values, at):
    """Slope of the piecewise-linear waveform on the segment holding at."""
    for k in range(len(times) - 1):
        if times[k] <= at <= times[k + 1] and times[k + 1] > times[k]:
            return (values[k + 1] - values[k]) / (times[k + 1] - times[k])
    raise WaveError(f"{at:g} lies outside the waveform")


def window(times, values, start, stop):
    """The values sampled from start to stop, both ends included."""
    if not times or times[0] > start or times[-1] < stop:
        span = f"{times[0]:g} to {times[-1]:g}" if times else "nothing"
        raise WaveError(f"window {start:g} to {stop:g} is not covered by {span}")
    return [value for time, value in zip(times, values) if start <= time <= stop]


# ---- bisection ----------------------------------------------------

def bisect(passes, low, high, steps, geometric=True):
    """Fixed-step search for the edge between a passing low and a failing high.

    Both ends are checked first, so the search costs steps + 2 calls.
    Returns the final (passing, failing) pair.
    """
    if steps < 1:
        raise WaveError(f"a bisection needs at least one step, not {steps}")
    if not low < high or (geometric and low <= 0):
        raise WaveError(f"bracket {low:g} to {high:g} is not ordered and positive")
    if not passes(low):
        raise WaveError(f"bracket does not hold: {low:g} fails")
    if passes(high):
        raise WaveError(f"bracket does not hold: {high:g} passes")
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high
