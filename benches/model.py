#!/usr/bin/env python3
# ==============================================================================
# model.py             receiver model fitted and checked at one corner
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.bits import bit_errors  # noqa: E402
from scripts.model_fit import (FitError, fit_cascade, front_noise_density, limited_mean,  # noqa: E402
                               limiter_level, read_columns, read_response, stage_magnitude,
                               slicer_trips, tone_amplitude, window_mean, write_parameters)
from scripts.spice_io import SimulationError, fill_template, parse_figures, run_ngspice, with_corner  # noqa: E402
from scripts.waveform import window_rms  # noqa: E402

# ==============================================================================
# Stimuli, shared by the transistor decks and the model's testbenches
# ==============================================================================

TONE_HZ    = 25e6
IF_BAND_HZ = 45e6        # 5 to 50 MHz, the band of ifamp_noise

# small tone, well below the limiting level (ns, V differential)
TONE  = {"peak": 0.1e-3, "on": 20.0, "full": 40.0, "stop": 261.0, "window": (100.0, 260.0)}

# limiting burst and slicer ramp, the timing of envdet_step
BURST = {"peak": 10e-3, "on": 1000.0, "full": 1020.0, "off": 2500.0, "gone": 2520.0, "stop": 3500.0,
         "quiet": (600.0, 950.0), "carrier": (2100.0, 2450.0), "ramp_top": 1750.0, "ramp_v": 0.2}

# front end: -50 dBm available is 2 mV peak open circuit; two IF periods are
# read once the match has rung up
FRONT = {"port_peak": 2e-3, "rf_hz": 2.44e9, "step": "10p", "stop": 121.0, "window": (40.0, 120.0)}

# model receiver: the chain's pattern at -50 dBm with the LO at the search's target
PATTERN   = "010110"
BIT_NS    = 500.0
START_NS  = 1000.0
EDGE_NS   = 10.0
HOLD_NS   = 200.0
LO_MHZ    = 2415.0
RF_MHZ    = 2440.0

MODEL_SOURCES = ["model/model_parameters.sv", "model/lo_model.sv", "model/mixer_model.sv",
                 "model/ifamp_model.sv", "model/envdet_model.sv", "model/slicer_model.sv",
                 "model/rx_model.sv"]

# ==============================================================================
# Simulations
# ==============================================================================


def values(**extra):
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    common.update(extra)
    return common


def spice(template, folder, name, **extra):
    deck = fill_template(ROOT / f"benches/{template}.sp", values(**extra))
    return run_ngspice(deck, folder / name, name, sourcepath=(ROOT / "benches", ROOT))


