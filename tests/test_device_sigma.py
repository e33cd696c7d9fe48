# ==============================================================================
# test_device_sigma.py tests of the kit mismatch table
# ==============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import device_sigma  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Kit formula
# ------------------------------------------------------------------------------

def test_minimum_nfet_is_four_times_pelgrom():
    # 3.356/sqrt(0.063) * 1.4187 * 1.5483 * 1.8879
    assert device_sigma.sigma_mv("nfet", 0.42, 0.15) == pytest.approx(55.45, abs=0.05)


def test_long_nfet_near_pelgrom():
    # 3.356/sqrt(2) * 1.056 * 1.0875 * 1.027
    assert device_sigma.sigma_mv("nfet", 2.0, 1.0) == pytest.approx(2.798, abs=0.005)


def test_pfet_unscaled():
    assert device_sigma.sigma_mv("pfet", 1.0, 1.0) == pytest.approx(5.856, abs=0.001)
    assert device_sigma.sigma_mv("pfet", 4.0, 4.0) == pytest.approx(1.464, abs=0.001)


def test_width_and_length_not_swapped():
    assert device_sigma.sigma_mv("nfet", 0.42, 1.0) != pytest.approx(device_sigma.sigma_mv("nfet", 1.0, 0.42), rel=0.02)


def test_mult_draws_apart():
    assert device_sigma.sigma_mv("pfet", 1.0, 1.0, mult=4) == pytest.approx(5.856 / 2, abs=0.001)


def test_bad_sizes_fail():
    with pytest.raises(device_sigma.NetlistError):
        device_sigma.sigma_mv("nfet", 0.0, 0.15)
    with pytest.raises(device_sigma.NetlistError):
        device_sigma.sigma_mv("hvnfet", 1.0, 1.0)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_flattens_parameters_and_continuations():
    rows = device_sigma.table([os.path.join(CASES, "sigma_cells.spice")])
    sizes = {row["path"]: (row["kind"], row["w"], row["l"]) for row in rows}
    assert sizes == {"XS1.XMP": ("pfet", 0.84, 0.15), "XS1.XMN": ("nfet", 0.42, 0.15),
                     "XS2.XMP": ("pfet", 4.0, 0.15), "XS2.XMN": ("nfet", 2.0, 0.15),
                     "XML": ("nfet", 2.0, 1.0)}
    sigma = {row["path"]: row["sigma_mv"] for row in rows}
    assert sigma["XS1.XMN"] == pytest.approx(55.45, abs=0.05)
    assert sigma["XML"] == pytest.approx(2.798, abs=0.005)


def test_missing_length_fails():
    with pytest.raises(device_sigma.NetlistError, match="without l"):
        device_sigma.table([os.path.join(CASES, "sigma_garbled.spice")])


def test_unknown_subcircuit_fails():
    with pytest.raises(device_sigma.NetlistError, match="unknown subcircuit"):
        device_sigma.table([os.path.join(CASES, "sigma_unknown.spice")])


def test_missing_file_fails():
    assert device_sigma.main([os.path.join(CASES, "no_such.spice")]) == 1
