# ==============================================================================
# lo_div.py            LO frequency read from the prescaler output
# ==============================================================================

from pathlib import Path

import numpy as np

RATIO     = 16
MIN_EDGES = 3

# An edge counts only after the signal has fallen this fraction of the
# supply below the threshold, so ringing at the threshold counts once.
BAND = 0.1


def rising_edges(times, values, threshold, band):
    """Times at which values rise through threshold, each after the signal
    was below threshold - band; interpolated between samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be two equal records")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must rise")
    # ngspice writes a breakpoint of a piecewise or noise source twice at one
    # time; the later sample of each time stands
    later = np.append(np.diff(times) > 0, True)
    times, values = times[later], values[later]
    if times.size < 2:
        raise ValueError("times and values must be two equal records")
    if band <= 0:
        raise ValueError("band must be positive")

    below = values < threshold - band
    crossings = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    edges = []
    armed_from = 0
    for index in crossings:
        if not np.any(below[armed_from:index + 1]):
            continue
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
        armed_from = index + 1
    return np.array(edges)


def lo_frequency_mhz(times, values, supply, begin, end, ratio=RATIO):
    """LO frequency in MHz that the divided output shows over [begin, end]:
    ratio times its mean rate between the first and last rising edge. A
    divider that starts late, stops early or shows fewer than MIN_EDGES
    edges gives 0, so that a stopped LO reads as a failure, not as a
    frequency."""
    times = np.asarray(times, dtype=float)
    if not begin < end:
        raise ValueError("window must have begin before end")

    # a record that ends at the window's end, as written, may fall short of
    # it by a rounding error
    slack = 1e-6 * (end - begin)
    if times.size < 2 or times[0] > begin + slack or times[-1] < end - slack:
        raise ValueError("record does not cover the window")
    if supply <= 0:
        raise ValueError("supply must be positive")

    edges = rising_edges(times, values, supply / 2, BAND * supply)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < MIN_EDGES:
        return 0.0
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # a late start or an early stop leaves a gap longer than the mean period
    if max(edges[0] - begin, end - edges[-1]) > 1.5 * period:
        return 0.0
    return float(ratio / period / 1e6)


def lo_frequency_file(path, supply, begin, end, ratio=RATIO):
    """lo_frequency_mhz of a two-column wrdata record (time, lo_div)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no lo_div record in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"lo_div record {path} is garbled: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise ValueError(f"lo_div record {path} has shape {data.shape}")
    return lo_frequency_mhz(data[:, 0], data[:, 1], supply, begin, end, ratio)
