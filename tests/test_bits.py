# ==============================================================================
# test_bits.py         bit decisions and edge delays
# ==============================================================================

import numpy as np
import pytest

from scripts.bits import bit_errors, bit_line, decoded_bits, edge_delays, recovery_time

PATTERN = [0, 1, 0, 1, 1, 0]
BIT = 500e-9
START = 1e-6


def data_wave(rise_delay, fall_delay, pattern=PATTERN, swing=1.8):
    """Data that follows the pattern with the given edge delays and 1 ns edges."""
    times = np.arange(0, START + len(pattern) * BIT + 100e-9, 0.5e-9)
    values = np.zeros_like(times)
    level = 0
    for index, bit in enumerate(pattern):
        if bit != level:
            delay = rise_delay if bit else fall_delay
            edge = START + index * BIT + delay
            ramp = np.clip((times - edge) / 1e-9, 0, 1)
            values = values + (ramp if bit else -ramp) * swing
            level = bit
    return times, values


def test_clean_data_has_no_errors():
    times, values = data_wave(60e-9, 40e-9)
    assert bit_errors(times, values, PATTERN, START, BIT, 0.9, 200e-9) == [0] * 6


def test_slow_rise_fails_the_lone_one():
    # 400 ns rising delay leaves the isolated 1 only 120 ns wide
    times, values = data_wave(400e-9, 20e-9)
    errors = bit_errors(times, values, PATTERN, START, BIT, 0.9, 200e-9)
    assert errors == [0, 1, 0, 1, 0, 0]


def test_inverted_data_fails_every_bit():
    times, values = data_wave(50e-9, 50e-9)
    errors = bit_errors(times, 1.8 - values, PATTERN, START, BIT, 0.9, 200e-9)
    assert errors == [1] * 6


def test_glitch_inside_the_hold_window():
    times, values = data_wave(50e-9, 50e-9)
    glitch = (times > START + 3 * BIT + 300e-9) & (times < START + 3 * BIT + 302e-9)
    values[glitch] = 0.0
    errors = bit_errors(times, values, PATTERN, START, BIT, 0.9, 200e-9)
    assert errors == [0, 0, 0, 1, 0, 0]


def test_edge_delays_known_answer_both_orders():
    times, values = data_wave(150e-9, 30e-9)
    rising, falling = edge_delays(times, values, PATTERN, START, BIT, 0.9)
    assert rising == pytest.approx([150.5e-9, 150.5e-9], abs=0.2e-9)
    assert falling == pytest.approx([30.5e-9, 30.5e-9], abs=0.2e-9)
    times, values = data_wave(30e-9, 150e-9)
    rising, falling = edge_delays(times, values, PATTERN, START, BIT, 0.9)
    assert max(rising) < 40e-9 and min(falling) > 140e-9


def test_short_waveform_fails():
    times, values = data_wave(50e-9, 50e-9)
    keep = times < START + 2 * BIT
    with pytest.raises(ValueError):
        bit_errors(times[keep], values[keep], PATTERN, START, BIT, 0.9, 200e-9)


def test_hold_window_outside_bit_fails():
    times, values = data_wave(50e-9, 50e-9)
    with pytest.raises(ValueError):
        bit_errors(times, values, PATTERN, START, BIT, 0.9, 600e-9)


# ------------------------------------------------------------------------------
# Decoded bits
# ------------------------------------------------------------------------------

def test_decoded_bits_follow_the_data():
    times, values = data_wave(60e-9, 40e-9)
    assert decoded_bits(times, values, 6, START, BIT, 0.9, 200e-9) == PATTERN
    assert decoded_bits(times, 1.8 - values, 6, START, BIT, 0.9, 200e-9) == [1, 0, 1, 0, 0, 1]


def test_decoded_bits_mark_a_broken_bit():
    times, values = data_wave(50e-9, 50e-9)
    glitch = (times > START + 3 * BIT + 300e-9) & (times < START + 3 * BIT + 302e-9)
    values[glitch] = 0.0
    decoded = decoded_bits(times, values, 6, START, BIT, 0.9, 200e-9)
    assert decoded == [0, 1, 0, None, 1, 0]
    assert bit_line(PATTERN, decoded) == "pattern sent 0 1 0 1 1 0, decoded 0 1 0 x 1 0"


def test_missed_ones_show_as_zeros():
    times, values = data_wave(50e-9, 50e-9, pattern=[0, 0, 0, 0, 0, 0])
    decoded = decoded_bits(times, values, 6, START, BIT, 0.9, 200e-9)
    line = bit_line(PATTERN, decoded)
    assert line == "pattern sent 0 1 0 1 1 0, decoded 0 0 0 0 0 0"
    # a plain line, never read as a figure
    assert "=" not in line


def test_decoded_bits_need_the_whole_pattern():
    times, values = data_wave(50e-9, 50e-9)
    keep = times < START + 5 * BIT
    with pytest.raises(ValueError):
        decoded_bits(times[keep], values[keep], 6, START, BIT, 0.9, 200e-9)


# ------------------------------------------------------------------------------
# Recovery from the LO start
# ------------------------------------------------------------------------------

def start_wave(high_until, second_high=None, until=1e-6):
    """Data high from 50 ns until high_until, with 1 ns edges, and optionally
    a second pulse between the two times of second_high."""
    times = np.arange(0, until + 200e-9, 0.5e-9)
    values = 1.8 * (np.clip((times - 50e-9) / 1e-9, 0, 1) - np.clip((times - high_until) / 1e-9, 0, 1))
    if second_high is not None:
        rise, fall = second_high
        values = values + 1.8 * (np.clip((times - rise) / 1e-9, 0, 1) - np.clip((times - fall) / 1e-9, 0, 1))
    return times, values


def test_recovery_is_the_last_fall():
    times, values = start_wave(400e-9)
    assert recovery_time(times, values, 0.9, 1e-6) == pytest.approx(400.5e-9, abs=0.5e-9)


def test_recovery_takes_the_later_of_two_pulses():
    times, values = start_wave(300e-9, (600e-9, 780e-9))
    assert recovery_time(times, values, 0.9, 1e-6) == pytest.approx(780.5e-9, abs=0.5e-9)


def test_recovery_ignores_a_rise_after_the_start():
    # a fall at 300 ns, then the first '1' of the pattern rising at 1.05 us
    times, values = start_wave(300e-9, (1.05e-6, 1.1e-6), until=1e-6)
    assert recovery_time(times, values, 0.9, 1e-6) == pytest.approx(300.5e-9, abs=0.5e-9)


def test_quiet_start_recovers_at_once():
    times = np.arange(0, 1.2e-6, 0.5e-9)
    assert recovery_time(times, np.zeros_like(times), 0.9, 1e-6) == 0.0


def test_data_still_high_at_the_start_fails():
    times, values = start_wave(1.1e-6)
    with pytest.raises(ValueError):
        recovery_time(times, values, 0.9, 1e-6)


def test_short_record_fails_recovery():
    times, values = start_wave(400e-9, until=0.5e-6)
    with pytest.raises(ValueError):
        recovery_time(times, values, 0.9, 1e-6)
