# ==============================================================================
# test_lo_div.py       LO frequency from the prescaler output
# ==============================================================================

import numpy as np
import pytest

from pathlib import Path

from scripts.lo_div import lo_frequency_file, lo_frequency_mhz, rising_edges

CASES  = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8
BEGIN  = 300e-9
END    = 3320e-9


def divided(f_lo_hz, stop=3400e-9, duty=0.5, step=20e-12, phase=0.3):
    """Divided LO with 50 ps edges, sampled on an uneven grid."""
    rng = np.random.default_rng(7)
    times = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step)) * step)
    position = (times * f_lo_hz / 16 + phase) % 1.0
    period = 16 / f_lo_hz
    edge = 50e-12 / period
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((position - duty) / edge, 0, 1)
    return times, SUPPLY * (rise - fall)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_frequency():
    times, values = divided(2413.16e6)
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) == pytest.approx(2413.16, abs=0.02)


def test_duty_does_not_move_the_frequency():
    # only rising edges count, so a short high time reads the same
    times, values = divided(2300e6, duty=0.2)
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) == pytest.approx(2300.0, abs=0.02)


def test_inverted_output_counts_its_own_rising_edges():
    times, values = divided(2400e6, duty=0.25)
    edges = rising_edges(times, values, SUPPLY / 2, 0.18)
    inverted = rising_edges(times, SUPPLY - values, SUPPLY / 2, 0.18)
    # rising edges of the inverse are the falling edges, a quarter period later
    assert inverted[0] - edges[0] == pytest.approx(0.25 * 16 / 2400e6, abs=60e-12)


def test_ratio_scales_the_result():
    times, values = divided(2420e6)
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END, ratio=8) == pytest.approx(1210.0, abs=0.02)


def test_ringing_at_the_threshold_counts_once():
    times, values = divided(2400e6)
    edges = rising_edges(times, values, SUPPLY / 2, 0.18)
    # a dip to just under the threshold right after each rising edge
    ringing = values.copy()
    for edge in edges:
        near = (times > edge + 100e-12) & (times < edge + 140e-12)
        ringing[near] = SUPPLY / 2 - 0.05
    assert len(rising_edges(times, ringing, SUPPLY / 2, 0.18)) == len(edges)
    assert lo_frequency_mhz(times, ringing, SUPPLY, BEGIN, END) == pytest.approx(2400.0, abs=0.02)


# ------------------------------------------------------------------------------
# A stopped or faltering divider
# ------------------------------------------------------------------------------

def test_divider_that_stops_reads_zero():
    times, values = divided(2400e6)
    values[times > 2000e-9] = 0.0
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) == 0.0


def test_divider_that_starts_late_reads_zero():
    times, values = divided(2400e6)
    values[times < 1000e-9] = SUPPLY
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) == 0.0


def test_still_divider_reads_zero():
    times = np.linspace(0, 3400e-9, 1000)
    assert lo_frequency_mhz(times, np.full_like(times, SUPPLY), SUPPLY, BEGIN, END) == 0.0
    assert lo_frequency_mhz(times, np.zeros_like(times), SUPPLY, BEGIN, END) == 0.0


def test_two_edges_are_too_few():
    times = np.linspace(0, 3400e-9, 10000)
    values = np.where((times % 1500e-9) > 750e-9, SUPPLY, 0.0)
    assert len(rising_edges(times, values, SUPPLY / 2, 0.18)) == 2
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) == 0.0


def test_short_swing_is_not_counted():
    # a divider output that never falls through the band is stopped
    times, values = divided(2400e6)
    weak = SUPPLY / 2 - 0.1 + 0.3 * values / SUPPLY
    assert lo_frequency_mhz(times, weak, SUPPLY, BEGIN, END) == 0.0


def test_skipped_periods_lower_the_frequency():
    times, values = divided(2400e6)
    edges = rising_edges(times, values, SUPPLY / 2, 0.18)
    # one pulse in five missing, as a divide by 32 would leave
    for first, second in zip(edges[2::5], edges[3::5]):
        values[(times > first - 10e-12) & (times < second - 10e-12)] = 0.0
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, END) < 2000.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_record_short_of_the_window_fails():
    times, values = divided(2400e6, stop=2000e-9)
    with pytest.raises(ValueError):
        lo_frequency_mhz(times, values, SUPPLY, BEGIN, END)


def test_record_ending_a_rounding_error_short_is_read():
    times, values = divided(2400e6, stop=3320.0e-9 + 1e-12)
    times, values = times[times <= 3.32e-6], values[times <= 3.32e-6]
    times[-1] = 3.32e-6
    end = 3320.0 * 1e-9
    assert times[-1] < end
    assert lo_frequency_mhz(times, values, SUPPLY, BEGIN, end) == pytest.approx(2400.0, abs=0.02)


def test_unordered_or_nan_record_fails():
    times, values = divided(2400e6)
    with pytest.raises(ValueError):
        lo_frequency_mhz(times[::-1], values, SUPPLY, BEGIN, END)
    values[500] = np.nan
    with pytest.raises(ValueError):
        lo_frequency_mhz(times, values, SUPPLY, BEGIN, END)


def test_repeated_time_stamps_are_read():
    # a breakpoint written twice, as ngspice does under a noise source
    times, values = divided(2410e6)
    twice = np.sort(np.concatenate((np.arange(1, 3001, 7), np.arange(1, 3001, 7))))
    repeated_times = np.insert(times, twice, times[twice])
    repeated_values = np.insert(values, twice, values[twice])
    assert np.sum(np.diff(repeated_times) == 0) > 400
    assert lo_frequency_mhz(repeated_times, repeated_values, SUPPLY, BEGIN, END) == pytest.approx(2410.0, abs=0.02)


def test_time_stepping_back_fails():
    times, values = divided(2410e6)
    times[1000], times[1001] = times[1001], times[1000]
    with pytest.raises(ValueError):
        lo_frequency_mhz(times, values, SUPPLY, BEGIN, END)


def test_file_known_answer(tmp_path):
    times, values = divided(2410e6)
    path = tmp_path / "lo_div.txt"
    np.savetxt(path, np.column_stack((times, values)))
    assert lo_frequency_file(path, SUPPLY, BEGIN, END) == pytest.approx(2410.0, abs=0.02)


def test_garbled_cut_or_missing_file_fails():
    for name in ("wave_garbled.txt", "lo_div_cut.txt", "no_such_lo_div.txt"):
        with pytest.raises(ValueError):
            lo_frequency_file(CASES / name, SUPPLY, BEGIN, END)
