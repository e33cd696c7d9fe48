# ==============================================================================
# test_records.py      model records' measurements and testbenches
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scripts.records import (RecordError, bisect_level, error_rate, locate, model_lo_mhz, parse_cycles, parse_record,
                             read_table, relative_response, source_peak, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# ------------------------------------------------------------------------------
# Levels and simulator output
# ------------------------------------------------------------------------------


def test_source_peak_of_known_levels():
    assert source_peak(-50.0) == pytest.approx(2.0e-3, rel=1e-6)
    assert source_peak(-44.0) / source_peak(-50.0) == pytest.approx(1.995, rel=1e-3)
    with pytest.raises(RecordError):
        source_peak(float("nan"))


def test_model_lo_rounds_the_half_period():
    # 8000 / 2415.241 = 3.312299 ns runs as 3.312 ns
    assert model_lo_mhz(2415.241) == pytest.approx(2415.459, abs=1e-3)
    assert model_lo_mhz(2000.0) == pytest.approx(2000.0)
    with pytest.raises(RecordError):
        model_lo_mhz(0.0)


def test_record_counts_and_rate():
    record = parse_record((CASES / "record_ok.txt").read_text())
    assert record == {"bits": 100, "ones": 48, "zeros": 52, "one_errors": 2, "zero_errors": 1}
    assert error_rate(record) == pytest.approx(0.03)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_miscounted.txt", "record_cut.txt"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        parse_record((CASES / name).read_text())


def test_empty_or_doubled_record_fails():
    with pytest.raises(RecordError):
        parse_record("")
    line = "RECORD bits=10 ones=5 zeros=5 one_errors=0 zero_errors=0\n"
    with pytest.raises(RecordError):
        parse_record(line + line)


def test_cycles_line():
    assert parse_cycles("x\nCYCLES 10490\nDONE code=1 count=2415 fail=0 measurements=10\n") == 10490
    for text in ["", "CYCLES\n", "CYCLES 1\nCYCLES 2\n"]:
        with pytest.raises(RecordError):
            parse_cycles(text)

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------


def test_locate_needs_exactly_one(tmp_path):
    with pytest.raises(RecordError):
        locate(tmp_path, "lo_table.txt")
    (tmp_path / "a").mkdir()
    (tmp_path / "a/lo_table.txt").write_text("0 1.0\n")
    assert locate(tmp_path, "lo_table.txt") == tmp_path / "a/lo_table.txt"
    (tmp_path / "b").mkdir()
    (tmp_path / "b/lo_table.txt").write_text("0 1.0\n")
    with pytest.raises(RecordError):
        locate(tmp_path, "lo_table.txt")


def test_table_reads():
    assert read_table(CASES / "lo_table_short.txt") == {0: 1497.2, 1: 1501.1, 2: 1505.0}


@pytest.mark.parametrize("name", ["lo_table_word.txt", "lo_table_repeated.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(RecordError):
        read_table(CASES / name)


def test_relative_response_sign_and_size():
    frequency = np.linspace(2.30e9, 2.60e9, 31)
    gain_db = -np.abs(frequency - 2.44e9) / 10e6
    assert relative_response(frequency, gain_db, 2.40e9, 2.44e9) == pytest.approx(-4.0)
    assert relative_response(frequency, gain_db + 7.0, 2.46e9, 2.44e9) == pytest.approx(-2.0)
    assert relative_response(frequency, gain_db, 2.44e9, 2.40e9) == pytest.approx(4.0)
    with pytest.raises(RecordError):
        relative_response(frequency, gain_db, 2.65e9, 2.44e9)
    with pytest.raises(RecordError):
        relative_response(frequency[::-1], gain_db, 2.40e9, 2.44e9)

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------


def test_bisection_finds_a_known_threshold():
    level, evaluations = bisect_level(lambda dbm: dbm >= -42.37, -100.0, 0.0, 0.1)
    assert -42.37 <= level <= -42.27
    assert evaluations == 2 + math.ceil(math.log2(100.0 / 0.1))


def test_bisection_fails_outside_its_bracket():
    with pytest.raises(RecordError):
        bisect_level(lambda dbm: True, -100.0, 0.0, 0.1)
    with pytest.raises(RecordError):
        bisect_level(lambda dbm: False, -100.0, 0.0, 0.1)
    with pytest.raises(RecordError):
        bisect_level(lambda dbm: dbm > -50, 0.0, -100.0, 0.1)


def test_worst_in_both_orders():
    assert worst({"tt": -58.0, "ff_hot": -56.5}) == "ff_hot"
    assert worst({"ff_hot": -56.5, "tt": -58.0}) == "ff_hot"
    assert worst({"tt": -58.0, "ff_hot": -56.5}, higher_is_worse=False) == "tt"
    assert worst({"ff_hot": -56.5, "tt": -58.0}, higher_is_worse=False) == "tt"
    with pytest.raises(RecordError):
        worst({})
    with pytest.raises(RecordError):
        worst({"tt": float("nan"), "ss_cold": -50.0})

# ------------------------------------------------------------------------------
# Testbenches in Icarus
# ------------------------------------------------------------------------------

MODEL = ["model/model_parameters.sv", "model/lo_model.sv", "model/mixer_model.sv", "model/ifamp_model.sv",
         "model/envdet_model.sv", "model/slicer_model.sv", "benches/model_records_tb.sv"]


def prbs15_ones(seed, bits):
    state, ones = seed, 0
    for _ in range(bits):
        out = (state >> 14) & 1
        ones += out
        state = ((state << 1) & 0x7FFF) | (out ^ ((state >> 13) & 1))
    return ones


@pytest.fixture(scope="module")
def records_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    binary = folder / "records.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_records_tb", "-Pmodel_records_tb.NOISE=0", "-o", str(binary)]
                   + [str(ROOT / path) for path in MODEL], check=True)
    (folder / "lo_table.txt").write_text("0 2415.0\n")

    def run(carrier, blocker=0.0, blocker_mhz=2440.0, bits=12, prbs_seed=21845):
        arguments = {"params": CASES / "model_parameters.txt", "table": "lo_table.txt", "code": 0,
                     "carrier": carrier, "rf_mhz": 2440.0, "bits": bits, "prbs_seed": prbs_seed, "bit_ns": 500,
                     "start_ns": 1000, "edge_ns": 10, "hold_ns": 200, "blocker": blocker,
                     "blocker_mhz": blocker_mhz}
        result = subprocess.run(["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in arguments.items()],
                                cwd=folder, capture_output=True, text=True, check=True)
        return parse_record(result.stdout)

    return run


def test_pattern_is_prbs15(records_tb):
    record = records_tb(0.0, bits=12)
    assert record["ones"] == prbs15_ones(21845, 12)
    assert record["one_errors"] == record["ones"] and record["zero_errors"] == 0


def test_strong_carrier_decodes(records_tb):
    record = records_tb(source_peak(-40.0))
    assert record["ones"] > 0 and error_rate(record) == 0


def test_second_carrier_in_band_fills_the_zeros(records_tb):
    quiet = records_tb(0.0, blocker=source_peak(-90.0))
    loud = records_tb(0.0, blocker=source_peak(-40.0))
    assert quiet["zero_errors"] == 0
    assert loud["zero_errors"] == loud["zeros"] > 0


def test_missing_plusargs_stop_the_testbench(tmp_path):
    binary = tmp_path / "records.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_records_tb", "-o", str(binary)]
                   + [str(ROOT / path) for path in MODEL], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / 'model_parameters.txt'}"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "ERROR" in result.stdout
    with pytest.raises(RecordError):
        parse_record(result.stdout)


