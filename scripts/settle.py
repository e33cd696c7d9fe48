# ==============================================================================
# settle.py            settling times of start-up waveforms
# ==============================================================================

import numpy as np


def settled_after(times, values, band, final=None, hold=0.05):
    """First time after which values stay within band of final (the last value
    by default). Returns None unless they then stay there for at least the
    fraction hold of the record."""
    times = np.asarray(times)
    values = np.asarray(values)
    if len(times) < 2 or band <= 0:
        raise ValueError("need a waveform and a positive band")
    if final is None:
        final = values[-1]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1 or times[-1] - times[last + 1] < hold * (times[-1] - times[0]):
        return None
    return float(times[last + 1])


def rising_crossings(times, values, threshold):
    times = np.asarray(times)
    values = np.asarray(values)
    index = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def oscillating_after(times, values, threshold, tolerance, tail_periods=10):
    """First time after which every period is within tolerance (a fraction) of
    the mean of the last tail_periods periods. None if the signal has too few
    periods to judge."""
    edges = rising_crossings(times, values, threshold)
    if len(edges) < tail_periods + 2:
        return None
    periods = np.diff(edges)
    final = periods[-tail_periods:].mean()
    bad = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    if len(bad) == 0:
        return float(edges[0])
    if bad[-1] >= len(periods) - tail_periods:
        return None
    return float(edges[bad[-1] + 1])
