#!/usr/bin/env python3
# ==============================================================================
# lo_drift.py          LO supply pushing at the searched code
# ==============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.ring_code import CARRIER_MHZ, nearest_code, pushing, ring_frequency, supply_window  # noqa: E402

STEP_MV = 20.0


def main():
    parser = argparse.ArgumentParser()
    # The temperature target holds the code searched at the corner while
    # signoff moves the temperature, and can only reach the bench through its environment.
    held = os.environ.get("LO_HOLD_CODE")
    parser.add_argument("--code", type=int, default=int(held) if held else None,
                        help="hold this code in place of the searched one (characterisation only)")
    arguments = parser.parse_args()
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    # code nearest 2415 MHz, or the one given
    if arguments.code is None:
        code, frequency, table = nearest_code(folder / "search")
    else:
        code = arguments.code
        frequency = ring_frequency(folder / "given", code)
        table = {code: frequency}
    search_s = time.time() - began

    # same code with the supply moved both ways
    deltas = [-STEP_MV, 0.0, STEP_MV]
    frequencies = []
    for delta in deltas:
        if delta == 0:
            frequencies.append(frequency)
        else:
            name = f"supply_{'up' if delta > 0 else 'down'}"
            frequencies.append(ring_frequency(folder / name, code, delta * 1e-3))
    rise_mv, fall_mv = supply_window(deltas, frequencies)

    print(f"code = {code}")
    print(f"f_lo_mhz = {frequency:.2f}")
    print(f"if_mhz = {CARRIER_MHZ - frequency:.2f}")
    print(f"f_supply_down_mhz = {frequencies[0]:.2f}")
    print(f"f_supply_up_mhz = {frequencies[2]:.2f}")
    print(f"pushing_mhz_per_mv = {pushing(deltas, frequencies):.3f}")
    print(f"supply_rise_mv = {rise_mv:.2f}")
    print(f"supply_fall_mv = {fall_mv:.2f}")
    print(f"search_codes = {len(table)}")
    print(f"search_s = {search_s:.0f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
