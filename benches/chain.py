#!/usr/bin/env python3
# ==============================================================================
# chain.py             LO search, then the whole receiver decoding
# ==============================================================================

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.bits import bit_errors, bit_line, decoded_bits, edge_delays, recovery_time  # noqa: E402
from scripts.lo_div import lo_frequency_file  # noqa: E402
from scripts.search import icarus_runner, replay  # noqa: E402
from scripts.spice_io import SimulationError, parse_figures, read_wrdata, run_ngspice  # noqa: E402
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

# ==============================================================================
# Decks
# ==============================================================================

DECK          = ROOT / "benches/chain_rx.sp"
LISTEN        = ROOT / "benches/chain_listen.ctl"
SEARCH        = ROOT / "benches/chain_search.ctl"
NOMINAL_LO    = 2415.0
REFERENCE_TOL = 0.001

# Both runs take the same step cap. The ring's frequency falls with the square
# of the step (trapezoidal phase error), and at 20 ps the receiver's LO ran
# 14 MHz below the count that a search at 10 ps took. A shared 20 ps cap keeps
# the search and the receiver on one simulated ring, about 0.8% slower than
# with a vanishing step, for half the CPU time of 10 ps.
STEP = "20p"

# Both runs hold both ring phases high in the operating point, so both mixer
# switches conduct and the IF amplifier starts balanced, with b0 a little lower
# so the ring leaves in its differential mode. With one switch on the IF
# amplifier takes up to 830 ns to recover from the LO start, and at the
# metastable point both are off and the mixer servo locks up (failure note on
# the balanced start).
KICK = ".ic v(xrx.xring.a0)={vdd:.4g} v(xrx.xring.b0)={low:.4g}"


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


def receiver_deck(values, control):
    """The receiver deck with a listen or search control section."""
    text = DECK.read_text()
    if text.count("__CONTROL__") != 1:
        raise SimulationError(f"{DECK} must hold one __CONTROL__")
    text = text.replace("__CONTROL__", Path(control).read_text())
    for key, value in values.items():
        text = text.replace(f"__{key}__", str(value))
    left = sorted(set(re.findall(r"__[A-Z_]+__", text)))
    if left:
        raise SimulationError(f"{DECK}: unfilled {left}")
    return text


