#!/usr/bin/env python3
# ==============================================================================
# model_records.py     BER, calibration and selectivity on the model
# ==============================================================================

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.model_fit import read_response  # noqa: E402
from scripts.records import (RecordError, bisect_level, error_rate, locate, model_lo_mhz,  # noqa: E402
                             parse_cycles, parse_record, read_table, relative_response, source_peak, worst)
from scripts.search import SearchError, parse_search  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

CORNERS      = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
JOBS         = 2
REFERENCE_NS = 62.5
TARGET_MHZ   = 2415.0
RF_MHZ       = 2440.0

# data timing of the chain and the model bench
BIT_NS   = 500.0
START_NS = 1000.0
EDGE_NS  = 10.0
HOLD_NS  = 200.0

NOISE_SEED = 1
PRBS_SEED  = 21845

# error-free decode level, from which the worst corner is picked
DECODE_BITS  = 1000
DECODE_RANGE = (-80.0, -40.0)

# bit error rate, in steps from the error-free level; the model's errors
# rise from none to every '1' within about half a dB
BER_BITS  = 10000
BER_STEPS = [0.5, 0.3, 0.2, 0.1, 0.0, -0.1, -0.2, -0.3, -0.4, -0.5, -0.7, -1.0, -2.0]

# selectivity: '0' bits of a -50 dBm pattern with a second carrier
WANTED_DBM        = -50.0
SELECTIVITY_BITS  = 400
SELECTIVITY_RANGE = (-100.0, 0.0)
RESOLUTION_DB     = 0.1
OFFSETS_MHZ       = [0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6, 8, 10, 12.8, 15, 20, 25, 30, 35, 40, 45, 48, 50, 52, 55, 60,
                     70, 80, 100, 120, 150, 200]

# the same record in both simulators, at tt
CHECK_DECODE_BITS = 20
CHECK_BITS        = 2000
CHECK_DBM         = -58.0

MODEL_SOURCES = ["model/model_parameters.sv", "model/lo_model.sv", "model/mixer_model.sv",
                 "model/ifamp_model.sv", "model/envdet_model.sv", "model/slicer_model.sv",
                 "benches/model_records_tb.sv"]
SEARCH_SOURCES = ["rtl/lo_cal.sv", "model/lo_model.sv", "benches/search_tb.sv"]

# Verilator keeps a $dist_normal seed that nothing else reads in a temporary,
# so every draw restarts from the seed's first value and the noise stands
# still. Public signals keep the seed in the model's own variable.
VERILATOR = ["verilator", "--binary", "--timing", "--sched-zero-delay", "--public-flat-rw", "-j", "1",
             "--timescale", "1ns/1ps"]

# ==============================================================================
# Simulators
# ==============================================================================


def run_timed(command, folder):
    """Output and CPU seconds of one child process; a failed run raises."""
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RecordError(f"{Path(command[0]).name} exited with {code}:\n{output[-2000:]}")
    return output, usage.ru_utime + usage.ru_stime


def compile_model(folder, simulator, seed=NOISE_SEED, noise=True):
    """A function that runs the records testbench with its plusargs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / path) for path in MODEL_SOURCES]
    if simulator == "icarus":
        binary = folder / f"records_{seed}_{int(noise)}.vvp"
        run_timed(["iverilog", "-g2012", "-s", "model_records_tb", f"-Pmodel_records_tb.SEED={seed}",
                   f"-Pmodel_records_tb.NOISE={int(noise)}", "-o", str(binary)] + sources, folder)
        prefix = ["vvp", "-n", str(binary)]
    elif simulator == "verilator":
        build = folder / f"verilator_{seed}_{int(noise)}"
        run_timed(VERILATOR + ["--top-module", "model_records_tb", f"-GSEED={seed}", f"-GNOISE={int(noise)}",
                               "--Mdir", str(build), "-o", "records"] + sources, folder)
        prefix = [str(build / "records")]
    else:
        raise RecordError(f"unknown simulator {simulator}")

    def run(**plusargs):
        output, cpu = run_timed(prefix + [f"+{key}={value}" for key, value in plusargs.items()], folder)
        return parse_record(output), cpu

    return run


def calibrate(folder, table_path):
    """The search against one table: its DONE figures and its duration."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "search.vvp"
    run_timed(["iverilog", "-g2012", "-s", "search_tb", "-o", str(binary)]
              + [str(ROOT / path) for path in SEARCH_SOURCES], folder)
    output, cpu = run_timed(["vvp", "-n", str(binary), f"+table={Path(table_path).resolve()}"], folder)
    outcome = parse_search(output)
    if outcome[0] != "done":
        raise RecordError(f"the search stopped on {outcome} with a whole table")
    _, code, count, fail, measurements = outcome
    return {"code": code, "count": count, "fail": fail, "measurements": measurements,
            "cycles": parse_cycles(output), "cpu": cpu}