def test_search_takes_ten_measurements_of_reference_cycles(tmp_path):
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "search_tb", "-o", str(binary)]
                   + [str(ROOT / path) for path in ("rtl/lo_cal.sv", "model/lo_model.sv", "benches/search_tb.sv")],
                   check=True)
    (tmp_path / "lo_table.txt").write_text("".join(f"{code} {1800.0 + 3.0 * code:.1f}\n" for code in range(512)))
    result = subprocess.run(["vvp", "-n", str(binary), "+table=lo_table.txt"], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    # ten rounds of settle, window, drain and decision
    assert abs(parse_cycles(result.stdout) - 10 * (16 + 1024 + 8 + 1)) <= 1


def test_verilator_draws_match_icarus(tmp_path):
    from scripts.model_records import VERILATOR

    source = str(CASES / "draws_tb.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "draws_tb", "-o", str(tmp_path / "draws.vvp"), source], check=True)
    icarus = subprocess.run(["vvp", "-n", str(tmp_path / "draws.vvp")], capture_output=True, text=True,
                            check=True).stdout
    subprocess.run(VERILATOR + ["--top-module", "draws_tb", "--Mdir", str(tmp_path / "verilator"), "-o", "draws",
                                source], cwd=tmp_path, capture_output=True, check=True)
    verilator = subprocess.run([str(tmp_path / "verilator/draws")], capture_output=True, text=True,
                               check=True).stdout
    draws = [line for line in icarus.splitlines() if line.startswith("DRAW")]
    assert len(draws) == 4 and len(set(draws)) == 4
    assert [line for line in verilator.splitlines() if line.startswith("DRAW")] == draws
