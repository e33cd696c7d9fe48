#!/usr/bin/env python3
# ==============================================================================
# startup.py           ready time from the start-up transient
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts.settle import oscillating_after, settled_after  # noqa: E402
from scripts.spice_io import read_wrdata  # noqa: E402

BIAS_BAND = 0.01    # of the final nb_if
G_BAND    = 0.020   # V about vg_ref
LO_BAND   = 0.02    # of the final LO period


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", columns=10)
    times = data[:, 0]
    vdd, nb_if, node_g, vg_ref, lo_clk = (data[:, column] for column in (1, 3, 5, 7, 9))
    final_vdd = vdd[-1]

    supply_at = times[(vdd >= 0.9 * final_vdd).argmax()]
    bias_at = settled_after(times, nb_if, BIAS_BAND * nb_if[-1])
    g_at = settled_after(times, node_g - vg_ref, G_BAND, final=0.0)
    lo_at = oscillating_after(times, lo_clk, final_vdd / 2, LO_BAND)

    print(f"g_minus_ref_mv = {(node_g[-1] - vg_ref[-1]) * 1e3:.1f}")
    for name, moment in (("bias", bias_at), ("g", g_at), ("lo", lo_at)):
        if moment is None:
            raise SystemExit(f"{name} did not settle within the {times[-1] * 1e9:.0f} ns record")
        print(f"{name}_ready_ns = {(moment - supply_at) * 1e9:.1f}")
    print(f"ready_ns = {(max(bias_at, g_at, lo_at) - supply_at) * 1e9:.1f}")


if __name__ == "__main__":
    main()
