#!/usr/bin/env python3
# ==============================================================================
# chain.py             LO search, then the whole receiver decoding
# ==============================================================================

import argparse
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.bits import bit_errors, edge_delays, recovery_time  # noqa: E402
from scripts.search import icarus_runner, replay  # noqa: E402
from scripts.spice_io import fill_template, parse_figures, read_wrdata, run_ngspice  # noqa: E402
from scripts.waveform import noise_sigma, window_rms  # noqa: E402

# ==============================================================================
# Data timing
# ==============================================================================

PATTERN   = [0, 1, 0, 1, 1, 0]
NOISY     = [0, 1, 0, 0]
BIT_NS    = 500.0
START_NS  = 300.0
EDGE_NS   = 10.0
HOLD_NS   = 200.0
SOURCE_R  = 50.0
NOISE_TS  = 100e-12
BOLTZMANN = 1.380649e-23
MAX_CODES = 12

# The operating point leaves the ring at its metastable point, so the search
# runs hold its two phases apart until the transient starts.
KICK = ".ic v({prefix}xring.a0)=0 v({prefix}xring.b0)={vdd}"

# The receiver run holds both phases high instead, so both mixer switches
# conduct and the IF amplifier starts balanced, with b0 a little lower so the
# ring leaves in its differential mode. With one switch on the IF amplifier
# takes up to 830 ns to recover from the LO start, and at the metastable point
# both are off and the mixer servo locks up (failure note on the balanced start).
RX_KICK = ".ic v(xrx.xring.a0)={vdd:.4g} v(xrx.xring.b0)={low:.4g}"


