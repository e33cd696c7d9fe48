# ==============================================================================
# test_model.py        receiver model in Icarus against its own equations
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from scripts.model_fit import (cascade_db, limited_mean, read_columns, read_parameters, stage_magnitude,
                               tone_amplitude, window_mean)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SOURCES = ["model/model_parameters.sv", "model/ifamp_model.sv", "model/envdet_model.sv",
           "model/slicer_model.sv", "benches/model_if_tb.sv"]


def if_path(folder, noise=False):
    binary = folder / f"model_if_{int(noise)}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_if_tb", f"-Pmodel_if_tb.NOISE={int(noise)}",
                    "-o", str(binary)] + [str(ROOT / path) for path in SOURCES], check=True)

    def run(name, peak, tone_mhz, on_ns, full_ns, off_ns, gone_ns, stop_ns, params="model_parameters.txt"):
        arguments = {"params": CASES / params, "peak": peak, "tone_mhz": tone_mhz,
                     "on_ns": on_ns, "full_ns": full_ns, "off_ns": off_ns, "gone_ns": gone_ns,
                     "stop_ns": stop_ns, "record": folder / f"{name}.txt"}
        subprocess.run(["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in arguments.items()],
                       check=True, capture_output=True)
        return read_columns(folder / f"{name}.txt", 5)

    return run


@pytest.fixture(scope="module")
def parameters():
    return read_parameters(CASES / "model_parameters.txt")


@pytest.mark.parametrize("tone_mhz", [5.0, 25.0, 100.0])
def test_gain_follows_the_stage_poles(tmp_path, parameters, tone_mhz):
    data = if_path(tmp_path)("tone", 0.1e-3, tone_mhz, 20, 40, 9000, 9020, 3020)
    frequency = tone_mhz * 1e6
    gain = 20 * np.log10(tone_amplitude(data[:, 0], data[:, 2], frequency, 2e-6, 3e-6)
                         / tone_amplitude(data[:, 0], data[:, 1], frequency, 2e-6, 3e-6))
    expected = cascade_db(frequency, parameters["if_gain_db"], parameters["if_hp_mhz"] * 1e6,
                          parameters["if_lp_mhz"] * 1e6)
    assert gain == pytest.approx(expected, abs=0.05)


def test_burst_steps_the_detector_and_trips_the_slicer(tmp_path, parameters):
    data = if_path(tmp_path)("burst", 10e-3, 25.0, 1000, 1020, 2500, 2520, 3500)
    times, env, bits = data[:, 0], data[:, 3], data[:, 4]
    quiet = window_mean(times, env, 0.6e-6, 0.95e-6)
    carrier = window_mean(times, env, 2.1e-6, 2.45e-6)
    assert quiet == pytest.approx(parameters["det_rest_v"], abs=1e-4)

    # stage 5 limits the sine that the four stages ahead of it pass
    hp_hz, lp_hz = parameters["if_hp_mhz"] * 1e6, parameters["if_lp_mhz"] * 1e6
    load = 1 / np.sqrt(1 + (25e6 / lp_hz) ** 2)
    drive = 10e-3 * 10 ** (parameters["if_gain_db"] / 20) * stage_magnitude(25e6, hp_hz, lp_hz) ** 5 / load
    expected = parameters["det_gain"] * limited_mean(parameters["limit_v"], drive)
    assert carrier - quiet == pytest.approx(expected, rel=0.03)
    assert np.all(bits[(times > 0.5e-6) & (times < 1.0e-6)] == 0)
    assert np.all(bits[(times > 1.3e-6) & (times < 2.5e-6)] == 1)
    assert np.all(bits[times > 3.0e-6] == 0)


def test_input_noise_is_sized_from_its_density(tmp_path, parameters):
    data = if_path(tmp_path, noise=True)("noise", 0.0, 25.0, 20, 40, 9000, 9020, 4020)
    times, output = data[:, 0], data[:, 2]
    measured = np.sqrt(np.mean(output[times > 1e-6] ** 2))

    # density times the squared response, integrated up to the step's Nyquist frequency
    frequency = np.linspace(1e3, 5e9, 2000001)
    response = 10 ** (cascade_db(frequency, parameters["if_gain_db"], parameters["if_hp_mhz"] * 1e6,
                                 parameters["if_lp_mhz"] * 1e6) / 10)
    expected = parameters["if_noise_nv"] * 1e-9 * np.sqrt(np.trapezoid(response, frequency))
    assert measured == pytest.approx(expected, rel=0.06)


@pytest.mark.parametrize("params", ["model_parameters_garbled.txt", "missing.txt"])
def test_bad_parameter_file_stops_the_model(tmp_path, params):
    with pytest.raises(subprocess.CalledProcessError):
        if_path(tmp_path)("tone", 0.1e-3, 25.0, 20, 40, 90, 100, 50, params=params)
