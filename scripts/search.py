# ==============================================================================
# search.py            replay of the LO search with a growing table
# ==============================================================================

import re
import subprocess
from pathlib import Path

NEED = re.compile(r"^NEED (\d+)$", re.M)
DONE = re.compile(r"^DONE code=(\d+) count=(\d+) fail=([01]) measurements=(\d+)$", re.M)


class SearchError(RuntimeError):
    pass


def parse_search(text):
    """('need', code) or ('done', code, count, fail, measurements)."""
    needs = NEED.findall(text)
    dones = DONE.findall(text)
    if len(needs) + len(dones) != 1:
        raise SearchError("search output has no single NEED or DONE line")
    if needs:
        code = int(needs[0])
        if not 0 <= code < 512:
            raise SearchError(f"code {code} out of range")
        return ("need", code)
    code, count, fail, measurements = (int(field) for field in dones[0])
    return ("done", code, count, bool(fail), measurements)


def write_table(path, table):
    with open(path, "w") as file:
        for code in sorted(table):
            file.write(f"{code} {table[code]:.4f}\n")


def replay(run_search, simulate_code, table=None, limit=16):
    """Runs the search until it finishes, simulating each code that it asks
    for; limit bounds the number of simulated codes."""
    table = dict(table or {})
    for _ in range(limit + 1):
        result = parse_search(run_search(table))
        if result[0] == "done":
            return result, table
        code = result[1]
        if code in table:
            raise SearchError(f"search asked again for code {code}")
        if len(table) >= limit:
            break
        frequency = simulate_code(code)
        if not frequency > 0:
            raise SearchError(f"code {code} gave no frequency")
        table[code] = frequency
    raise SearchError(f"search did not finish within {limit} simulated codes")


def icarus_runner(folder, root):
    """Compiles the search bench once and returns a function that runs it on a table."""
    folder = Path(folder)
    binary = folder / "search.vvp"
    top = "search_tb"
    sources = [Path(root) / name for name in ("rtl/lo_cal.sv", "model/lo_model.sv", "benches/search_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(path) for path in sources],
                   check=True, capture_output=True, text=True)

    def run(table):
        write_table(folder / "lo_table.txt", table)
        result = subprocess.run(["vvp", "-n", str(binary), "+table=lo_table.txt"], cwd=folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / "search.log").open("a").write(text)
        if result.returncode != 0 and "NEED" not in text:
            raise SearchError(f"search bench failed (exit {result.returncode})")
        return text

    return run
