#!/usr/bin/env python3
# ==============================================================================
# lo_leak.py           LO feedthrough at the searched code
# ==============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.ring_code import code_drivers, nearest_code  # noqa: E402
from scripts.spice_io import corner_inputs, fill_template, parse_figures, run_ngspice  # noqa: E402


def main():
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # code nearest 2415 MHz
    code, search_mhz, table = nearest_code(folder / "search")
    search_s = time.time() - began

    # receiver front at that code
    leak = folder / "leak"
    leak.mkdir(exist_ok=True)
    (leak / "code.spice").write_text(code_drivers(code))
    deck = fill_template(ROOT / "benches/lo_leak.sp", corner_inputs(
        ROOT=ROOT,
        CODE=leak / "code.spice",
        HALF=f"{vdd / 2:.6g}",
    ))
    figures = parse_figures(run_ngspice(deck, leak, "leak"))
    for name in ("lo_leak_mv", "f_lo_mhz"):
        if name not in figures or not np.isfinite(figures[name]) or figures[name] <= 0:
            raise SystemExit(f"leak run printed no {name}")

    print(f"code = {code}")
    print(f"search_f_mhz = {search_mhz:.2f}")
    print(f"search_codes = {len(table)}")
    print(f"lo_leak_mv = {figures['lo_leak_mv']:.3f}")
    print(f"f_lo_mhz = {figures['f_lo_mhz']:.2f}")
    print(f"search_s = {search_s:.0f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
