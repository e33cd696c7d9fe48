# ==============================================================================
# test_lo_sweep.py     tests of the LO sweep measurement
# ==============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import lo_sweep  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Synthetic sweep
# ------------------------------------------------------------------------------
def synthetic_sweep(frequencies_mhz, duty=0.5, start=10e-9, dwell=4.4e-9, step=1e-12):
    """Square-ish wave whose frequency changes at every window, continuous in phase."""
    time_s = np.arange(0.0, start + len(frequencies_mhz) * dwell, step)
    window = np.clip(((time_s - start) // dwell).astype(int), 0, len(frequencies_mhz) - 1)
    rate   = np.where(time_s < start, frequencies_mhz[0], np.asarray(frequencies_mhz)[window]) * 1e6
    phase  = np.cumsum(rate) * step
    # A skewed duty cycle tells a rise-to-rise period from a rise-to-fall one.
    fraction = phase % 1.0
    voltage  = 1.8 * np.tanh(8 * (np.sin(2 * np.pi * fraction) - np.cos(np.pi * duty))) * 0.5 + 0.9
    return time_s, voltage


def test_known_frequencies_per_window():
    known = [1300.0, 2415.0, 2432.0, 3100.0, 4800.0, 2000.0]
    time_s, voltage = synthetic_sweep(known, duty=0.3)
    measured, drift = lo_sweep.code_frequencies(time_s, voltage, codes=len(known))
    assert np.allclose(measured, known, atol=1.0)
    assert np.max(drift) < 2.0


def test_alternating_periods_average_out():
    # periods alternate 410 and 420 ps, as when the prescaler loads every other cycle
    periods = np.tile([410e-12, 420e-12], 40)
    crossings = np.concatenate([[0.0], np.cumsum(periods)])
    for stop in (2.0e-9, 2.3e-9, 2.5e-9):
        measured = lo_sweep.frequency_between(crossings, 0.0, stop)
        assert measured == pytest.approx(1 / 415e-12, rel=1e-9)


def test_factor_of_two_is_caught():
    time_s, voltage = synthetic_sweep([2400.0, 2400.0])
    measured, _ = lo_sweep.code_frequencies(time_s, voltage, codes=2)
    assert abs(measured[0] - 2400.0) < 1.0
    assert abs(measured[0] - 1200.0) > 100.0 and abs(measured[0] - 4800.0) > 100.0


def test_rising_crossings_ignore_falling_edges():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(lo_sweep.rising_crossings(time_s, voltage, 0.5), [0.5, 2.5])


def test_window_mean_of_a_ramp():
    time_s = np.linspace(0.0, 30e-9, 30001)
    values = time_s * 1e9
    # code 1 is read from 16.4 to 18.8 ns, where the ramp averages 17.6
    assert lo_sweep.window_mean(time_s, values, 1, settle=2e-9) == pytest.approx(17.6, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst-case picks in both orders
# ------------------------------------------------------------------------------
def test_max_step_either_order():
    assert lo_sweep.max_step([100.0, 103.0, 121.0, 125.0]) == pytest.approx(18.0)
    assert lo_sweep.max_step([125.0, 121.0, 103.0, 100.0]) == pytest.approx(18.0)
    assert lo_sweep.max_step([100.0, 118.0, 121.0, 125.0]) == pytest.approx(18.0)


def test_best_code_either_order():
    assert lo_sweep.best_code([2400.0, 2413.0, 2418.0, 2430.0]) == (1, pytest.approx(2.0))
    assert lo_sweep.best_code([2430.0, 2418.0, 2413.0, 2400.0]) == (2, pytest.approx(2.0))
    assert lo_sweep.best_code([2400.0, 2412.0, 2416.0, 2430.0]) == (2, pytest.approx(1.0))


def test_mean_step_sign():
    assert lo_sweep.mean_step([1000.0, 1005.0, 1010.0]) == pytest.approx(5.0)
    assert lo_sweep.mean_step([1010.0, 1005.0, 1000.0]) == pytest.approx(-5.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        lo_sweep.main(str(tmp_path))


@pytest.mark.parametrize("name", ["lo_sweep_garbled.dat", "lo_sweep_empty.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(ValueError):
        lo_sweep.read_waveform(os.path.join(CASES, name))


def test_missing_file_exits_nonzero(tmp_path):
    script = os.path.join(HERE, "..", "scripts", "lo_sweep.py")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Settling within each window
# ------------------------------------------------------------------------------
def test_ramping_code_is_unsettled():
    # code 1 moves from 2300 to 2500 MHz 3 ns into its 4.4 ns window, after its read starts
    time_s, voltage, _ = lo_sweep.read_waveform(os.path.join(CASES, "lo_sweep_unsettled.dat"))
    _, drift = lo_sweep.code_frequencies(time_s, voltage, codes=3)
    assert drift[1] == pytest.approx(200.0, abs=2.0)
    assert drift[0] < 1.0 and drift[2] < 1.0
    assert lo_sweep.unsettled_codes(drift, [2300.0, 2400.0, 2500.0]) == [1]


def test_unsettled_sweep_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "lo_sweep_unsettled.dat"), tmp_path / "lo_sweep.dat")
    monkeypatch.setattr(lo_sweep, "CODES", 3)
    with pytest.raises(lo_sweep.SettleError):
        lo_sweep.main(str(tmp_path))


def test_settled_sweep_passes(tmp_path, monkeypatch, capsys):
    time_s, voltage = synthetic_sweep([2300.0, 2400.0, 2500.0], step=5e-12)
    np.savetxt(tmp_path / "lo_sweep.dat", np.column_stack([time_s, voltage]))
    monkeypatch.setattr(lo_sweep, "CODES", 3)
    lo_sweep.main(str(tmp_path))
    assert "max_step_mhz = 100" in capsys.readouterr().out


def test_unsettled_codes_either_order():
    # 0.1% of 2000 MHz is 2 MHz, of 4000 MHz 4 MHz
    frequency = [2000.0, 2000.0, 4000.0, 4000.0]
    assert lo_sweep.unsettled_codes([0.1, 2.5, 3.5, 4.5], frequency) == [1, 3]
    assert lo_sweep.unsettled_codes([4.5, 3.5, 2.5, 0.1], frequency[::-1]) == [0, 2]
    assert lo_sweep.unsettled_codes([0.1, float("nan")], [2000.0, 2000.0]) == [1]


def test_short_read_falls_back_on_the_last_four_edges():
    # edges 1 ns apart, the 1.5 ns read holds two of them
    crossings = np.arange(0.0, 10e-9, 1e-9) + 0.2e-9
    assert lo_sweep.pair_drift(crossings, 4.5e-9, 6.0e-9, 2.0e-9) == pytest.approx(0.0, abs=1e-6)
    slowing = np.concatenate([crossings[:5], crossings[4] + np.cumsum([1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9])])
    assert lo_sweep.pair_drift(slowing, 7.0e-9, 9.0e-9, 4.5e-9) > 50.0
    # three edges after the code change cannot show settling
    with pytest.raises(lo_sweep.SettleError):
        lo_sweep.pair_drift(crossings, 4.5e-9, 6.0e-9, 3.5e-9)


def test_long_read_averages_four_period_ripple():
    # periods of 0.21, 0.23, 0.21, 0.25 ns repeated, the prescaler's load ripple
    periods = np.tile([0.21e-9, 0.23e-9, 0.21e-9, 0.25e-9], 4)
    crossings = np.concatenate([[0.0], np.cumsum(periods)])
    assert lo_sweep.pair_drift(crossings, 0.0, crossings[-1], 0.0) == pytest.approx(0.0, abs=1e-3)
    # a pair reads the same ripple as a change
    assert lo_sweep.pair_drift(crossings[:5], 0.0, crossings[4], 0.0) > 100.0
    # a real change over the read still shows
    slowing = np.concatenate([[0.0], np.cumsum(np.linspace(0.21e-9, 0.25e-9, 12))])
    assert lo_sweep.pair_drift(slowing, 0.0, slowing[-1], 0.0) > 300.0


def test_stopped_oscillation_fails():
    time_s  = np.arange(0.0, 30e-9, 1e-12)
    voltage = np.where(time_s < 12e-9, 0.9 + 0.9 * np.sin(2 * np.pi * 2.4e9 * time_s), 0.0)
    with pytest.raises(ValueError):
        lo_sweep.code_frequencies(time_s, voltage, codes=4)