def spice_bench(name, folder):
    """An existing plain bench deck, with the corner's models and cells."""
    deck = with_corner(ROOT / f"benches/{name}.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    return run_ngspice(deck, folder / name, name, sourcepath=(ROOT / "benches", ROOT))


def need(figures, name, bench):
    if name not in figures or not math.isfinite(figures[name]):
        raise SimulationError(f"{bench} printed no {name}")
    return figures[name]


def icarus(folder, top, sources):
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(ROOT / path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")

    def run(name, **plusargs):
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", log, re.M):
            raise SimulationError(f"vvp {top} failed in {name}; see {name}.log")
        return log

    return run

# ==============================================================================
# Fits from the transistors
# ==============================================================================


def fit_ifamp(folder):
    spice("model_ac", folder, "ac", POINTS=20)
    frequency, gain_db = read_response(folder / "ac/response.txt")
    fit = fit_cascade(frequency, gain_db)

    # KLU breaks .noise, so a run on it is refused
    log = spice_bench("ifamp_noise", folder)
    if re.search(r"Using KLU", log):
        raise SimulationError("ifamp_noise ran on KLU")
    noise = parse_figures(log)
    fit["noise_uvrms"] = need(noise, "noise_uvrms", "ifamp_noise")
    fit["noise_25m_nv"] = need(noise, "noise_25m_nv", "ifamp_noise")
    fit["noise_nv"] = fit["noise_uvrms"] * 1e3 / math.sqrt(IF_BAND_HZ)
    return fit


def fit_front(folder):
    nf_db = need(parse_figures(spice_bench("rf_noise", folder)), "nf_db", "rf_noise")
    spice("model_front", folder, "front", PORT_PEAK=FRONT["port_peak"], RF_HZ=FRONT["rf_hz"],
          STEP=FRONT["step"], STOP=f"{FRONT['stop']}n")
    data = read_columns(folder / "front/front.txt", 4)
    begin, end = (t * 1e-9 for t in FRONT["window"])
    if_peak = tone_amplitude(data[:, 0], data[:, 1], TONE_HZ, begin, end)
    rf_peak = tone_amplitude(data[:, 0], data[:, 3], FRONT["rf_hz"], begin, end, points=200001)
    gain = if_peak / FRONT["port_peak"]
    return {"nf_db": nf_db, "gain_db": 20 * math.log10(gain), "conv_gain_db": 20 * math.log10(if_peak / rf_peak),
            "noise_nv": front_noise_density(nf_db, gain) * 1e9}


def fit_detector(folder, ifamp):
    log = spice("model_det", folder, "det", ON=f"{BURST['on']}n", FULL=f"{BURST['full']}n",
                OFF=f"{BURST['off']}n", GONE=f"{BURST['gone']}n", HALF_PEAK=BURST["peak"] / 2,
                TONE_HZ=TONE_HZ, RAMP_TOP=f"{BURST['ramp_top']}n", RAMP_V=BURST["ramp_v"],
                STEP="0.2n", STOP=f"{BURST['stop']}n")
    figures = parse_figures(log)
    pole_mhz = need(figures, "det_pole_mhz", "model_det")
    if not pole_mhz > 0:
        raise FitError("the detector pole was not found")
    vdd = need(figures, "vdd_v", "model_det")

    data = read_columns(folder / "det/det.txt", 10)
    times, step, output = data[:, 0], data[:, 1], data[:, 3]
    quiet = window_mean(times, step, *(t * 1e-9 for t in BURST["quiet"]))
    carrier = window_mean(times, step, *(t * 1e-9 for t in BURST["carrier"]))
    begin, end = (t * 1e-9 for t in BURST["carrier"])
    fundamental = tone_amplitude(times, output, TONE_HZ, begin, end)

    # stage 5 limits a sine driven through the four stages ahead of it
    stage = stage_magnitude(TONE_HZ, ifamp["hp_hz"], ifamp["lp_hz"])
    load = 1 / math.sqrt(1 + (TONE_HZ / ifamp["lp_hz"]) ** 2)
    drive = BURST["peak"] * 10 ** (ifamp["gain_db"] / 20) * stage ** 5 / load
    level = limiter_level(fundamental / load, drive)

    trip, release = slicer_trips(times, data[:, 7], data[:, 9], vdd / 2)
    return {"pole_mhz": pole_mhz, "rest_v": quiet, "step_v": carrier - quiet, "fundamental_v": fundamental,
            "limit_v": level, "gain": (carrier - quiet) / limited_mean(level, drive),
            "trip_v": trip, "hysteresis_v": trip - release}


def transistor_tone(folder):
    spice("model_tone", folder, "tone", ON=f"{TONE['on']}n", FULL=f"{TONE['full']}n",
          HALF_PEAK=TONE["peak"] / 2, TONE_HZ=TONE_HZ, STEP="0.1n", STOP=f"{TONE['stop']}n")
    data = read_columns(folder / "tone/tone.txt", 4)
    return gain_db(data[:, 0], data[:, 1], data[:, 3])


def gain_db(times, source, output):
    begin, end = (t * 1e-9 for t in TONE["window"])
    return 20 * math.log10(tone_amplitude(times, output, TONE_HZ, begin, end)
                           / tone_amplitude(times, source, TONE_HZ, begin, end))

# ==============================================================================
# Model runs
# ==============================================================================


def model_if(folder):
    run = icarus(folder, "model_if_tb", MODEL_SOURCES + ["benches/model_if_tb.sv"])
    far = TONE["stop"] + 100.0
    run("model_tone", params="model_parameters.txt", peak=TONE["peak"], tone_mhz=TONE_HZ / 1e6,
        on_ns=TONE["on"], full_ns=TONE["full"], off_ns=far, gone_ns=far + 20.0, stop_ns=TONE["stop"],
        record="model_tone.txt")
    data = read_columns(folder / "model_tone.txt", 5)
    tone_gain = gain_db(data[:, 0], data[:, 1], data[:, 2])

    run("model_burst", params="model_parameters.txt", peak=BURST["peak"], tone_mhz=TONE_HZ / 1e6,
        on_ns=BURST["on"], full_ns=BURST["full"], off_ns=BURST["off"], gone_ns=BURST["gone"],
        stop_ns=BURST["stop"], record="model_burst.txt")
    data = read_columns(folder / "model_burst.txt", 5)
    quiet = window_mean(data[:, 0], data[:, 3], *(t * 1e-9 for t in BURST["quiet"]))
    carrier = window_mean(data[:, 0], data[:, 3], *(t * 1e-9 for t in BURST["carrier"]))
    return tone_gain, carrier - quiet


def model_receiver(folder, carrier_peak):
    (folder / "lo_table.txt").write_text(f"0 {LO_MHZ:.4f}\n")
    run = icarus(folder, "model_rx_tb", MODEL_SOURCES + ["benches/model_rx_tb.sv"])
    run("model_rx", params="model_parameters.txt", table="lo_table.txt", code=0, carrier=carrier_peak,
        rf_mhz=RF_MHZ, pattern=PATTERN, bit_ns=BIT_NS, start_ns=START_NS, edge_ns=EDGE_NS,
        record="model_rx.txt")
    data = read_columns(folder / "model_rx.txt", 5)
    pattern = [int(bit) for bit in PATTERN]
    errors = bit_errors(data[:, 0], data[:, 1], pattern, START_NS * 1e-9, BIT_NS * 1e-9, 0.5, HOLD_NS * 1e-9)

    # IF output noise over the last '0' bit, from its hold point on
    last = START_NS + (len(pattern) - 1) * BIT_NS
    noise = window_rms(data[:, 0], data[:, 3], (last + HOLD_NS) * 1e-9, (last + BIT_NS) * 1e-9)
    return sum(errors), noise

# ==============================================================================
# Bench
# ==============================================================================


def main():
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    try:
        ifamp = fit_ifamp(folder)
        front = fit_front(folder)
        detector = fit_detector(folder, ifamp)
        transistor_gain = transistor_tone(folder)

        parameters = {
            "front_gain_db":       front["gain_db"],
            "front_noise_nv":      front["noise_nv"],
            "if_gain_db":          ifamp["gain_db"],
            "if_hp_mhz":           ifamp["hp_hz"] / 1e6,
            "if_lp_mhz":           ifamp["lp_hz"] / 1e6,
            "if_noise_nv":         ifamp["noise_nv"],
            "limit_v":             detector["limit_v"],
            "det_gain":            detector["gain"],
            "det_rest_v":          detector["rest_v"],
            "det_pole_mhz":        detector["pole_mhz"],
            "slicer_trip_v":       detector["trip_v"],
            "slicer_hysteresis_v": detector["hysteresis_v"],
        }
        write_parameters(folder / "model_parameters.txt", parameters)

        model_gain, model_step = model_if(folder)
        model_errors, model_noise = model_receiver(folder, FRONT["port_peak"])
    except (SimulationError, FitError, ValueError) as error:
        raise SystemExit(f"model bench failed: {error}")

    # fitted parameters
    print(f"if_gain_db = {ifamp['gain_db']:.3f}")
    print(f"f_hp_mhz = {ifamp['hp_hz'] / 1e6:.4f}")
    print(f"f_lp_mhz = {ifamp['lp_hz'] / 1e6:.2f}")
    print(f"fit_rms_db = {ifamp['rms_db']:.3f}")
    print(f"if_noise_nv = {ifamp['noise_nv']:.3f}")
    print(f"if_noise_25m_nv = {ifamp['noise_25m_nv']:.3f}")
    print(f"front_gain_db = {front['gain_db']:.3f}")
    print(f"conv_gain_db = {front['conv_gain_db']:.3f}")
    print(f"rf_nf_db = {front['nf_db']:.3f}")
    print(f"front_noise_nv = {front['noise_nv']:.3f}")
    print(f"limit_v = {detector['limit_v']:.4f}")
    print(f"limited_fundamental_v = {detector['fundamental_v']:.4f}")
    print(f"det_gain = {detector['gain']:.4f}")
    print(f"det_rest_mv = {detector['rest_v'] * 1e3:.2f}")
    print(f"det_pole_mhz = {detector['pole_mhz']:.3f}")
    print(f"slicer_trip_v = {detector['trip_v']:.4f}")
    print(f"slicer_hysteresis_mv = {detector['hysteresis_v'] * 1e3:.2f}")

    # model against transistors
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"model_gain_db = {model_gain:.3f}")
    print(f"if_gain_error_db = {abs(model_gain - transistor_gain):.3f}")
    print(f"step_v = {detector['step_v']:.4f}")
    print(f"model_step_v = {model_step:.4f}")
    print(f"model_bit_errors = {model_errors}")
    print(f"model_if_noise_mv = {model_noise * 1e3:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