# ==============================================================================
# Corner data
# ==============================================================================


class Corner:
    """A corner's fitted parameters, f(code) table and searched code."""

    def __init__(self, runs, corner, folder):
        self.name = corner
        self.parameters = locate(Path(runs) / f"model_{corner}", "model_parameters.txt").resolve()
        self.table_path = locate(Path(runs) / f"lo_sweep_{corner}", "lo_table.txt").resolve()
        self.table = read_table(self.table_path)
        if len(self.table) != 512:
            raise RecordError(f"{self.table_path} holds {len(self.table)} codes, 512 expected")
        self.search = calibrate(folder / "search", self.table_path)
        self.code = self.search["code"]
        self.lo_mhz = self.table[self.code]
        self.model_lo_mhz = model_lo_mhz(self.lo_mhz)

    def plusargs(self, **extra):
        settings = {"params": self.parameters, "table": self.table_path, "code": self.code, "rf_mhz": RF_MHZ,
                    "prbs_seed": PRBS_SEED, "bit_ns": BIT_NS, "start_ns": START_NS, "edge_ns": EDGE_NS,
                    "hold_ns": HOLD_NS}
        settings.update(extra)
        return settings


def write_csv(path, comments, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {line}" for line in comments] + [",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def generated(record, simulator):
    target = {"simulators": "record_simulators"}.get(record, record)
    return [f"Generated by scripts/model_records.py {record} (view: model, simulator: {simulator}).",
            f"Refreshed by make {target}; do not edit by hand."]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

# ==============================================================================
# Records
# ==============================================================================


def record_calibration(arguments):
    folder = Path(arguments.runs) / "calibration"
    rows = []
    print("| Corner | Code | f(code) (MHz) | IF at 2440 MHz (MHz) | cal_fail | Nearest code | "
          "Nearest f (MHz) | Cycles | Duration (us) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        table = read_table(locate(Path(arguments.runs) / f"lo_sweep_{corner}", "lo_table.txt"))
        if len(table) != 512:
            raise RecordError(f"the {corner} table holds {len(table)} codes, 512 expected")
        search = calibrate(folder / corner, locate(Path(arguments.runs) / f"lo_sweep_{corner}", "lo_table.txt"))
        frequency = table[search["code"]]
        nearest = min(table, key=lambda code: (abs(table[code] - TARGET_MHZ), code))
        duration = search["cycles"] * REFERENCE_NS / 1e3
        rows.append([corner, search["code"], f"{frequency:.2f}", f"{RF_MHZ - frequency:.2f}", int(search["fail"]),
                     nearest, f"{table[nearest]:.2f}", search["count"], search["measurements"],
                     search["cycles"], f"{duration:.2f}"])
        print(f"| {corner} | {search['code']} | {frequency:.2f} | {RF_MHZ - frequency:.2f} | {int(search['fail'])} | "
              f"{nearest} | {table[nearest]:.2f} | {search['cycles']} | {duration:.2f} |")
    write_csv(Path(arguments.out) / "calibration.csv", generated("calibration", "icarus"),
              ["corner", "code", "f_code_mhz", "if_mhz", "cal_fail", "nearest_code", "nearest_mhz", "count_mhz",
               "measurements", "cycles", "duration_us"], rows)
    print(f"cpu_s = {children_cpu():.1f}")


def decode_level(corner, run, bits):
    """Lowest port level that decodes bits with no error."""
    cpu = []

    def decodes(dbm):
        record, seconds = run(**corner.plusargs(carrier=source_peak(dbm), bits=bits))
        cpu.append(seconds)
        return error_rate(record) == 0

    level, evaluations = bisect_level(decodes, *DECODE_RANGE, RESOLUTION_DB)
    return level, evaluations, sum(cpu)


def record_ber(arguments):
    folder = Path(arguments.runs) / f"ber_{arguments.simulator}"
    corners = {name: Corner(arguments.runs, name, folder / name) for name in CORNERS}
    run = compile_model(folder, arguments.simulator)

    # error-free level at every corner, two corners at a time
    with ThreadPoolExecutor(arguments.jobs) as pool:
        levels = dict(zip(CORNERS, pool.map(lambda name: decode_level(corners[name], run, DECODE_BITS),
                                            CORNERS)))
    print(f"| Corner | Code | IF (MHz) | Error-free over {DECODE_BITS} bits (dBm) | Evaluations | CPU (s) |")
    print("|---|---|---|---|---|---|")
    for name, (level, evaluations, cpu) in levels.items():
        print(f"| {name} | {corners[name].code} | {RF_MHZ - corners[name].model_lo_mhz:.2f} | {level:.1f} | "
              f"{evaluations} | {cpu:.0f} |")
    worst_corner = worst({name: levels[name][0] for name in CORNERS}, higher_is_worse=True)
    print(f"worst corner: {worst_corner}")

    # BER on a grid of tenths of a dB about each corner's error-free level
    points = []
    for name in dict.fromkeys(["tt", worst_corner]):
        anchor = math.ceil(round(levels[name][0] * 10, 6)) / 10
        points += [(name, round(anchor + step, 2)) for step in BER_STEPS]

    def measure(point):
        name, dbm = point
        record, cpu = run(**corners[name].plusargs(carrier=source_peak(dbm), bits=arguments.bits))
        return record, cpu

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(measure, points))

    rows = []
    print("| Corner | P_in (dBm) | Bits | Ones missed | Zeros read as 1 | BER | CPU (s) |")
    print("|---|---|---|---|---|---|---|")
    for (name, dbm), (record, cpu) in zip(points, results):
        rate = error_rate(record)
        rows.append([name, f"{dbm:.1f}", record["bits"], record["ones"], record["zeros"], record["one_errors"],
                     record["zero_errors"], f"{rate:.3e}", f"{cpu:.1f}"])
        print(f"| {name} | {dbm:.1f} | {record['bits']} | {record['one_errors']} of {record['ones']} | "
              f"{record['zero_errors']} of {record['zeros']} | {rate:.2e} | {cpu:.0f} |")
    comments = generated("ber", arguments.simulator) + [
        f"Noise seed {NOISE_SEED}, PRBS15 seed {PRBS_SEED}, {arguments.bits} bits a point, "
        f"carrier {RF_MHZ:.0f} MHz, searched code at each corner."]
    comments += [f"error-free over {DECODE_BITS} bits: {name} {levels[name][0]:.1f} dBm" for name in CORNERS]
    comments += [f"worst corner: {worst_corner}"]
    write_csv(Path(arguments.out) / "ber.csv", comments,
              ["corner", "prf_dbm", "bits", "ones", "zeros", "one_errors", "zero_errors", "ber", "cpu_s"], rows)
    print(f"cpu_s = {children_cpu():.1f}")


def record_selectivity(arguments):
    folder = Path(arguments.runs) / f"selectivity_{arguments.simulator}"
    corner = Corner(arguments.runs, "tt", folder)
    frequency, gain_db = read_response(locate(Path(arguments.runs) / "match_response_tt", "match_response.txt"))
    run = compile_model(folder, arguments.simulator)
    wanted = source_peak(WANTED_DBM)
    offsets = [-offset for offset in reversed(OFFSETS_MHZ)] + OFFSETS_MHZ

    # The offset is taken from the LO that the model runs at, so that the
    # smallest offsets land at the IF that they name.
    def threshold(offset):
        blocker_mhz = corner.model_lo_mhz + offset
        match_db = relative_response(frequency, gain_db, blocker_mhz * 1e6, RF_MHZ * 1e6)
        cpu = []

        def trips(dbm):
            record, seconds = run(**corner.plusargs(carrier=wanted, bits=SELECTIVITY_BITS, blocker_mhz=blocker_mhz,
                                                    blocker=source_peak(dbm) * 10 ** (match_db / 20)))
            cpu.append(seconds)
            return record["zero_errors"] > 0

        level, evaluations = bisect_level(trips, *SELECTIVITY_RANGE, RESOLUTION_DB)
        return blocker_mhz, match_db, level, evaluations, sum(cpu)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(threshold, offsets))

    rows = []
    print(f"LO {corner.lo_mhz:.3f} MHz in the table at code {corner.code}, {corner.model_lo_mhz:.3f} MHz in the model")
    print("| Offset (MHz) | Blocker (MHz) | Match (dB) | Level that makes a '0' read '1' (dBm) | Evaluations | CPU (s) |")
    print("|---|---|---|---|---|---|")
    for offset, (blocker_mhz, match_db, level, evaluations, cpu) in zip(offsets, results):
        rows.append([f"{offset:g}", f"{blocker_mhz:.2f}", f"{match_db:.2f}", f"{level:.2f}", evaluations,
                     f"{cpu:.1f}"])
        print(f"| {offset:+g} | {blocker_mhz:.2f} | {match_db:.2f} | {level:.1f} | {evaluations} | {cpu:.0f} |")
        if offset == 12.8:
            print(f"blocker_12p8_dbm = {level:.2f}")
    comments = generated("selectivity", arguments.simulator) + [
        f"tt, code {corner.code}, LO {corner.lo_mhz:.3f} MHz in the table and {corner.model_lo_mhz:.3f} MHz in the model, wanted {WANTED_DBM:.0f} dBm at {RF_MHZ:.0f} MHz, "
        f"noise seed {NOISE_SEED}, PRBS15 seed {PRBS_SEED}, {SELECTIVITY_BITS} bits an evaluation.",
        f"Second carrier on during the '0' bits; level is the lowest that makes any '0' read '1', "
        f"bisected over {SELECTIVITY_RANGE[0]:.0f} to {SELECTIVITY_RANGE[1]:.0f} dBm to {RESOLUTION_DB} dB."]
    write_csv(Path(arguments.out) / "selectivity.csv", comments,
              ["offset_mhz", "blocker_mhz", "match_db", "level_dbm", "evaluations", "cpu_s"], rows)
    print(f"cpu_s = {children_cpu():.1f}")

