#!/usr/bin/env python3
# ==============================================================================
# lo_sweep.py          LO frequency per code from the sweep waveform
# ==============================================================================
import os
import sys
import time

import numpy as np

TARGET_MHZ = 2415.0
CODES      = 512
START_S    = 10e-9
DWELL_S    = 4.4e-9
SETTLE_S   = 1.5e-9
SETTLED    = 1e-3


class SettleError(ValueError):
    pass


def read_waveform(path):
    """Time, voltage and supply current columns of an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ValueError(f"{path}: too few rows or columns for a waveform")
    time_s  = data[:, 0]
    voltage = data[:, 1]
    current = data[:, 3] if data.shape[1] >= 4 else None
    if not np.all(np.isfinite(data)) or np.any(np.diff(time_s) <= 0):
        raise ValueError(f"{path}: time column is not strictly rising or holds non-numbers")
    return time_s, voltage, current


def rising_crossings(time_s, voltage, level):
    """Interpolated times at which voltage rises through level."""
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_between(crossings, start, stop):
    """Mean frequency over an even number of periods inside [start, stop], or one period."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 2:
        raise ValueError(f"fewer than two rising edges between {start:.3e} and {stop:.3e} s")
    # The prescaler's first stage loads alternate LO cycles differently, so an
    # odd count of periods would read half a cycle of that ripple as a code step.
    periods = max(1, 2 * ((inside.size - 1) // 2))
    return periods / (inside[periods] - inside[0])


def pair_drift(crossings, begin, end, change):
    """Change in MHz from the first to the last group of periods read in a
    window: four periods where the read holds nine edges, else two. A short
    read falls back on the last four edges after the code change."""
    read = crossings[(crossings >= begin) & (crossings <= end)]
    if read.size < 4:
        read = crossings[(crossings > change) & (crossings <= end)][-4:]
    if read.size < 4:
        raise SettleError(f"too few edges to check settling between {change:.4e} and {end:.4e} s")
    # Groups of four periods cancel the prescaler's load ripple over two and
    # four LO cycles, which a pair read as up to 0.13% of change above 4 GHz.
    group = 4 if read.size >= 9 else 2
    early = group / (read[group] - read[0])
    late  = group / (read[-1] - read[-1 - group])
    return abs(late - early) / 1e6


def code_frequencies(time_s, voltage, codes=CODES, start=START_S, dwell=DWELL_S, settle=SETTLE_S):
    """Frequency in MHz of each code, and the change from its first to its last two periods."""
    level = 0.5 * (np.max(voltage) + np.min(voltage))
    crossings = rising_crossings(time_s, voltage, level)
    frequency = np.empty(codes)
    drift     = np.empty(codes)
    for code in range(codes):
        begin = start + code * dwell + settle
        end   = start + (code + 1) * dwell
        # code 0 is held from the start of the run
        change = start + code * dwell if code else 0.0
        frequency[code] = frequency_between(crossings, begin, end) / 1e6
        drift[code]     = pair_drift(crossings, begin, end, change)
    return frequency, drift


def unsettled_codes(drift, frequency, limit=SETTLED):
    """Codes whose frequency still moved by more than the fraction limit of
    itself within their window."""
    moved = np.asarray(drift) / np.asarray(frequency)
    return [int(code) for code in np.nonzero(~(moved <= limit))[0]]


def window_mean(time_s, values, code, start=START_S, dwell=DWELL_S, settle=SETTLE_S):
    """Time average of values over the settled part of one code window."""
    begin = start + code * dwell + settle
    end   = start + (code + 1) * dwell
    mask  = (time_s >= begin) & (time_s <= end)
    time_in, value_in = time_s[mask], values[mask]
    area = np.sum(0.5 * (value_in[1:] + value_in[:-1]) * np.diff(time_in))
    return area / (time_in[-1] - time_in[0])


def best_code(frequency, target=TARGET_MHZ):
    """Code nearest the target and its distance in MHz."""
    error = np.abs(np.asarray(frequency) - target)
    code  = int(np.argmin(error))
    return code, float(error[code])


def max_step(frequency):
    """Largest frequency difference between adjacent codes."""
    return float(np.max(np.abs(np.diff(frequency))))


def mean_step(frequency):
    """Average step from code 0 to the last code."""
    return float((frequency[-1] - frequency[0]) / (len(frequency) - 1))


def write_table(path, frequency):
    with open(path, "w") as table:
        for code, value in enumerate(frequency):
            table.write(f"{code} {value:.3f}\n")


def main(folder):
    begun     = time.time()
    data_path = os.path.join(folder, "lo_sweep.dat")
    deck_path = os.path.join(folder, "run.sp")

    time_s, voltage, current = read_waveform(data_path)
    frequency, drift = code_frequencies(time_s, voltage, codes=CODES)
    write_table(os.path.join(folder, "lo_table.txt"), frequency)
    moving = unsettled_codes(drift, frequency)
    if moving:
        shown = ", ".join(f"{code} ({drift[code]:.2f} MHz)" for code in moving[:8])
        raise SettleError(f"{len(moving)} codes not settled within their window: {shown}")
    code, error = best_code(frequency)

    # Simulation time is taken from the file dates, because the deck cannot time itself.
    simulated = os.path.getmtime(data_path) - os.path.getmtime(deck_path) if os.path.exists(deck_path) else 0.0
    figures = {
        "best_error_mhz": error,
        "max_step_mhz":   max_step(frequency),
        "mean_step_mhz":  mean_step(frequency),
        "f_code0_mhz":    frequency[0],
        "f_code511_mhz":  frequency[-1],
        "best_code":      code,
        "settle_drift_mhz": float(np.max(drift)),
    }
    if current is not None:
        figures["ring_idd_ua"] = -1e6 * window_mean(time_s, current, code)
    figures["run_s"] = simulated + time.time() - begun
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
