# ==============================================================================
# waveform.py          time-weighted statistics of transient records
# ==============================================================================

import numpy as np


def window_rms(times, values, begin, end, remove_mean=True):
    """RMS over [begin, end] of a record with uneven time steps, by the
    trapezoid rule; the mean is removed first unless remove_mean is False."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not times[0] <= begin < end <= times[-1]:
        raise ValueError("window lies outside the record")
    inside = (times > begin) & (times < end)
    grid = np.concatenate(([begin], times[inside], [end]))
    wave = np.interp(grid, times, values)
    span = end - begin
    mean = np.trapezoid(wave, grid) / span if remove_mean else 0.0
    return float(np.sqrt(np.trapezoid((wave - mean) ** 2, grid) / span))


def noise_sigma(density, step):
    """Standard deviation of a sample-and-hold Gaussian source with time step
    step whose density up to 1/(2 step) is density (V^2/Hz)."""
    if density < 0 or step <= 0:
        raise ValueError("density must be positive and step positive")
    return float(np.sqrt(density / (2 * step)))
