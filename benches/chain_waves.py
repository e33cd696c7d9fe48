#!/usr/bin/env python3
# ==============================================================================
# chain_waves.py       chain waveforms and block currents for plots
# ==============================================================================

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
from scripts.bits import bit_errors  # noqa: E402
from scripts.plot_data import metered_top  # noqa: E402
from scripts.spice_io import parse_figures, read_wrdata, run_ngspice  # noqa: E402

WAVES = ["v(port)", "v(xrx.out_p)", "v(xrx.out_n)", "v(xrx.env)", "v(xrx.env_ref)", "v(data)"]


def main():
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    prf_dbm = float(os.environ.get("SIGNOFF_PRF_DBM", "-50"))

    # search as in the chain bench
    code, _, cal_fail, table, _ = chain.search_code(folder)
    print(f"code = {code}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"f_lo_mhz = {table[code]:.2f}")

    # receiver with metered blocks and extra saved nodes
    run = folder / "chain"
    run.mkdir(exist_ok=True)
    top, blocks = metered_top((ROOT / "circuits/rx.spice").read_text())
    (run / "rx_metered.spice").write_text(top)
    meters = [f"v.xrx.vmeter_{block}#branch" for block in blocks]
    stop_ns = chain.START_NS + len(chain.PATTERN) * chain.BIT_NS + 20.0
    measures = "\n".join(
        f"meas tran i_{block} avg {meter} from={chain.START_NS:.0f}n to={stop_ns:.0f}n\n"
        f"let idd_{block}_ua = i_{block} * 1e6\n"
        f'echo "idd_{block}_ua = $&idd_{block}_ua"'
        for block, meter in zip(blocks, meters))
    values, _ = chain.deck_values(run, code, table[code], prf_dbm, chain.PATTERN,
                                  save=" ".join(WAVES[:-1] + meters))
    values["WRITE_OUTPUTS"] = measures + "\nwrdata waves.txt " + " ".join(WAVES)
    deck = chain.receiver_deck(values, chain.LISTEN)
    metered = deck.replace(f".include {ROOT}/circuits/rx.spice", f".include {run / 'rx_metered.spice'}")
    if metered == deck:
        raise SystemExit("the chain deck no longer includes circuits/rx.spice")
    figures = parse_figures(run_ngspice(metered, run, "chain"))
    for name in ["idd_ma", "vdd_v"] + [f"idd_{block}_ua" for block in blocks]:
        if name not in figures:
            raise SystemExit(f"chain printed no {name}")

    waves = read_wrdata(run / "waves.txt", columns=2 * len(WAVES))
    errors = bit_errors(waves[:, 0], waves[:, -1], chain.PATTERN, chain.START_NS * 1e-9,
                        chain.BIT_NS * 1e-9, figures["vdd_v"] / 2, chain.HOLD_NS * 1e-9)
    print(f"bit_errors = {sum(errors)}")
    print(f"idd_ma = {figures['idd_ma']:.4f}")
    for block in blocks:
        print(f"idd_{block}_ua = {figures[f'idd_{block}_ua']:.1f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
