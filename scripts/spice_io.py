# ==============================================================================
# spice_io.py          ngspice runs, figures and waveform files
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path, columns=2):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        raise SimulationError(f"waveform {path} has shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"waveform {path} is not a finite, ordered time series")
    return data


def with_corner(deck, header, netlist):
    """A plain bench deck with the corner's header and the cells included
    after its title line."""
    title, _, body = Path(deck).read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def corner_inputs(**extra):
    """Template values that every corner run shares: the corner's header and
    cells from signoff, and the kit, with the bench's own values added."""
    values = {
        "HEADER":  os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "PDK":     os.environ["PDK_ROOT"],
    }
    values.update(extra)
    return values


def fill_template(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"__{key}__", str(value))
    left = re.findall(r"__[A-Z_]+__", text)
    if left:
        raise SimulationError(f"{template}: unfilled {sorted(set(left))}")
    return text


def run_ngspice(deck_text, folder, name, sourcepath=()):
    """Runs one deck in batch mode in folder and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    search = "".join(f" '{path}'" for path in sourcepath)
    (folder / ".spiceinit").write_text(SPICEINIT + (f"setcs sourcepath = ( $sourcepath{search} )\n" if search else ""))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or re.search(
        r"^\s*(Error|error:|.*simulation\(s\) aborted|.*Timestep too small)", log, re.M)
    if failed:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    return log