def deck_values(folder, code, f_lo_mhz, prf_dbm, pattern, noise_figure_db=None,
                blocker_dbm=None, blocker_offset_mhz=12.8, save="", write="", quiet=False):
    """Template values of the receiver deck, and its stop time in ns. A quiet
    deck has the carrier, the blocker and the port noise at zero, and holds
    the same devices as the one that listens. The noise source's breakpoints
    stop the search's paused transient ("timestep too small"), so the search
    runs without them, and a noisy receiver takes shorter steps after each
    one and sees a faster LO than its search counted (failure note on the
    noisy chain's breakpoints)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "code.spice").write_text(code_drivers(code) + "\n")
    stop_ns = START_NS + len(pattern) * BIT_NS + 20.0
    vdd = float(os.environ["SIGNOFF_VDD"])
    blocker_peak = None if blocker_dbm is None else 0.0 if quiet else source_peak(blocker_dbm)
    values = {
        "HEADER":   os.environ["SIGNOFF_HEADER"],
        "NETLIST":  os.environ["SIGNOFF_NETLIST"],
        "ROOT":     ROOT,
        "PDK":      os.environ["PDK_ROOT"],
        "CODE":     folder / "code.spice",
        "VDD":      f"{vdd:.4g}",
        "HALF":     f"{vdd / 2:.4g}",
        "VS_PEAK":  "0" if quiet else f"{source_peak(prf_dbm):.6g}",
        "ENVELOPE": envelope_pwl(pattern),
        "START":    f"{START_NS:.0f}n",
        "STOP":     f"{stop_ns:.0f}n",
        "NOISE":    noise_source(None if quiet else noise_figure_db),
        "BLOCKER":  blocker_source(blocker_peak, (f_lo_mhz + blocker_offset_mhz) * 1e6, pattern),
        "KICK":     KICK.format(vdd=vdd, low=0.8 * vdd),
        "STEP":     STEP,
        "SAVE":     save,
        "WRITE_OUTPUTS": write,
    }
    return values, stop_ns


def simulate_code(folder, code, blocker_dbm=None):
    """Frequency in MHz at code as the logic sees it (sixteen times lo_div),
    and vg_ref at the operating point in mV, from the quiet receiver deck."""
    values, _ = deck_values(folder, code, NOMINAL_LO, -50.0, PATTERN, blocker_dbm=blocker_dbm, quiet=True)
    try:
        figures = parse_figures(run_ngspice(receiver_deck(values, SEARCH), folder, "code"))
    except SimulationError:
        if re.search(r"meas tran t_(first|last) .* failed", (folder / "code.log").read_text()):
            raise SystemExit(f"lo_div showed fewer than three rises from 6 to 48 ns at code {code}, "
                             f"so the ring or the prescaler stopped or ran below about 1.1 GHz "
                             f"(search run in {folder})") from None
        raise
    for name in ("f_mhz", "vg_ref_mv"):
        if name not in figures or not math.isfinite(figures[name]):
            raise SystemExit(f"search run at code {code} printed no {name}")
    return figures["f_mhz"], figures["vg_ref_mv"]


def search_code(folder, blocker_dbm=None):
    """The logic's search in Icarus, each code it asks for simulated on the
    quiet receiver deck. Returns the kept code, its count, cal_fail, the
    table and vg_ref of each simulated code."""
    search = icarus_runner(folder, ROOT)
    counter = iter(range(MAX_CODES + 1))
    references = {}

    def simulate(code):
        frequency, references[code] = simulate_code(folder / f"code_{next(counter)}", code, blocker_dbm)
        return frequency

    result, table = replay(search, simulate, limit=MAX_CODES)
    _, code, count, cal_fail, _ = result
    return code, count, cal_fail, table, references


def blocker_source(peak_v, frequency_hz, pattern):
    """Second carrier of peak_v at frequency_hz, on during the '0' bits only,
    in series with the wanted one. With no blocker the source is a short."""
    if peak_v is None:
        return "Vblocker blocker port 0"
    gate = envelope_pwl([1 - bit for bit in pattern])
    return "\n".join([
        f"Vblocker_env blocker_env 0 PWL({gate})",
        f"Bblocker blocker port V = {peak_v:.6g} * v(blocker_env)"
        f" * sin(2 * 3.141592653589793 * {frequency_hz:.8g} * time)",
    ])


def noise_source(noise_figure_db):
    """Port noise for a receiver of the given noise figure, as seeded trrandom
    in series with the 50 ohm source (its own resistor is silent in transient)."""
    if noise_figure_db is None:
        return "Vnoise open noisy 0"
    density = 10 ** (noise_figure_db / 10) * 4 * BOLTZMANN * 290.0 * SOURCE_R
    sigma = noise_sigma(density, NOISE_TS)
    return f"Vnoise open noisy dc 0 trrandom(2 {NOISE_TS:.3g} 0 {sigma:.4g} 0)"


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
        code, count, cal_fail, table, references = search_code(folder, arguments.blocker_dbm)
    else:
        code = arguments.code
        frequency, reference = simulate_code(folder / "code_0", code, arguments.blocker_dbm)
        table, references = {code: frequency}, {code: reference}
        count, cal_fail = round(frequency), not 2405 <= frequency <= 2425
    search_s = time.time() - began
    search_cpu_s = children_cpu_s()
    print(f"code = {code}")
    print(f"count_mhz = {count}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"f_lo_mhz = {table[code]:.2f}")
    print(f"search_codes = {len(table)}")
    print(f"search_s = {search_s:.0f}")
    print(f"search_cpu_s = {search_cpu_s:.0f}")

    # whole receiver; the noisy run needs only its '0' bits, so it sends a shorter pattern
    pattern = PATTERN if arguments.noise_figure_db is None else NOISY
    chain = folder / "chain"
    noisy = arguments.noise_figure_db is not None
    values, stop_ns = deck_values(
        chain, code, table[code], prf_dbm, pattern, arguments.noise_figure_db,
        arguments.blocker_dbm, arguments.blocker_offset_mhz,
        save="v(xrx.out_p) v(xrx.out_n)" if noisy else "",
        write="wrdata outputs.txt v(xrx.out_p) v(xrx.out_n)" if noisy else "")
    figures = parse_figures(run_ngspice(receiver_deck(values, LISTEN), chain, "chain"))
    for name in ("idd_ma", "vdd_v", "vg_ref_mv"):
        if name not in figures:
            raise SystemExit(f"chain printed no {name}")

    # The search ran the same devices, so its operating point must match the
    # receiver's; a difference means that the two runs drew two dies.
    print(f"vg_ref_mv = {figures['vg_ref_mv']:.4f}")
    print(f"search_vg_ref_mv = {references[code]:.4f}")
    same_die = abs(figures["vg_ref_mv"] - references[code]) <= REFERENCE_TOL

    # LO that the receiver sees during the pattern, against the search's count
    lo_div_mhz = lo_frequency_file(chain / "lo_div.txt", figures["vdd_v"], START_NS * 1e-9, stop_ns * 1e-9)
    print(f"lo_div_mhz = {lo_div_mhz:.2f}")
    print(f"lo_div_error_mhz = {abs(lo_div_mhz - count):.2f}")

    data = read_wrdata(chain / "data.txt")
    times, volts = data[:, 0], data[:, 1]
    threshold = figures["vdd_v"] / 2
    decoded = decoded_bits(times, volts, len(pattern), START_NS * 1e-9, BIT_NS * 1e-9, threshold,
                           HOLD_NS * 1e-9)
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

    print(bit_line(pattern, decoded))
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
    print(f"chain_cpu_s = {children_cpu_s() - search_cpu_s:.0f}")
    print(f"run_s = {time.time() - began:.0f}")
    if not same_die:
        raise SystemExit("vg_ref differs between the search and the receiver, so they are two dies")


if __name__ == "__main__":
    main()
