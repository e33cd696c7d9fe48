# ==============================================================================
# bits.py              bit decisions on the receiver's data output
# ==============================================================================

import numpy as np


def level_runs(times, values, threshold):
    """Logic level at each sample, and the times at which it changes."""
    high = values > threshold
    edges = np.nonzero(high[1:] != high[:-1])[0]
    crossings = []
    for index in edges:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return high, np.array(crossings)


def decoded_bits(times, values, count, start, bit_time, threshold, hold_from):
    """Level that data holds without a break from hold_from after the start
    of each of count bits until its end: 1, 0, or None where it changes."""
    if len(times) < 2 or times[0] > start or times[-1] < start + count * bit_time:
        raise ValueError("waveform does not cover the pattern")
    if not 0 <= hold_from < bit_time:
        raise ValueError("hold_from must lie inside a bit")
    high = values > threshold
    decoded = []
    for index in range(count):
        begin = start + index * bit_time + hold_from
        end = start + (index + 1) * bit_time
        inside = (times >= begin) & (times <= end)
        levels = set(high[inside].tolist())
        levels.add(bool(np.interp(begin, times, values) > threshold))
        levels.add(bool(np.interp(end, times, values) > threshold))
        decoded.append(int(levels.pop()) if len(levels) == 1 else None)
    return decoded


def bit_errors(times, values, pattern, start, bit_time, threshold, hold_from):
    """Counts bits whose data does not hold the sent value without a break
    from hold_from after the start of the bit until its end."""
    decoded = decoded_bits(times, values, len(pattern), start, bit_time, threshold, hold_from)
    return [0 if level == bit else 1 for bit, level in zip(pattern, decoded)]


def bit_line(pattern, decoded):
    """Plain text line of the bits sent and decoded, x where data broke."""
    sent = " ".join(str(bit) for bit in pattern)
    seen = " ".join("x" if level is None else str(level) for level in decoded)
    return f"pattern sent {sent}, decoded {seen}"


def edge_delays(times, values, pattern, start, bit_time, threshold):
    """Delay of each data edge after the source edge that caused it, in the
    units of times; a source edge with no data edge in its bit is None."""
    _, crossings = level_runs(times, values, threshold)
    rising, falling = [], []
    for index in range(1, len(pattern)):
        if pattern[index] == pattern[index - 1]:
            continue
        edge = start + index * bit_time
        later = crossings[(crossings >= edge) & (crossings < edge + bit_time)]
        delay = float(later[0] - edge) if len(later) else None
        (rising if pattern[index] else falling).append(delay)
    return rising, falling


def recovery_time(times, values, threshold, until):
    """Time after which data stays low up to until, from the start of the
    record: the last falling crossing before until, or the record's start if
    data never rose. Raises if data is high at until, since it never
    recovered."""
    if len(times) < 2 or times[0] > until or times[-1] < until:
        raise ValueError("waveform does not cover the recovery window")
    if np.interp(until, times, values) > threshold:
        raise ValueError("data is still high when the pattern starts")
    inside = times <= until
    high, crossings = level_runs(times[inside], values[inside], threshold)
    if len(crossings) == 0:
        return float(times[0])
    return float(crossings[-1])
