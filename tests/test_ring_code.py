# ==============================================================================
# test_ring_code.py    ring code search and supply window
# ==============================================================================

import pytest

from scripts import ring_code
from scripts.ring_code import RingError, code_drivers, pushing, supply_window


# ------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------

def test_code_bits_reach_the_right_rails():
    lines = code_drivers(5).splitlines()
    first = {line.split()[0]: line.split()[1] for line in lines if line.split()[0].endswith("a")}
    assert first["Xcode0a"] == "vdd" and first["Xcode2a"] == "vdd"
    assert all(first[f"Xcode{bit}a"] == "0" for bit in (1, 3, 4, 5, 6, 7, 8))


def test_msb_is_bit_8():
    lines = code_drivers(256).splitlines()
    first = {line.split()[0]: line.split()[1] for line in lines if line.split()[0].endswith("a")}
    assert first["Xcode8a"] == "vdd" and first["Xcode0a"] == "0"
    assert "c8 sky130_fd_sc_hd__inv_1" in code_drivers(256)


@pytest.mark.parametrize("code", [-1, 512])
def test_code_out_of_range_fails(code):
    with pytest.raises(RingError):
        code_drivers(code)


# ------------------------------------------------------------------------------
# Pushing and supply window
# ------------------------------------------------------------------------------

def test_pushing_known_slope():
    assert pushing([-20, 0, 20], [2371.0, 2413.0, 2455.0]) == pytest.approx(2.1)
    assert pushing([20, 0, -20], [2455.0, 2413.0, 2371.0]) == pytest.approx(2.1)


def test_supply_window_straight_line():
    rise, fall = supply_window([-20, 0, 20], [2371.0, 2413.0, 2455.0])
    assert rise == pytest.approx(22.0 / 2.1)
    assert fall == pytest.approx(23.0 / 2.1)


def test_supply_window_uses_each_side_and_any_order():
    # 2.5 MHz/mV above the searched supply, 2.15 MHz/mV below it
    expected = (22.0 / 2.5, 23.0 / 2.15)
    assert supply_window([-20, 0, 20], [2370.0, 2413.0, 2463.0]) == pytest.approx(expected)
    assert supply_window([20, -20, 0], [2463.0, 2370.0, 2413.0]) == pytest.approx(expected)


def test_supply_window_beyond_the_points_follows_the_outer_segment():
    # 0.5 MHz/mV: the IF reaches 5 MHz 44 mV up and 50 MHz 46 mV down
    assert supply_window([-20, 0, 20], [2403.0, 2413.0, 2423.0]) == pytest.approx((44.0, 46.0))


@pytest.mark.parametrize("deltas, frequencies", [
    ([-20, 20], [2371.0, 2455.0]),                  # no searched point
    ([-20, 0, 20], [2455.0, 2413.0, 2371.0]),       # LO falls with supply
    ([-20, 0, 20], [2300.0, 2380.0, 2400.0]),       # IF of 60 MHz at the searched code
    ([0], [2413.0]),
])
def test_supply_window_bad_points_fail(deltas, frequencies):
    with pytest.raises(RingError):
        supply_window(deltas, frequencies)


def test_pushing_needs_two_supplies():
    with pytest.raises(RingError):
        pushing([0], [2413.0])


# ------------------------------------------------------------------------------
# Ring run and search
# ------------------------------------------------------------------------------

@pytest.fixture
def corner(monkeypatch):
    for name, value in (("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("PDK_ROOT", "/pdk")):
        monkeypatch.setenv(name, value)


def test_ring_frequency_reads_its_figure(tmp_path, monkeypatch, corner):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        return "t_first = 8.1e-09\nf_mhz = 2413.25\n"

    monkeypatch.setattr(ring_code, "run_ngspice", fake_run)
    assert ring_code.ring_frequency(tmp_path, 114, delta_v=0.02) == pytest.approx(2413.25)
    assert "{vdd + 0.02}" in decks[0] and "=0.91 rise=1" in decks[0]


@pytest.mark.parametrize("log", ["", "f_mhz = nan\n", "f_mhz = -5\n", "f_mhz = 2e3x\n"])
def test_ring_without_a_frequency_fails(tmp_path, monkeypatch, corner, log):
    monkeypatch.setattr(ring_code, "run_ngspice", lambda deck, folder, name: log)
    with pytest.raises(RingError):
        ring_code.ring_frequency(tmp_path, 114)


def test_search_keeps_the_nearest_code(tmp_path, monkeypatch):
    # 1.3 MHz a code from 2264 MHz puts 2415 MHz between codes 116 (2414.8) and 117
    monkeypatch.setattr(ring_code, "ring_frequency", lambda folder, code: 2264.0 + 1.3 * code)
    code, frequency, table = ring_code.nearest_code(tmp_path)
    assert code == 116 and frequency == pytest.approx(2414.8)
    assert len(table) <= 10


def test_search_of_a_falling_ring_misses(tmp_path, monkeypatch):
    # a ring wired with its arrays the wrong way round falls with the code
    monkeypatch.setattr(ring_code, "ring_frequency", lambda folder, code: 2900.0 - 1.3 * code)
    code, frequency, _ = ring_code.nearest_code(tmp_path)
    assert abs(frequency - 2415.0) > 10.0
