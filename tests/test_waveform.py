# ==============================================================================
# test_waveform.py     window RMS and noise source scaling
# ==============================================================================

import numpy as np
import pytest

from scripts.waveform import noise_sigma, window_rms


def test_sine_rms_on_uneven_steps():
    rng = np.random.default_rng(1)
    times = np.sort(np.concatenate(([0, 2e-6], rng.uniform(0, 2e-6, 40000))))
    values = 0.5 + 0.1 * np.sin(2 * np.pi * 25e6 * times)
    # 0.1 / sqrt(2) once the 0.5 offset is removed
    assert window_rms(times, values, 0.2e-6, 1.8e-6) == pytest.approx(0.0707107, rel=2e-3)
    assert window_rms(times, values, 0.2e-6, 1.8e-6, remove_mean=False) == pytest.approx(0.50498, rel=2e-3)


def test_window_picks_its_own_part():
    times = np.linspace(0, 2e-6, 20001)
    values = np.where(times < 1e-6, 0.2 * np.sin(2 * np.pi * 50e6 * times), 0.02 * np.sin(2 * np.pi * 50e6 * times))
    early = window_rms(times, values, 0.1e-6, 0.9e-6)
    late = window_rms(times, values, 1.1e-6, 1.9e-6)
    assert early == pytest.approx(0.1414, rel=5e-3)
    assert late == pytest.approx(0.01414, rel=5e-3)


def test_window_outside_record_fails():
    with pytest.raises(ValueError):
        window_rms([0, 1e-6], [0, 1], 0.5e-6, 2e-6)


def test_noise_sigma_known_answer():
    # 4 k T R of 50 ohm at 300 K is 8.28e-19 V^2/Hz; with 50 ps steps sigma is 91 uV
    assert noise_sigma(8.28e-19, 50e-12) == pytest.approx(91.0e-6, rel=1e-2)
    with pytest.raises(ValueError):
        noise_sigma(1e-18, 0)
