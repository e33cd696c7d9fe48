# ==============================================================================
# test_model_fit.py    receiver model fits and measures
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from scripts.model_fit import (FitError, cascade_db, fit_cascade, front_noise_density, limited_fundamental,
                               limited_mean, limiter_level, read_parameters, read_response, slicer_trips,
                               stage_magnitude, tone_amplitude, window_mean, write_parameters)

CASES = Path(__file__).parent / "cases"

# ------------------------------------------------------------------------------
# Five-stage fit
# ------------------------------------------------------------------------------


def write_response(path, frequency, response):
    with open(path, "w") as file:
        for f, h in zip(frequency, response):
            file.write(f" {f:.10e}  {h.real:.10e}  {h.imag:.10e} \n")


def five_stages(frequency, gain_db, hp_hz, lp_hz):
    x, y = frequency / hp_hz, frequency / lp_hz
    return 10 ** (gain_db / 20) * (1j * x / (1 + 1j * x)) ** 5 / (1 + 1j * y) ** 5


def test_fit_returns_known_poles(tmp_path):
    frequency = np.logspace(4, 9, 101)
    write_response(tmp_path / "response.txt", frequency, five_stages(frequency, 45.0, 0.8e6, 190e6))
    fit = fit_cascade(*read_response(tmp_path / "response.txt"))
    assert fit["gain_db"] == pytest.approx(45.0, abs=0.01)
    assert fit["hp_hz"] == pytest.approx(0.8e6, rel=0.01)
    assert fit["lp_hz"] == pytest.approx(190e6, rel=0.01)
    assert fit["rms_db"] < 0.01


def test_fit_tells_a_doubled_high_pass_pole():
    frequency = np.logspace(4, 9, 101)
    gain = 20 * np.log10(np.abs(five_stages(frequency, 42.0, 1.6e6, 95e6)))
    fit = fit_cascade(frequency, gain)
    assert fit["hp_hz"] == pytest.approx(1.6e6, rel=0.02)
    assert fit["lp_hz"] == pytest.approx(95e6, rel=0.02)
    assert fit["gain_db"] == pytest.approx(42.0, abs=0.02)


def test_fit_of_one_stage():
    frequency = np.logspace(4, 10, 121)
    gain = cascade_db(frequency, 9.0, 1e6, 200e6, stages=1)
    fit = fit_cascade(frequency, gain, stages=1, span_db=30)
    assert fit["hp_hz"] == pytest.approx(1e6, rel=0.01)
    assert fit["lp_hz"] == pytest.approx(200e6, rel=0.01)


def test_flat_or_broken_curve_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(FitError):
        fit_cascade(frequency, np.full_like(frequency, 40.0))
    with pytest.raises(FitError):
        fit_cascade(frequency[:-1], np.full_like(frequency, 40.0))


def test_stage_magnitude_at_its_poles():
    assert stage_magnitude(1e6, 1e6, 1e12) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert stage_magnitude(200e6, 1.0, 200e6) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("name", ["model_ac_garbled.txt", "model_ac_unordered.txt", "missing.txt"])
def test_bad_response_fails(name):
    with pytest.raises(FitError):
        read_response(CASES / name)

# ------------------------------------------------------------------------------
# Transient measures
# ------------------------------------------------------------------------------


def test_tone_amplitude_with_drift_and_harmonic():
    rng = np.random.default_rng(3)
    times = np.sort(np.concatenate(([0, 400e-9], rng.uniform(0, 400e-9, 30000))))
    values = 0.6 + 2e4 * times + 3.2e-3 * np.sin(2 * np.pi * 25e6 * times + 0.4) \
        + 1.0e-3 * np.cos(2 * np.pi * 50e6 * times)
    assert tone_amplitude(times, values, 25e6, 100e-9, 260e-9) == pytest.approx(3.2e-3, rel=5e-3)
    assert tone_amplitude(times, values, 50e6, 100e-9, 260e-9) == pytest.approx(1.0e-3, rel=2e-2)


def test_tone_window_must_fit():
    times = np.linspace(0, 100e-9, 1001)
    values = np.sin(2 * np.pi * 25e6 * times)
    with pytest.raises(FitError):
        tone_amplitude(times, values, 25e6, 50e-9, 120e-9)
    with pytest.raises(FitError):
        tone_amplitude(times, values, 25e6, 50e-9, 60e-9)