def record_simulators(arguments):
    folder = Path(arguments.runs) / "simulators"
    corner = Corner(arguments.runs, "tt", folder)

    def compare(simulator):
        quiet = compile_model(folder / simulator, simulator, noise=False)
        level, evaluations, quiet_cpu = decode_level(corner, quiet, CHECK_DECODE_BITS)
        noisy = compile_model(folder / simulator, simulator)
        record, cpu = noisy(**corner.plusargs(carrier=source_peak(arguments.dbm), bits=arguments.bits))
        return level, evaluations, quiet_cpu, record, cpu

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(("icarus", "verilator"), pool.map(compare, ("icarus", "verilator"))))

    rows = []
    print(f"| Simulator | Noiseless error-free level over {CHECK_DECODE_BITS} bits (dBm) | "
          f"Errors at {arguments.dbm:.1f} dBm over {arguments.bits} bits | BER | CPU per simulated ms (s) |")
    print("|---|---|---|---|---|")
    for simulator, (level, evaluations, quiet_cpu, record, cpu) in results.items():
        errors = record["one_errors"] + record["zero_errors"]
        per_ms = cpu / (arguments.bits * BIT_NS * 1e-6)
        rows.append([simulator, f"{level:.2f}", evaluations, f"{quiet_cpu:.1f}", f"{arguments.dbm:.1f}",
                     record["bits"], record["one_errors"], record["zero_errors"], f"{error_rate(record):.3e}",
                     f"{cpu:.1f}", f"{per_ms:.1f}"])
        print(f"| {simulator} | {level:.1f} | {errors} | {error_rate(record):.2e} | {per_ms:.1f} |")
    comments = generated("simulators", "icarus and verilator") + [
        f"tt, code {corner.code}, noise seed {NOISE_SEED}, PRBS15 seed {PRBS_SEED}."]
    write_csv(Path(arguments.out) / "simulators.csv", comments,
              ["simulator", "quiet_level_dbm", "evaluations", "quiet_cpu_s", "prf_dbm", "bits", "one_errors",
               "zero_errors", "ber", "cpu_s", "cpu_s_per_ms"], rows)
    print(f"cpu_s = {children_cpu():.1f}")

# ==============================================================================
# Command
# ==============================================================================


def main():
    records = {"ber": record_ber, "calibration": record_calibration, "selectivity": record_selectivity,
               "simulators": record_simulators}
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=list(records))
    parser.add_argument("--runs", default="build/records", help="folder of the model and lo_sweep runs")
    parser.add_argument("--out", default=str(ROOT / "doc/records"), help="folder for the record's table")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    parser.add_argument("--bits", type=int, default=None, help="bits a BER point or a simulator check")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=JOBS, help="simulations at once")
    parser.add_argument("--dbm", type=float, default=CHECK_DBM, help="input power of the simulator check")
    arguments = parser.parse_args()
    if arguments.bits is None:
        arguments.bits = CHECK_BITS if arguments.record == "simulators" else BER_BITS
    began = time.time()
    try:
        records[arguments.record](arguments)
    except (RecordError, SearchError) as error:
        raise SystemExit(f"{arguments.record} record failed: {error}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
