# ==============================================================================
# test_datasheet_table.py   electrical table from a sign-off run
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from scripts.datasheet_table import (BEGIN, END, RunError, collect, main, read_config, read_table,
                                     read_values, replace_section, typical, worst)

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"


@pytest.fixture
def config_rows():
    return read_config("datasheet_config.toml", CASES)


@pytest.fixture
def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


# ------------------------------------------------------------------------------
# Worst and typical
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[("tt", 44.1), ("ss_cold", 42.0)], [("ss_cold", 42.0), ("tt", 44.1)]])
def test_worst_of_a_minimum_is_the_least(values):
    assert worst(values, minimum=40) == ("ss_cold", 42.0)


@pytest.mark.parametrize("values", [[("tt", 33.1), ("ss_hot", 34.4)], [("ss_hot", 34.4), ("tt", 33.1)]])
def test_worst_of_a_maximum_is_the_greatest(values):
    assert worst(values, maximum=80) == ("ss_hot", 34.4)


@pytest.mark.parametrize("values", [[("a", 16.05), ("b", 15.98)], [("b", 15.98), ("a", 16.05)]])
def test_worst_of_a_window_is_nearest_a_limit(values):
    assert worst(values, minimum=15.9, maximum=16.1) == ("a", 16.05)


def test_worst_of_a_negative_maximum():
    assert worst([("tt", -12.5), ("ss_cold", -11.9)], maximum=-10) == ("ss_cold", -11.9)


def test_typical_skips_samples_and_other_corners():
    values = [("tt sample 1", 9.0), ("tt", 4.0), ("ff_hot", 7.0), ("tt prf_dbm=-55", 5.0)]
    assert typical(values, maximum=10) == 5.0
    assert typical([("tt sample 1", 9.0)], maximum=10) is None


def test_worst_needs_values_and_a_limit():
    with pytest.raises(RunError):
        worst([], maximum=1)
    with pytest.raises(RunError):
        worst([("tt", 1.0)])


# ------------------------------------------------------------------------------
# Known answer from the case folder
# ------------------------------------------------------------------------------

def test_case_run_known_answer(config_rows):
    records = {record["name"]: record for record in collect(RUN, config_rows)}
    assert list(records) == ["if_gain", "prescaler_divide", "if_offset", "model_gain", "input_cap"]

    gain = records["if_gain"]
    assert (gain["worst"], gain["where"], gain["typical"]) == (42.01123, "ss_cold", 44.06396)
    assert gain["view"] == "ifamp extracted" and gain["locked"] and gain["status"] == "met"
    assert gain["about"] == "least differential gain of the IF amplifier from 5 to 50 MHz"

    ratio = records["prescaler_divide"]
    assert (ratio["worst"], ratio["where"], ratio["typical"]) == (16.05, "tt fin_ghz=2.3", 16.05)
    assert ratio["view"] == "schematic"

    offset = records["if_offset"]
    assert (offset["worst"], offset["where"], offset["typical"]) == (12.0, "tt sample 2", None)

    model = records["model_gain"]
    assert model["status"] == "not measured" and model["worst"] is None and model["view"] == ""

    cap = records["input_cap"]
    assert cap["status"] == "missed" and not cap["locked"] and cap["worst"] == 81.5


def test_main_rewrites_only_the_marked_section(tmp_path):
    datasheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "datasheet_doc.md", datasheet)
    main([str(RUN), "--label", "the case run of commit 1a2b3c4", "--config", "datasheet_config.toml", "--root", str(CASES),
          "--datasheet", str(datasheet)])
    text = datasheet.read_text()
    rows = {" ".join(line.split()) for line in text.splitlines()}
    assert text.startswith("# Sheet\n\nText before.\n\n" + BEGIN)
    assert text.endswith(END + "\n\nText after.\n")
    assert "old table" not in text
    assert "written by the case run of commit 1a2b3c4." in text and str(RUN) not in text
    assert "| if_gain | Least differential gain of the IF amplifier from 5 to 50 MHz | at least 40 | " \
           "42.011 | 44.064 | dB | ss_cold | ifamp extracted | ifamp_ac | met |" in rows
    assert "| input_cap | Input_cap | at most 80 | 81.5 | 33.1 | fF | ss_cold | schematic | rf_input | missed |" in rows
    assert "| model_gain | Model's IF gain less the transistors' | at most 1 | | | dB | | | model | " \
           "not measured |" in rows


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(run_copy, config_rows, name):
    (run_copy / "spec" / name).unlink()
    with pytest.raises(RunError):
        collect(run_copy, config_rows)


def test_missing_netlist_fails(run_copy, config_rows):
    shutil.rmtree(run_copy / "spec" / "rf_input")
    with pytest.raises(RunError):
        collect(run_copy, config_rows)


@pytest.mark.parametrize("old, new", [
    ("44.06396", "44.0x"),
    ("if_gain,tt,44.06396,dB,schematic", "if_gain,tt,44.06396"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist"),
    ("if_gain,ss_cold,42.01123", "if_gain,ss_cold,nan"),
    ("if_gain,ss_cold,42.01123", "if_gain_typo,ss_cold,42.01123"),
])
def test_garbled_values_fail(run_copy, config_rows, old, new):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(RunError):
        collect(run_copy, config_rows)


@pytest.mark.parametrize("old, new", [
    ("| at least 40 | 42.011 |", "| at least 40 | 42.011 | extra |"),
    ("| at least 40 | 42.011 |", "| at least 41 | 42.011 |"),
    ("| at least 40 | 42.011 |", "| at least 40 | 44.064 |"),
    ("met on the schematic |\n| prescaler", "passed |\n| prescaler"),
    ("least differential gain", "largest differential gain"),
    ("|---|---|", "|xxx|---|"),
])
def test_garbled_table_fails(run_copy, config_rows, old, new):
    path = run_copy / "spec" / "table.md"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RunError):
        collect(run_copy, config_rows)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Status |\n")
    with pytest.raises(RunError):
        read_table(path)
    with pytest.raises(RunError):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["no markers\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n"])
def test_markers_must_pair(text):
    with pytest.raises(RunError):
        replace_section(text, "table")


def test_run_needs_a_label(tmp_path):
    with pytest.raises(SystemExit):
        main([str(RUN), "--label", " ", "--datasheet", str(tmp_path / "sheet.md")])


def test_label_names_a_commit(tmp_path):
    datasheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "datasheet_doc.md", datasheet)
    with pytest.raises(SystemExit):
        main([str(RUN), "--label", "the last CI run", "--datasheet", str(datasheet)])
    assert datasheet.read_text() == (CASES / "datasheet_doc.md").read_text()
