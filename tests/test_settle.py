# ==============================================================================
# test_settle.py       settling and oscillation start
# ==============================================================================

import numpy as np
import pytest

from scripts.settle import oscillating_after, settled_after


def test_exponential_settles_at_known_time():
    times = np.linspace(0, 10e-6, 100001)
    values = 1.0 - np.exp(-times / 1e-6)
    # within 1% of 1.0 after ln(100) time constants
    assert settled_after(times, values, 0.01, final=1.0) == pytest.approx(4.605e-6, rel=1e-3)


def test_falling_waveform_settles_the_same():
    times = np.linspace(0, 10e-6, 100001)
    values = 0.5 + np.exp(-times / 2e-6)
    assert settled_after(times, values, 0.01, final=0.5) == pytest.approx(9.21e-6, rel=1e-3)


def test_late_excursion_moves_the_time():
    times = np.linspace(0, 10e-6, 10001)
    values = np.ones_like(times)
    values[(times > 3e-6) & (times < 3.5e-6)] = 0.0
    assert settled_after(times, values, 0.1) == pytest.approx(3.5e-6, abs=2e-9)


def test_never_settled_is_none():
    times = np.linspace(0, 1e-6, 1001)
    values = np.where(times < 1e-6, 0.0, 1.0)
    assert settled_after(times, values, 0.1) is None


def test_bad_band_fails():
    with pytest.raises(ValueError):
        settled_after([0, 1], [0, 1], 0)


def test_oscillator_start_known_answer():
    # silent for 200 ns, then a 2.4 GHz square wave
    times = np.arange(0, 400e-9, 5e-12)
    wave = np.where(np.sin(2 * np.pi * 2.4e9 * times) > 0, 1.8, 0.0)
    wave[times < 200e-9] = 0.0
    start = oscillating_after(times, wave, 0.9, 0.05)
    assert 199e-9 < start < 201e-9


def test_oscillator_that_slows_down_later():
    times = np.arange(0, 400e-9, 5e-12)
    frequency = np.where(times < 300e-9, 2.0e9, 2.4e9)
    phase = np.cumsum(frequency) * 5e-12
    wave = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    start = oscillating_after(times, wave, 0.9, 0.05)
    assert 299e-9 < start < 301.5e-9


def test_too_few_periods_is_none():
    times = np.linspace(0, 10e-9, 1001)
    wave = np.where(np.sin(2 * np.pi * 0.3e9 * times) > 0, 1.8, 0.0)
    assert oscillating_after(times, wave, 0.9, 0.05) is None
