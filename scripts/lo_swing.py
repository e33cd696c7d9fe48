# ==============================================================================
# lo_swing.py          LO tap levels and duty cycle
# ==============================================================================

import numpy as np

from scripts.spice_io import SimulationError, read_wrdata

MIN_PERIODS = 16


class SwingError(ValueError):
    pass


def read_taps(path, names):
    """Time and one waveform per tap from an ngspice wrdata file, which holds
    a time and a value column for every vector."""
    try:
        data = read_wrdata(path, columns=2 * len(names))
    except (SimulationError, ValueError) as error:
        raise SwingError(str(error)) from None
    if data.shape[1] != 2 * len(names):
        raise SwingError(f"{path} has shape {data.shape}, not two columns for each of {len(names)} taps")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise SwingError(f"{path} is not a rising time series")
    if np.any(data[:, 2::2] != times[:, None]):
        raise SwingError(f"{path}: the taps were not written on one time base")
    return times, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(times, values, level, rising):
    """Interpolated times at which values pass level, upwards or downwards."""
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tap_figures(times, values, vdd, min_periods=MIN_PERIODS):
    """High and low level as fractions of vdd and duty cycle in percent, over
    the whole periods between the first and the last rising crossing of vdd/2.
    The high level is the lowest peak of any period and the low level the
    highest trough, so one short pulse sets them."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if vdd <= 0:
        raise SwingError("the supply must be positive")
    level = vdd / 2
    rises = crossings(times, values, level, rising=True)
    falls = crossings(times, values, level, rising=False)
    if rises.size < min_periods + 1:
        raise SwingError(f"{max(rises.size - 1, 0)} whole periods, fewer than {min_periods}")
    starts, ends = rises[:-1], rises[1:]
    periods = ends - starts
    if np.any(np.abs(periods - np.median(periods)) > 0.25 * np.median(periods)):
        raise SwingError("the periods differ by more than 25%, so the tap glitches or stalls")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    # A glitch through vdd/2 adds a crossing, so each period must hold exactly one fall.
    if falls.size != starts.size or np.any(falls <= starts) or np.any(falls >= ends):
        raise SwingError("a period does not hold exactly one falling crossing")
    peaks = []
    troughs = []
    for start, end in zip(starts, ends):
        inside = values[(times >= start) & (times <= end)]
        peaks.append(inside.max())
        troughs.append(inside.min())
    return {
        "high_frac": float(min(peaks) / vdd),
        "low_frac":  float(max(troughs) / vdd),
        "duty_pct":  float(100 * np.sum(falls - starts) / (rises[-1] - rises[0])),
        "periods":   int(periods.size),
        "f_mhz":     float(periods.size / (rises[-1] - rises[0]) / 1e6),
    }


def worst(taps):
    """Least high level, largest low level and both duty extremes over taps."""
    if not taps:
        raise SwingError("no taps")
    figures = list(taps.values())
    return {
        "lo_high_frac":    min(tap["high_frac"] for tap in figures),
        "lo_low_frac":     max(tap["low_frac"] for tap in figures),
        "lo_duty_min_pct": min(tap["duty_pct"] for tap in figures),
        "lo_duty_max_pct": max(tap["duty_pct"] for tap in figures),
    }
