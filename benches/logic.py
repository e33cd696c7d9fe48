#!/usr/bin/env python3
# ==============================================================================
# logic.py             LO search cases and reset test in Icarus
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts.lo_tables import CORNERS, read_table  # noqa: E402
from scripts.search import parse_search, write_table  # noqa: E402
from scripts.spice_io import parse_figures  # noqa: E402

ROOT       = Path(__file__).resolve().parents[1]
TABLES     = ROOT / "model/lo_tables"
TARGET_MHZ = 2415.0
LOW_MHZ    = 2405.0
HIGH_MHZ   = 2425.0

# f(code) in MHz and what the search must end with: code (None: nearest to
# 2415 MHz by the table) and cal_fail
CASES = {
    "nominal":    (lambda code: 1800.0 + 3.0 * code,          None, False),
    "top_2412":   (lambda code: 2100.0 + 312.0 * code / 511,  511,  False),
    "start_2418": (lambda code: 2418.0 + 2.0 * code,          0,    False),
    "top_2400":   (lambda code: 2000.0 + 400.0 * code / 511,  511,  True),
    "above_all":  (lambda code: 2440.0 + 4.0 * code,          0,    True),
    "fine_steps": (lambda code: 2300.0 + 0.45 * code,         None, False),
}

# A prescaler whose first stage skips every other edge above a frequency
# divides by 32 there, so lo_div shows half of f(code) at those codes. The
# search must then end in cal_fail or at a code that truly lies in the window.
SKIP_ABOVE_MHZ = (2400, 2800, 3200, 3600, 4000, 4400)


def compile_bench(folder, top):
    binary = folder / f"{top}.vvp"
    sources = [ROOT / "rtl/lo_cal.sv", ROOT / "model/lo_model.sv", ROOT / f"benches/{top}.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(path) for path in sources],
                   check=True)
    return binary


def run_search(binary, folder, name, table):
    write_table(folder / f"{name}.txt", table)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={name}.txt"], cwd=folder,
                            capture_output=True, text=True, check=True)
    outcome = parse_search(result.stdout)
    if outcome[0] != "done":
        print(f"case {name}: search stopped on {outcome}")
    return outcome


def run_case(binary, folder, name, table, want_code, want_fail):
    outcome = run_search(binary, folder, name, table)
    if outcome[0] != "done":
        return 1
    _, code, count, fail, measurements = outcome
    if want_code is None:
        want_code = min(table, key=lambda key: (abs(table[key] - TARGET_MHZ), key))
    # A window counts floor or ceil of f(code), so two codes whose counts tie
    # or cross can differ by up to 2 MHz in their true distance from 2415 MHz.
    error, best = abs(table[code] - TARGET_MHZ), abs(table[want_code] - TARGET_MHZ)
    good = abs(code - want_code) <= 1 and error < best + 2.0 and fail == want_fail and measurements == 10
    print(f"case {name}: code {code} ({table[code]:.1f} MHz, count {count}) fail {int(fail)}, "
          f"expected code {want_code} fail {int(want_fail)}: {'ok' if good else 'MISS'}")
    return 0 if good else 1


def run_skipping(binary, folder, corner, table, above_mhz):
    name = f"skip_{corner}_{above_mhz}"
    seen = {code: value / 2 if value > above_mhz else value for code, value in table.items()}
    outcome = run_search(binary, folder, name, seen)
    if outcome[0] != "done":
        return 1
    _, code, count, fail, measurements = outcome
    inside = LOW_MHZ <= table[code] <= HIGH_MHZ and LOW_MHZ <= count <= HIGH_MHZ
    good = measurements == 10 and (fail or inside)
    print(f"case {name}: code {code} ({table[code]:.1f} MHz, count {count}) fail {int(fail)}: "
          f"{'ok' if good else 'MISS'}")
    return 0 if good else 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    binary = compile_bench(folder, "search_tb")
    failures = 0
    for name, (frequency, want_code, want_fail) in CASES.items():
        table = {code: frequency(code) for code in range(512)}
        miss = run_case(binary, folder, name, table, want_code, want_fail)
        failures += miss
        print(f"case_{name}_misses = {miss}")

    # each corner's loaded ring, as lo_sweep measured it
    tables = {corner: read_table(TABLES / f"lo_{corner}.txt") for corner in CORNERS}
    for corner, table in tables.items():
        nearest = min(table, key=lambda key: (abs(table[key] - TARGET_MHZ), key))
        want_fail = not LOW_MHZ <= table[nearest] <= HIGH_MHZ
        miss = run_case(binary, folder, f"table_{corner}", table, None, want_fail)
        failures += miss
        print(f"case_table_{corner}_misses = {miss}")

    skipped = 0
    for corner, table in tables.items():
        for above_mhz in SKIP_ABOVE_MHZ:
            if above_mhz < max(table.values()):
                skipped += run_skipping(binary, folder, corner, table, above_mhz)
    failures += skipped
    print(f"case_prescaler_skip_misses = {skipped}")

    reset = compile_bench(folder, "reset_tb")
    result = subprocess.run(["vvp", "-n", str(reset)], cwd=folder, capture_output=True, text=True, check=True)
    figures = parse_figures(result.stdout)
    if "reset_unknowns" not in figures or "running_unknowns" not in figures:
        raise SystemExit("reset test printed no count of unknown outputs")
    failures += int(figures["running_unknowns"] > 0)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {int(figures['reset_unknowns'])}")


if __name__ == "__main__":
    main()
