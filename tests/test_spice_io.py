# ==============================================================================
# test_spice_io.py     figures, waveform files and deck templates
# ==============================================================================

from pathlib import Path

import pytest

from scripts.spice_io import SimulationError, fill_template, parse_figures, read_wrdata, with_corner

CASES = Path(__file__).parent / "cases"


def test_figures_known_answer():
    log = "noise\nf_mhz = 2415.25\n  idd_ma = 1.3e+00 \nbad = x\nnote: a = 3 b\n"
    assert parse_figures(log) == {"f_mhz": 2415.25, "idd_ma": 1.3}


def test_waveform_reads_columns():
    data = read_wrdata(CASES / "wave_ok.txt")
    assert data.shape == (3, 2) and data[2, 1] == 1.0


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_unordered.txt", "missing.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / name)


def test_template_fills_and_refuses_leftovers(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include __HEADER__\ntran __STEP__ 1n\n")
    assert fill_template(template, {"HEADER": "h.spice", "STEP": "1p"}) == "title\n.include h.spice\ntran 1p 1n\n"
    with pytest.raises(SimulationError):
        fill_template(template, {"HEADER": "h.spice"})


def test_corner_includes_follow_the_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\nV1 a 0 1\n.end\n")
    text = with_corner(deck, "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[:3] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice"]
