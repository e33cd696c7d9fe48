# ==============================================================================
# test_lo_swing.py     LO tap levels and duty cycle
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from scripts.lo_swing import SwingError, read_taps, tap_figures, worst

CASES = Path(__file__).resolve().parent / "cases"


def trapezoid(times, frequency, duty, low, high, edge):
    """Periodic trapezoid starting low, rising at the start of each period,
    with linear edges of the given length centred on the crossings."""
    period = 1 / frequency
    phase = np.mod(times, period)
    up = np.clip((phase + edge / 2) / edge, 0, 1)
    down = np.clip((phase - duty * period + edge / 2) / edge, 0, 1)
    wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return low + (high - low) * np.clip(up - down + wrap, 0, 1)


def test_trapezoid_known_answer():
    times = np.arange(0.3e-9, 15e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.30, 0.1, 1.7, 60e-12)
    figures = tap_figures(times, wave, 1.8)
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.1)
    assert figures["high_frac"] == pytest.approx(1.7 / 1.8, abs=1e-3)
    assert figures["low_frac"] == pytest.approx(0.1 / 1.8, abs=1e-3)
    assert figures["f_mhz"] == pytest.approx(2400, rel=1e-3)


def test_duty_is_read_at_half_the_supply():
    # A swing centred 0.1 V below vdd/2 crosses it 4.29 ps late on each
    # 60 ps edge of 1.4 V, which shortens the 30% pulse by 2.06 points.
    times = np.arange(0.3e-9, 15e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.30, 0.1, 1.5, 60e-12)
    assert tap_figures(times, wave, 1.8)["duty_pct"] == pytest.approx(27.94, abs=0.05)


def test_long_high_time_reads_above_half():
    times = np.arange(0.3e-9, 15e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.62, 0.0, 1.62, 40e-12)
    assert tap_figures(times, wave, 1.62)["duty_pct"] == pytest.approx(62.0, abs=0.2)


def test_one_short_peak_sets_the_high_level():
    times = np.arange(0.3e-9, 15e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.5, 0.05, 1.7, 60e-12)
    period = 1 / 2.4e9
    dip = (times > 10 * period) & (times < 11 * period)
    wave[dip] = np.minimum(wave[dip], 1.2)
    rise = (times > 6 * period) & (times < 7 * period)
    wave[rise] = np.maximum(wave[rise], 0.3)
    figures = tap_figures(times, wave, 1.8)
    assert figures["high_frac"] == pytest.approx(1.2 / 1.8, abs=1e-3)
    assert figures["low_frac"] == pytest.approx(0.3 / 1.8, abs=1e-3)


def test_too_few_periods_fail():
    times = np.arange(0.3e-9, 5e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.5, 0.0, 1.8, 60e-12)
    with pytest.raises(SwingError):
        tap_figures(times, wave, 1.8)


def test_stuck_tap_fails():
    times = np.arange(0, 15e-9, 2e-12)
    with pytest.raises(SwingError):
        tap_figures(times, np.full_like(times, 1.7), 1.8)


def test_glitch_through_half_fails():
    times = np.arange(0.3e-9, 15e-9, 2e-12)
    wave = trapezoid(times, 2.4e9, 0.5, 0.0, 1.8, 60e-12)
    period = 1 / 2.4e9
    wave[(times > 8.2 * period) & (times < 8.25 * period)] = 0.2
    with pytest.raises(SwingError):
        tap_figures(times, wave, 1.8)


def test_worst_over_taps_in_both_orders():
    first = {"high_frac": 0.97, "low_frac": 0.02, "duty_pct": 44.0}
    second = {"high_frac": 0.91, "low_frac": 0.08, "duty_pct": 57.0}
    expected = {"lo_high_frac": 0.91, "lo_low_frac": 0.08, "lo_duty_min_pct": 44.0, "lo_duty_max_pct": 57.0}
    assert worst({"lo_p": first, "lo_n": second}) == expected
    assert worst({"lo_p": second, "lo_n": first}) == expected
    with pytest.raises(SwingError):
        worst({})


def test_reads_wrdata_columns(tmp_path):
    times = np.arange(0, 10) * 1e-11
    data = np.column_stack([times, times * 1e9, times, -times * 1e9])
    path = tmp_path / "taps.txt"
    np.savetxt(path, data)
    read_times, taps = read_taps(path, ["lo_p", "lo_n"])
    assert read_times == pytest.approx(times)
    assert taps["lo_p"][3] == pytest.approx(0.03)
    assert taps["lo_n"][3] == pytest.approx(-0.03)


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(SwingError):
        read_taps(tmp_path / "none.txt", ["lo_p"])
    with pytest.raises(SwingError):
        read_taps(CASES / "lo_swing_garbled.txt", ["lo_p", "lo_n"])
    with pytest.raises(SwingError):
        read_taps(CASES / "lo_swing_short.txt", ["lo_p", "lo_n", "lo_clk"])
