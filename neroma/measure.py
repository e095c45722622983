import math

import numpy as np


def _arrays(time, *waves):
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size == 0:
        raise ValueError("time must be a non-empty 1-D array")
    for wave in waves:
        if wave.shape != time.shape:
            raise ValueError(f"wave of shape {wave.shape} does not match time of shape {time.shape}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, waves


def crossing(time, wave, level, rising, after=-math.inf):
    """First time after `after` at which wave passes level in the given sense, or nan."""
    time, (wave,) = _arrays(time, wave)
    before, behind = wave[:-1], wave[1:]
    if rising:
        edges = np.flatnonzero((before < level) & (behind >= level))
    else:
        edges = np.flatnonzero((before > level) & (behind <= level))
    if edges.size == 0:
        return math.nan

    fraction = (level - before[edges]) / (behind[edges] - before[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    later = times[times >= after]
    return float(later[0]) if later.size else math.nan


def delay(time, a, b, level_a, level_b, rising_a, rising_b, after=-math.inf):
    _arrays(time, a, b)
    start = crossing(time, a, level_a, rising_a, after)
    if math.isnan(start):
        return math.nan
    return crossing(time, b, level_b, rising_b, start) - start


def slew(time, wave, low, high, rising, after=-math.inf, derate=1.0):
    """Transition time between the low and high levels, in library terms.

    The Liberty Reference Manual (library group, slew_derate_from_library) derates a
    library transition to the time between the slew thresholds, so the time measured
    between the thresholds is divided by the derate here.
    """
    _arrays(time, wave)
    if rising:
        first = crossing(time, wave, low, True, after)
        second = crossing(time, wave, high, True, first) if not math.isnan(first) else math.nan
    else:
        first = crossing(time, wave, high, False, after)
        second = crossing(time, wave, low, False, first) if not math.isnan(first) else math.nan
    return (second - first) / derate


def glitch(time, wave, rail, after=-math.inf):
    """Largest excursion of wave from rail at or after `after`, signed as wave - rail at that sample.

    A wave with no sample in that span, or one that is not a number there, has no glitch (nan).
    """
    time, (wave,) = _arrays(time, wave)
    span = wave[time >= after]
    if span.size == 0 or not np.all(np.isfinite(span)):
        return math.nan
    excursion = span - rail
    return float(excursion[np.argmax(np.abs(excursion))])