def test_window_mean_known_answer():
    times = np.linspace(0, 1e-6, 10001)
    values = 0.5 + np.sin(2 * np.pi * 25e6 * times)
    assert window_mean(times, values, 0.2e-6, 0.6e-6) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(FitError):
        window_mean(times, values, 0.5e-6, 1.5e-6)


def ramp_slicer(trip, release, start_high=False):
    """Probe ramping 0 to 0.2 V and back, output switching with hysteresis."""
    times = np.linspace(0, 3.5e-6, 35001)
    probe = np.interp(times, [0, 1.75e-6, 3.5e-6], [0, 0.2, 0])
    state, output = start_high, []
    for value in probe:
        state = value > trip if not state else value > release
        output.append(1.8 if state else 0.0)
    return times, np.array(output), probe


def test_slicer_trips_known_answer():
    times, output, probe = ramp_slicer(0.092, 0.069)
    trip, release = slicer_trips(times, output, probe, 0.9)
    assert trip == pytest.approx(0.092, abs=1e-4)
    assert release == pytest.approx(0.069, abs=1e-4)


def test_slicer_release_follows_the_trip():
    # an output high from the start falls first; that fall is no release
    times, output, probe = ramp_slicer(0.092, 0.069, start_high=True)
    output[:10] = 1.8
    trip, release = slicer_trips(times, output, probe, 0.9)
    assert trip > release
    assert release == pytest.approx(0.069, abs=1e-4)


def test_slicer_without_release_fails():
    times, output, probe = ramp_slicer(0.092, -1.0)
    with pytest.raises(FitError):
        slicer_trips(times, output, probe, 0.9)

# ------------------------------------------------------------------------------
# Limiter, detector and noise
# ------------------------------------------------------------------------------


def test_limiter_ends():
    # small drive is a sine, large drive a square of the limiting level
    assert limited_fundamental(1.0, 1e-3) == pytest.approx(1e-3, rel=1e-4)
    assert limited_mean(1.0, 1e-3) == pytest.approx(2e-3 / math.pi, rel=1e-4)
    assert limited_fundamental(0.5, 1e4) == pytest.approx(4 * 0.5 / math.pi, rel=1e-3)
    assert limited_mean(0.5, 1e4) == pytest.approx(0.5, rel=1e-3)


def test_limiter_level_inverts_fundamental():
    for level, drive in ((0.65, 1.8), (0.3, 3.0), (1.0, 1.5)):
        fundamental = limited_fundamental(level, drive)
        assert limiter_level(fundamental, drive) == pytest.approx(level, rel=1e-4)


def test_limiter_needs_limiting():
    with pytest.raises(FitError):
        limiter_level(1.0, 0.9)
    with pytest.raises(FitError):
        limiter_level(-0.1, 0.9)


def test_front_noise_density_known_answer():
    # 4 k T0 R of 50 ohm is 8.0e-19 V^2/Hz, doubled for the image
    assert front_noise_density(0.0, 1.0) == pytest.approx(1.2655e-9, rel=1e-3)
    assert front_noise_density(3.0103, 2.0) == pytest.approx(2 * math.sqrt(2) * 1.2655e-9, rel=1e-3)

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------


def test_parameters_round_trip(tmp_path):
    written = {"if_gain_db": 45.456, "if_hp_mhz": 0.7468, "det_rest_v": -2.2e-3}
    write_parameters(tmp_path / "model_parameters.txt", written)
    assert read_parameters(tmp_path / "model_parameters.txt") == pytest.approx(written)
    assert read_parameters(CASES / "model_parameters.txt")["if_lp_mhz"] == 190.0


def test_bad_parameters_fail(tmp_path):
    with pytest.raises(FitError):
        read_parameters(CASES / "model_parameters_garbled.txt")
    with pytest.raises(FitError):
        read_parameters(CASES / "missing.txt")
    with pytest.raises(FitError):
        write_parameters(tmp_path / "model_parameters.txt", {"if_hp_mhz": float("nan")})
