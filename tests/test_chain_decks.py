# ==============================================================================
# test_chain_decks.py  search and receiver decks hold the same devices
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402

SOURCES = ("v", "b")


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def elements(deck, folder):
    """Element lines of the circuit, with the code file in place, and the
    control section apart."""
    circuit, _, control = deck.partition(".control")
    lines = []
    for line in circuit.splitlines():
        line = line.strip()
        if line.startswith(".include") and line.endswith("code.spice"):
            lines += (folder / "code.spice").read_text().splitlines()
        elif line and line[0] not in "*.":
            lines.append(line)
    return lines[1:], control


def search_deck(folder, code, blocker_dbm=None):
    values, _ = chain.deck_values(folder, code, chain.NOMINAL_LO, -50.0, chain.PATTERN,
                                  blocker_dbm=blocker_dbm, quiet=True)
    return elements(chain.receiver_deck(values, chain.SEARCH), folder)


def listen_deck(folder, code, pattern=chain.PATTERN, noise_figure_db=None, blocker_dbm=None):
    values, _ = chain.deck_values(folder, code, 2413.2, -50.0, pattern, noise_figure_db, blocker_dbm)
    return elements(chain.receiver_deck(values, chain.LISTEN), folder)


def assert_same_devices(search, listen):
    assert [line.split()[0] for line in search] == [line.split()[0] for line in listen]
    for quiet, loud in zip(search, listen):
        if quiet != loud:
            assert quiet[0].lower() in SOURCES, f"{quiet} differs from {loud}"


@pytest.mark.parametrize("options", [
    {},
    {"noise_figure_db": 13.4, "pattern": chain.NOISY},
    {"blocker_dbm": -60.1},
])
def test_search_and_receiver_hold_the_same_devices(tmp_path, options):
    search, search_control = search_deck(tmp_path / "search", 200, options.get("blocker_dbm"))
    listen, listen_control = listen_deck(tmp_path / "listen", 114, **options)
    assert len(listen) > 20
    assert_same_devices(search, listen)
    assert "stop when" in search_control and "wrdata lo_div.txt" in listen_control


def test_carrier_is_off_in_the_search(tmp_path):
    search, _ = search_deck(tmp_path / "search", 114)
    listen, _ = listen_deck(tmp_path / "listen", 114)
    carrier = [line for line in search if line.startswith("Brf")]
    assert len(carrier) == 1 and "V = 0 *" in carrier[0]
    assert [line for line in listen if line.startswith("Brf")] != carrier


def test_both_runs_take_the_same_step(tmp_path):
    values, _ = chain.deck_values(tmp_path, 114, 2413.2, -50.0, chain.PATTERN)
    for control in (chain.SEARCH, chain.LISTEN):
        deck = chain.receiver_deck(values, control)
        assert f"tran {chain.STEP} " in deck and deck.count(f" 0 {chain.STEP}") == 1


def test_an_extra_or_changed_device_is_caught(tmp_path):
    search, _ = search_deck(tmp_path / "search", 114)
    listen, _ = listen_deck(tmp_path / "listen", 114)
    with pytest.raises(AssertionError):
        assert_same_devices(search, listen[:5] + ["Rextra a 0 1k"] + listen[5:])
    with pytest.raises(AssertionError):
        assert_same_devices(search, [line.replace(" 50", " 75") if line.startswith("Rport") else line
                                     for line in listen])


def test_unfilled_template_fails(tmp_path):
    values, _ = chain.deck_values(tmp_path, 114, 2413.2, -50.0, chain.PATTERN)
    del values["KICK"]
    with pytest.raises(chain.SimulationError):
        chain.receiver_deck(values, chain.LISTEN)


def test_search_names_a_stopped_divider(tmp_path, monkeypatch):
    log = ("Error: measure  t_first  when(WHEN) : out of interval\n"
           " meas tran t_first when v(lo_div)=0.81 rise=1 td=6n failed!\n")

    def stopped(deck, folder, name):
        (folder / f"{name}.log").write_text(log)
        raise chain.SimulationError("ngspice failed")

    monkeypatch.setattr(chain, "run_ngspice", stopped)
    with pytest.raises(SystemExit, match="lo_div showed fewer than three rises .* code 384"):
        chain.simulate_code(tmp_path, 384)

    log = "Error: no such vector v(lo_div)\n"
    with pytest.raises(chain.SimulationError):
        chain.simulate_code(tmp_path, 384)
