#!/usr/bin/env python3
# ==============================================================================
# lo_swing.py          LO tap levels and duty cycle
# ==============================================================================

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.lo_swing import SwingError, read_taps, tap_figures, worst  # noqa: E402
from scripts.ring_code import code_drivers  # noqa: E402
from scripts.spice_io import corner_inputs, fill_template, run_ngspice  # noqa: E402

# Code nearest 2415 MHz at each corner, best_code of the nominal lo_sweep runs.
# Under mismatch the ring stays within a few MHz of it, which moves no duty.
CODES = {
    "tt":      118,
    "ss_cold": 465,
    "ss_hot":  407,
    "ff_cold": 24,
    "ff_hot":  22,
}

TAPS = ["lo_p", "lo_n", "lo_clk"]

# The ring settles within 10 ns of its kick at every corner, and 15 ns hold
# about 36 periods.
START_NS = 15
STOP_NS  = 30
STEP_PS  = 5


def main():
    began = time.time()
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise SystemExit(f"no ring code for corner {corner}; run lo_sweep there and add its best_code")
    code = CODES[corner]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    # loaded ring at the corner's code
    (folder / "code.spice").write_text(code_drivers(code))
    deck = fill_template(ROOT / "benches/lo_swing.sp", corner_inputs(
        CODE=folder / "code.spice",
        START=f"{START_NS}n",
        STOP=f"{STOP_NS}n",
        STEP=f"{STEP_PS}p",
    ))
    run_ngspice(deck, folder, "swing")

    # levels and duty of each tap
    try:
        times, waves = read_taps(folder / "taps.txt", TAPS)
    except SwingError as error:
        raise SystemExit(f"lo_swing: {error}")
    taps = {}
    for name in TAPS:
        try:
            taps[name] = tap_figures(times, waves[name], vdd)
        except SwingError as error:
            raise SystemExit(f"lo_swing: {name}: {error}; it stays within {waves[name].min() / vdd:.3f}"
                             f" to {waves[name].max() / vdd:.3f} of vdd")

    print(f"code = {code}")
    print(f"f_lo_mhz = {taps['lo_clk']['f_mhz']:.2f}")
    for name in TAPS:
        print(f"{name}_high_frac = {taps[name]['high_frac']:.4f}")
        print(f"{name}_low_frac = {taps[name]['low_frac']:.4f}")
        print(f"{name}_duty_pct = {taps[name]['duty_pct']:.2f}")
    for name, value in worst(taps).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
