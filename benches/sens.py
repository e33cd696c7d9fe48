#!/usr/bin/env python3
# ==============================================================================
# sens.py              noise-limited sensitivity estimate
# ==============================================================================

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.spice_io import parse_figures, run_ngspice, with_corner  # noqa: E402

BOLTZMANN  = 1.380649e-23
T0         = 290.0
SOURCE_R   = 50.0
PORT_PEAK  = 2e-3     # open-circuit peak of the -50 dBm source in sens_gain
SNR_DB     = 12.0     # envelope-detected OOK near a bit error rate of 1e-3
IF_BAND_HZ = 45e6     # 5 to 50 MHz, the band of the IF noise figure


def run(name, folder):
    deck = with_corner(ROOT / f"benches/{name}.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    figures = parse_figures(run_ngspice(deck, folder / name, name, sourcepath=(ROOT / "benches", ROOT)))
    return figures


def need(figures, name, bench):
    if name not in figures or not math.isfinite(figures[name]):
        raise SystemExit(f"{bench} printed no {name}")
    return figures[name]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    nf_rf_db = need(run("rf_noise", folder), "nf_db", "rf_noise")
    if_peak = need(run("sens_gain", folder), "if_mv_peak", "sens_gain") * 1e-3
    ac = run("ifamp_ac", folder)
    band_hz = (need(ac, "f_high_mhz", "ifamp_ac") - need(ac, "f_low_mhz", "ifamp_ac")) * 1e6
    if_noise = need(run("ifamp_noise", folder), "noise_uvrms", "ifamp_noise") * 1e-6

    # IF amplifier noise referred to the port through the front end's gain
    source_density = 4 * BOLTZMANN * T0 * SOURCE_R
    front_gain = if_peak / PORT_PEAK
    if_density = if_noise ** 2 / IF_BAND_HZ
    factor_if = if_density / front_gain ** 2 / source_density

    # RF noise of the image band folds onto the same IF
    factor = 2 * 10 ** (nf_rf_db / 10) + factor_if
    nf_db = 10 * math.log10(factor)
    sensitivity = -174.0 + nf_db + 10 * math.log10(band_hz) + SNR_DB

    print(f"nf_rf_db = {nf_rf_db:.2f}")
    print(f"front_gain_db = {20 * math.log10(front_gain):.2f}")
    print(f"nf_if_part_db = {10 * math.log10(factor_if):.2f}")
    print(f"nf_receiver_db = {nf_db:.2f}")
    print(f"noise_band_mhz = {band_hz / 1e6:.1f}")
    print("the mixer core's own noise is left out because ngspice has no periodic noise analysis")
    print(f"sensitivity_dbm = {sensitivity:.1f}")


if __name__ == "__main__":
    main()
