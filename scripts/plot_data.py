# ==============================================================================
# plot_data.py         run data behind the datasheet's curves
# ==============================================================================

import re
from pathlib import Path

import numpy as np

CODES = 512


class PlotDataError(ValueError):
    pass


def metered_top(text):
    """The receiver top with every block fed from vdd through its own 0 V
    source, and the names of the blocks in order."""
    lines, blocks = [], []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            inside = True
        elif fields[:1] and fields[0].lower() == ".ends":
            if not inside:
                raise PlotDataError(".ends without .subckt")
            lines += [f"vmeter_{block} vdd vdd_{block} 0" for block in blocks]
            inside = False
        elif inside and len(fields) > 2 and fields[0][0] in "xX" and fields[1] == "vdd":
            block = fields[0][1:]
            if block in blocks:
                raise PlotDataError(f"block {block} appears twice")
            blocks.append(block)
            line = re.sub(r"(\s)vdd(\s)", rf"\1vdd_{block}\2", line, count=1)
        lines.append(line)
    if inside or not blocks:
        raise PlotDataError("no complete subcircuit with blocks on vdd")
    return "\n".join(lines) + "\n", blocks


def run_file(folders, bench, corner, name):
    """The one file of a bench's run at a corner among signoff sim out folders."""
    found = [path for folder in folders
             if (path := Path(folder) / "spec" / bench / corner / name).is_file()]
    if len(found) != 1:
        raise PlotDataError(f"{len(found)} copies of {bench}/{corner}/{name} in {[str(f) for f in folders]}")
    return found[0]


def read_lo_table(path):
    """Frequency of each code from lo_sweep's lo_table.txt."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotDataError(f"{path}: {error}") from None
    if data.shape != (CODES, 2) or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise PlotDataError(f"{path} does not list codes 0 to {CODES - 1} once each, in order")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
        raise PlotDataError(f"{path} holds a frequency that is not positive")
    return data[:, 1]


def peak_envelope(times, values, bin_s):
    """Largest magnitude in each bin of bin_s from the first time, against the
    bin centres."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or bin_s <= 0 or np.any(np.diff(times) < 0):
        raise PlotDataError("an envelope needs ordered times and a positive bin")
    bins = np.floor((times - times[0]) / bin_s).astype(int)
    count = bins[-1] + 1
    peaks = np.full(count, np.nan)
    np.fmax.at(peaks, bins, np.abs(values))
    filled = np.isfinite(peaks)
    centres = times[0] + (np.arange(count) + 0.5) * bin_s
    return centres[filled], peaks[filled]