def code_drivers(code):
    """Code bits as DC levels through two kit inverters each."""
    lines = []
    for bit in range(8, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit}_in 0 {level}")
        lines.append(f"Xcode{bit}a code{bit}_in 0 0 vdd vdd code{bit}_n sky130_fd_sc_hd__inv_1")
        lines.append(f"Xcode{bit}b code{bit}_n 0 0 vdd vdd c{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def source_peak(prf_dbm):
    """Open-circuit peak of a 50 ohm source that makes prf_dbm available."""
    power = 10 ** ((prf_dbm - 30) / 10)
    return math.sqrt(8 * SOURCE_R * power)


def envelope_pwl(pattern):
    """OOK envelope of the pattern with real edges, as PWL points (ns, 0 or 1)."""
    points = [(0.0, 0)]
    level = 0
    for index, bit in enumerate(pattern):
        edge = START_NS + index * BIT_NS
        if bit != level:
            points += [(edge, level), (edge + EDGE_NS, bit)]
            level = bit
    return " ".join(f"{t:.1f}n {v}" for t, v in points)


def common_values(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    return {
        "VDD":     f"{vdd:.4g}",
        "HALF":    f"{vdd / 2:.4g}",
        "KICK":    KICK.format(prefix="", vdd=vdd),
        "HEADER":  os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT":    ROOT,
        "PDK":     os.environ["PDK_ROOT"],
        "CODE":    folder / "code.spice",
    }


def simulate_code(folder, code):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "code.spice").write_text(code_drivers(code) + "\n")
    deck = fill_template(ROOT / "benches/chain_ring.sp", common_values(folder))
    figures = parse_figures(run_ngspice(deck, folder, f"ring_{code}"))
    if "f_mhz" not in figures:
        raise SystemExit(f"ring at code {code} printed no frequency")
    return figures["f_mhz"]


def search_code(folder):
    """The logic's search in Icarus, each code it asks for simulated on the
    loaded ring. Returns the kept code, its count, cal_fail and the table."""
    search = icarus_runner(folder, ROOT)
    counter = iter(range(MAX_CODES + 1))
    result, table = replay(search, lambda code: simulate_code(folder / f"code_{next(counter)}", code),
                           limit=MAX_CODES)
    _, code, count, cal_fail, _ = result
    return code, count, cal_fail, table


def deck_values(folder, code, f_lo_mhz, prf_dbm, pattern, noise_figure_db=None,
                blocker_dbm=None, blocker_offset_mhz=12.8, save="", write=""):
    """Template values of the receiver deck, and its stop time in ns."""
    (folder / "code.spice").write_text(code_drivers(code) + "\n")
    stop_ns = START_NS + len(pattern) * BIT_NS + 20.0
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = common_values(folder)
    values.update({
        "VS_PEAK":  f"{source_peak(prf_dbm):.6g}",
        "ENVELOPE": envelope_pwl(pattern),
        "START":    f"{START_NS:.0f}n",
        "STOP":     f"{stop_ns:.0f}n",
        "NOISE":    noise_source(noise_figure_db),
        "BLOCKER":  blocker_source(blocker_dbm, blocker_offset_mhz, f_lo_mhz, pattern),
        "KICK":     RX_KICK.format(vdd=vdd, low=0.8 * vdd),
        "SAVE":     save,
        "WRITE_OUTPUTS": write,
    })
    return values, stop_ns


def blocker_source(blocker_dbm, offset_mhz, f_lo_mhz, pattern):
    """Second carrier offset_mhz from the LO, on during the '0' bits only, in
    series with the wanted one. With no blocker the source is a short."""
    if blocker_dbm is None:
        return "Vblocker blocker port 0"
    frequency = (f_lo_mhz + offset_mhz) * 1e6
    gate = envelope_pwl([1 - bit for bit in pattern])
    return "\n".join([
        f"Vblocker_env blocker_env 0 PWL({gate})",
        f"Bblocker blocker port V = {source_peak(blocker_dbm):.6g} * v(blocker_env)"
        f" * sin(2 * 3.141592653589793 * {frequency:.8g} * time)",
    ])


def noise_source(noise_figure_db):
    """Port noise for a receiver of the given noise figure, as seeded trrandom
    in series with the 50 ohm source (its own resistor is silent in transient)."""
    if noise_figure_db is None:
        return "Vnoise open noisy 0"
    density = 10 ** (noise_figure_db / 10) * 4 * BOLTZMANN * 290.0 * SOURCE_R
    sigma = noise_sigma(density, NOISE_TS)
    return f"Vnoise open noisy dc 0 trrandom(2 {NOISE_TS:.3g} 0 {sigma:.4g} 0)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise-figure-db", type=float, default=None,
                        help="add seeded port noise for this receiver noise figure")
    parser.add_argument("--code", type=int, default=None,
                        help="skip the search and listen at this code (design use only)")
    parser.add_argument("--blocker-dbm", type=float, default=None,
                        help="add a second carrier at this power during the '0' bits")
    parser.add_argument("--blocker-offset-mhz", type=float, default=12.8,
                        help="the second carrier's offset from the searched LO")
    arguments = parser.parse_args()
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    prf_dbm = float(os.environ.get("SIGNOFF_PRF_DBM", "-50"))

    # search against the model, codes simulated on demand
    if arguments.code is None:
        code, count, cal_fail, table = search_code(folder)
    else:
        code = arguments.code
        table = {code: simulate_code(folder / "code_0", code)}
        count, cal_fail = round(table[code]), not 2405 <= table[code] <= 2425
    search_s = time.time() - began
    print(f"code = {code}")
    print(f"count_mhz = {count}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"f_lo_mhz = {table[code]:.2f}")
    print(f"search_codes = {len(table)}")
    print(f"search_s = {search_s:.0f}")

    # whole receiver; the noisy run needs only its '0' bits, so it sends a shorter pattern
    pattern = PATTERN if arguments.noise_figure_db is None else NOISY
    chain = folder / "chain"
    chain.mkdir(exist_ok=True)
    noisy = arguments.noise_figure_db is not None
    values, stop_ns = deck_values(
        chain, code, table[code], prf_dbm, pattern, arguments.noise_figure_db,
        arguments.blocker_dbm, arguments.blocker_offset_mhz,
        save="v(xrx.out_p) v(xrx.out_n)" if noisy else "",
        write="wrdata outputs.txt v(xrx.out_p) v(xrx.out_n)" if noisy else "")
    deck = fill_template(ROOT / "benches/chain_rx.sp", values)
    figures = parse_figures(run_ngspice(deck, chain, "chain"))
    for name in ("idd_ma", "vdd_v"):
        if name not in figures:
            raise SystemExit(f"chain printed no {name}")

    data = read_wrdata(chain / "data.txt")
    times, volts = data[:, 0], data[:, 1]
    threshold = figures["vdd_v"] / 2
    errors = bit_errors(times, volts, pattern, START_NS * 1e-9, BIT_NS * 1e-9, threshold, HOLD_NS * 1e-9)
    rising, falling = edge_delays(times, volts, pattern, START_NS * 1e-9, BIT_NS * 1e-9, threshold)
    # Any step of the mixer output at the LO's start makes the IF amplifier
    # limit while its high-pass poles settle. The first bit's margin is how
    # long before its hold window data went low after that.
    first_one = START_NS + pattern.index(1) * BIT_NS
    try:
        recovered = recovery_time(times, volts, threshold, first_one * 1e-9)
    except ValueError:
        # still high at the first '1', so the record bounds it from below
        print("data did not recover before the first '1'; recovery_ns is a lower bound")
        recovered = first_one * 1e-9
    print(f"recovery_ns = {recovered * 1e9:.1f}")
    print(f"first_bit_margin_ns = {START_NS + HOLD_NS - recovered * 1e9:.1f}")

    # first bit is the mask's most significant
    print(f"bit_error_mask = {int(''.join(str(error) for error in errors), 2)}")
    print(f"bit_errors = {sum(errors)}")
    print(f"idd_ma = {figures['idd_ma']:.4f}")
    worst = [delay for delay in rising + falling if delay is not None]
    if worst and len(worst) == len(rising) + len(falling):
        print(f"data_delay_ns = {max(worst) * 1e9:.1f}")
    if arguments.blocker_dbm is not None:
        print(f"blocker_dbm = {arguments.blocker_dbm:.1f}")
        print(f"blocker_mhz = {table[code] + arguments.blocker_offset_mhz:.2f}")
    if arguments.noise_figure_db is not None or arguments.blocker_dbm is not None:
        zeros = [error for bit, error in zip(pattern, errors) if bit == 0]
        print(f"zero_errors = {sum(zeros)}")
    if arguments.noise_figure_db is not None:
        # The last '0' bit, from the hold point on. Before the pattern the IF
        # amplifier is still recovering from the LO start, which is no noise.
        outputs = read_wrdata(chain / "outputs.txt", columns=4)
        differential = outputs[:, 1] - outputs[:, 3]
        last = START_NS + (len(pattern) - 1) * BIT_NS
        quiet = window_rms(outputs[:, 0], differential, (last + HOLD_NS) * 1e-9, (last + BIT_NS) * 1e-9)
        print(f"if_noise_mv_rms = {quiet * 1e3:.2f}")
    print(f"chain_s = {time.time() - began - search_s:.0f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
