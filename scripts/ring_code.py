# ==============================================================================
# ring_code.py         loaded ring at one code, and its searched code
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from scripts.search import icarus_runner, replay
from scripts.spice_io import corner_inputs, fill_template, parse_figures, run_ngspice

ROOT        = Path(__file__).resolve().parents[1]
TEMPLATE    = ROOT / "benches/lo_ring.sp"
MAX_CODES   = 12
CARRIER_MHZ = 2440.0
IF_LOW_MHZ  = 5.0
IF_HIGH_MHZ = 50.0

# Sixteen periods of the slowest code (about 970 MHz at ss_cold) end near 26 ns.
START_NS = 8.0
STOP_NS  = 30.0


class RingError(RuntimeError):
    pass


def code_drivers(code):
    """Code bits tied to a rail, each through two kit inverters."""
    if not 0 <= code < 512:
        raise RingError(f"code {code} out of range")
    lines = []
    for bit in range(8, -1, -1):
        rail = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"Xcode{bit}a {rail} 0 0 vdd vdd code{bit}_n sky130_fd_sc_hd__inv_1")
        lines.append(f"Xcode{bit}b code{bit}_n 0 0 vdd vdd c{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines) + "\n"


def ring_frequency(folder, code, delta_v=0.0):
    """Frequency in MHz of the loaded ring held at code, with the supply
    moved by delta_v from the corner's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "code.spice").write_text(code_drivers(code))
    supply = float(os.environ["SIGNOFF_VDD"]) + delta_v
    deck = fill_template(TEMPLATE, corner_inputs(
        CODE=folder / "code.spice",
        DELTA=f"{delta_v:.6g}",
        HALF=f"{supply / 2:.6g}",
        FROM=f"{START_NS:g}n",
        STOP=f"{STOP_NS:g}n",
    ))
    figures = parse_figures(run_ngspice(deck, folder, "ring"))
    frequency = figures.get("f_mhz")
    if frequency is None or not np.isfinite(frequency) or frequency <= 0:
        raise RingError(f"ring at code {code} printed no frequency")
    return frequency


def nearest_code(folder):
    """Replays the logic's search on the loaded ring and returns the kept
    code, its frequency and the table of simulated codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    search = icarus_runner(folder, ROOT)
    runs = iter(range(MAX_CODES + 1))
    result, table = replay(search, lambda code: ring_frequency(folder / f"code_{next(runs)}", code),
                           limit=MAX_CODES)
    code = result[1]
    return code, table[code], table


# ------------------------------------------------------------------------------
# Supply pushing and the supply window
# ------------------------------------------------------------------------------

def pushing(deltas_mv, frequencies_mhz):
    """Slope in MHz/mV of a straight line through the points."""
    deltas = np.asarray(deltas_mv, dtype=float)
    frequencies = np.asarray(frequencies_mhz, dtype=float)
    if deltas.size < 2 or deltas.size != frequencies.size or np.ptp(deltas) == 0:
        raise RingError("pushing needs two or more supplies")
    return float(np.polyfit(deltas, frequencies, 1)[0])


def supply_window(deltas_mv, frequencies_mhz):
    """Supply rise and fall in mV that keep the IF (carrier minus LO) within
    its band. Between points the LO is interpolated, beyond them it follows
    the outer segment."""
    order = np.argsort(deltas_mv)
    deltas = np.asarray(deltas_mv, dtype=float)[order]
    frequencies = np.asarray(frequencies_mhz, dtype=float)[order]
    if deltas.size < 2 or not np.any(deltas == 0):
        raise RingError("the supply window needs the point at the searched supply")
    if np.any(np.diff(frequencies) <= 0):
        raise RingError("the LO does not rise with the supply")
    here = frequencies[deltas == 0][0]
    intermediate = CARRIER_MHZ - here
    if not IF_LOW_MHZ <= intermediate <= IF_HIGH_MHZ:
        raise RingError(f"the IF at the searched code is {intermediate:.1f} MHz, outside its band")
    rise = _crossing(deltas, frequencies, CARRIER_MHZ - IF_LOW_MHZ)
    fall = _crossing(deltas, frequencies, CARRIER_MHZ - IF_HIGH_MHZ)
    return float(rise), float(-fall)


def _crossing(deltas, frequencies, target):
    segment = np.searchsorted(frequencies, target) - 1
    segment = int(np.clip(segment, 0, deltas.size - 2))
    d0, d1 = deltas[segment], deltas[segment + 1]
    f0, f1 = frequencies[segment], frequencies[segment + 1]
    return d0 + (target - f0) * (d1 - d0) / (f1 - f0)
