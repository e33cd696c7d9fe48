# ==============================================================================
# test_lo_tables.py    corner tables from lo_sweep runs
# ==============================================================================

from pathlib import Path

import pytest

from scripts.lo_tables import TableError, read_table, swept_table, write_table

CASES = Path(__file__).resolve().parent / "cases"


def test_small_table_reads_back():
    table = read_table(CASES / "lo_table_small.txt", codes=4)
    assert table == {0: 2100.5, 1: 2210.25, 2: 2330.0, 3: 2415.75}


def test_garbled_table_fails():
    with pytest.raises(TableError):
        read_table(CASES / "lo_table_garbled.txt", codes=4)


@pytest.mark.parametrize("text", ["0 2100\n1 2200\n2 2300\n",            # a code missing
                                  "0 2100\n1 2200\n1 2250\n2 2300\n3 2400\n",
                                  "0 2100\n1 2200\n2 -5\n3 2400\n",
                                  "0 2100\n1 2200\n2 nan\n3 2400\n",
                                  "0 2100\n1 2200\n2 2300\n4 2400\n"])
def test_bad_tables_fail(tmp_path, text):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(TableError):
        read_table(tmp_path / "table.txt", codes=4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "none.txt", codes=4)


def sweep_run(folder, top_printed, post=True):
    folder.mkdir()
    (folder / "lo_table.txt").write_text("0 1500.000\n1 2000.000\n2 2500.000\n3 3000.000\n")
    if post:
        (folder / "post.log").write_text(f"best_error_mhz = 85\nf_code511_mhz = {top_printed}\n")
    return folder


def test_swept_table_and_its_copy(tmp_path):
    table = swept_table(sweep_run(tmp_path / "tt", 3000.4), codes=4)
    write_table(tmp_path / "lo_tt.txt", table, "tt", "run")
    assert (tmp_path / "lo_tt.txt").read_text().startswith("# lo_tt.txt")
    assert read_table(tmp_path / "lo_tt.txt", codes=4) == table


@pytest.mark.parametrize("top, post", [(1500.0, True), (6000.0, True), (3000.0, False)])
def test_unfinished_or_other_run_fails(tmp_path, top, post):
    with pytest.raises(TableError):
        swept_table(sweep_run(tmp_path / "tt", top, post), codes=4)
