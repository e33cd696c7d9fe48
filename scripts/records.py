# ==============================================================================
# records.py           long model records: decisions, levels and worst
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from scripts import lo_tables
from scripts.lo_tables import TableError

SOURCE_R = 50.0

RECORD = re.compile(r"^RECORD bits=(\d+) ones=(\d+) zeros=(\d+) one_errors=(\d+) zero_errors=(\d+)$")
MISSED = re.compile(r"^MISSED (\d+) ([01])$")
CYCLES = re.compile(r"^CYCLES (\d+)$")


class RecordError(ValueError):
    pass

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------


def source_peak(dbm):
    """Open-circuit peak voltage of a 50 ohm source that makes dbm available."""
    if not math.isfinite(dbm):
        raise RecordError(f"level {dbm} is not a number")
    return math.sqrt(8 * SOURCE_R * 10 ** ((dbm - 30) / 10))

def model_lo_mhz(frequency_mhz, precision_ns=1e-3):
    """LO frequency that the model's LO part runs at for a table entry. Its
    half period of 8000 / f ns is rounded to the time precision."""
    if not frequency_mhz > 0:
        raise RecordError(f"LO frequency {frequency_mhz} is not positive")
    half_ns = round(8000.0 / frequency_mhz / precision_ns) * precision_ns
    return 8000.0 / half_ns

# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------


def parse_record(text):
    """Counts of one record from the testbench's RECORD line, checked against
    its MISSED lines."""
    records, missed = [], []
    for line in text.splitlines():
        if line.startswith("RECORD"):
            match = RECORD.match(line.strip())
            if not match:
                raise RecordError(f"garbled record line: {line!r}")
            records.append([int(field) for field in match.groups()])
        elif line.startswith("MISSED"):
            match = MISSED.match(line.strip())
            if not match:
                raise RecordError(f"garbled miss line: {line!r}")
            missed.append((int(match.group(1)), int(match.group(2))))
    if len(records) != 1:
        raise RecordError(f"{len(records)} record lines, one expected")

    bits, ones, zeros, one_errors, zero_errors = records[0]
    if bits == 0 or ones + zeros != bits or one_errors > ones or zero_errors > zeros:
        raise RecordError(f"record counts do not add up: {records[0]}")
    if sum(bit for _, bit in missed) != one_errors or sum(1 - bit for _, bit in missed) != zero_errors:
        raise RecordError("the missed bits do not match the error counts")
    if len({index for index, _ in missed}) != len(missed) or any(index >= bits for index, _ in missed):
        raise RecordError("a missed bit is repeated or out of the record")
    return {"bits": bits, "ones": ones, "zeros": zeros, "one_errors": one_errors, "zero_errors": zero_errors}


def parse_cycles(text):
    """Reference cycles of one search, from its single CYCLES line."""
    found = [CYCLES.match(line.strip()) for line in text.splitlines() if line.startswith("CYCLES")]
    if len(found) != 1 or found[0] is None:
        raise RecordError("search output has no single CYCLES line")
    return int(found[0].group(1))


def error_rate(record):
    return (record["one_errors"] + record["zero_errors"]) / record["bits"]

# ------------------------------------------------------------------------------
# Files from the benches
# ------------------------------------------------------------------------------


def locate(folder, name):
    """The one file called name under folder."""
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise RecordError(f"{len(found)} files named {name} under {folder}, one expected")
    return found[0]


def read_table(path):
    """f(code) in MHz from a table of code and frequency lines, any codes."""
    try:
        return lo_tables.read_table(path, codes=None)
    except TableError as error:
        raise RecordError(str(error)) from None


def relative_response(frequency_hz, gain_db, at_hz, reference_hz):
    """Gain at at_hz less the gain at reference_hz, interpolated in dB."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if (frequency_hz.shape != gain_db.shape or len(frequency_hz) < 2 or np.any(np.diff(frequency_hz) <= 0)
            or np.any(~np.isfinite(gain_db))):
        raise RecordError("response is not a finite curve in ascending frequency")
    low, high = frequency_hz[0], frequency_hz[-1]
    if not (low <= at_hz <= high and low <= reference_hz <= high):
        raise RecordError(f"{at_hz / 1e6:.1f} or {reference_hz / 1e6:.1f} MHz lies outside the response")
    return float(np.interp(at_hz, frequency_hz, gain_db) - np.interp(reference_hz, frequency_hz, gain_db))

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------


def bisect_level(trips, low, high, resolution):
    """Lowest level that trips, within resolution, for trips(level) false at
    low and true at high. Returns the tripping end of the last bracket and the
    number of evaluations."""
    if not low < high or not resolution > 0:
        raise RecordError("the bracket must rise and the resolution be positive")
    if trips(low):
        raise RecordError(f"already trips at the low end, {low}")
    if not trips(high):
        raise RecordError(f"does not trip at the high end, {high}")
    evaluations = 2
    while high - low > resolution:
        middle = (low + high) / 2
        evaluations += 1
        if trips(middle):
            high = middle
        else:
            low = middle
    return high, evaluations


def worst(values, higher_is_worse=True):
    """Key of the worst value; on a tie, the first key in order."""
    if not values:
        raise RecordError("nothing to pick a worst from")
    if any(not math.isfinite(value) for value in values.values()):
        raise RecordError("a value to compare is not a number")
    sign = 1 if higher_is_worse else -1
    best_key = None
    for key, value in values.items():
        if best_key is None or sign * value > sign * values[best_key]:
            best_key = key
    return best_key
