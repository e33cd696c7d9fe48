# ==============================================================================
# test_plot_data.py    run data behind the datasheet's curves
# ==============================================================================

import numpy as np
import pytest

from scripts.plot_data import PlotDataError, metered_top, peak_envelope, read_lo_table, run_file

TOP = """.subckt rx vdd vss a b
xone  vdd vss a one
xtwo  vdd vss b two
cw_a  a vss 1f
.ends rx
"""


# ------------------------------------------------------------------------------
# Metered receiver top
# ------------------------------------------------------------------------------

def test_metered_top_known_answer():
    text, blocks = metered_top(TOP)
    assert blocks == ["one", "two"]
    assert text == (".subckt rx vdd vss a b\n"
                    "xone  vdd_one vss a one\n"
                    "xtwo  vdd_two vss b two\n"
                    "cw_a  a vss 1f\n"
                    "vmeter_one vdd vdd_one 0\n"
                    "vmeter_two vdd vdd_two 0\n"
                    ".ends rx\n")


@pytest.mark.parametrize("text", [
    "",
    ".subckt rx vdd vss\ncw vdd vss 1f\n.ends rx\n",
    ".subckt rx vdd vss\nxone vdd vss one\n",
    "xone vdd vss one\n.ends rx\n",
    ".subckt rx vdd vss\nxone vdd vss one\nxone vdd vss one\n.ends rx\n",
])
def test_metered_top_refuses_bad_tops(text):
    with pytest.raises(PlotDataError):
        metered_top(text)


# ------------------------------------------------------------------------------
# Envelope of a carrier
# ------------------------------------------------------------------------------

def test_peak_envelope_follows_the_amplitude():
    times = np.arange(2000) * 5e-12
    amplitude = np.where(times < 5e-9, 1.0, 3.0)
    centres, peaks = peak_envelope(times, amplitude * np.sin(2 * np.pi * 1e9 * times), 1e-9)
    assert np.allclose(centres, np.arange(10) * 1e-9 + 0.5e-9)
    assert np.allclose(peaks[:5], 1.0, rtol=1e-3) and np.allclose(peaks[5:], 3.0, rtol=1e-3)


def test_peak_envelope_takes_magnitudes():
    _, peaks = peak_envelope([0.0, 1.0, 2.0, 3.0], [0.5, -2.0, 1.0, -0.25], 2.0)
    assert peaks.tolist() == [2.0, 1.0]


@pytest.mark.parametrize("times, step", [([0.0, 2.0, 1.0], 1.0), ([0.0, 1.0, 2.0], 0.0), ([0.0], 1.0)])
def test_peak_envelope_refuses_bad_input(times, step):
    with pytest.raises(PlotDataError):
        peak_envelope(times, np.zeros(len(times)), step)


# ------------------------------------------------------------------------------
# LO table and run folders
# ------------------------------------------------------------------------------

def write_table(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_lo_table_known_answer(tmp_path):
    path = write_table(tmp_path / "lo_table.txt", [f"{code} {1000 + 3 * code:.3f}" for code in range(512)])
    frequency = read_lo_table(path)
    assert frequency[0] == 1000 and frequency[511] == 2533 and np.all(np.diff(frequency) == 3)


@pytest.mark.parametrize("change", ["drop", "swap", "garble", "negative"])
def test_lo_table_refuses_bad_tables(tmp_path, change):
    lines = [f"{code} {1000 + 3 * code:.3f}" for code in range(512)]
    if change == "drop":
        del lines[100]
    elif change == "swap":
        lines[3], lines[4] = lines[4], lines[3]
    elif change == "garble":
        lines[7] = "7 x"
    else:
        lines[9] = "9 -1"
    with pytest.raises(PlotDataError):
        read_lo_table(write_table(tmp_path / "lo_table.txt", lines))


def test_lo_table_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_lo_table(tmp_path / "lo_table.txt")


def test_run_file_needs_exactly_one_copy(tmp_path):
    for folder in ("a", "b"):
        (tmp_path / folder / "spec" / "lo_sweep" / "tt").mkdir(parents=True)
    (tmp_path / "a" / "spec" / "lo_sweep" / "tt" / "lo_table.txt").write_text("0 1\n")
    folders = [tmp_path / "a", tmp_path / "b"]
    assert run_file(folders, "lo_sweep", "tt", "lo_table.txt") == tmp_path / "a/spec/lo_sweep/tt/lo_table.txt"
    with pytest.raises(PlotDataError):
        run_file(folders, "lo_sweep", "ss_cold", "lo_table.txt")
    (tmp_path / "b" / "spec" / "lo_sweep" / "tt" / "lo_table.txt").write_text("0 1\n")
    with pytest.raises(PlotDataError):
        run_file(folders, "lo_sweep", "tt", "lo_table.txt")
