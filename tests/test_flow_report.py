# ==============================================================================
# test_flow_report.py  flow metrics reader
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from scripts.flow_report import FlowReportError, flow_figures

CASE = Path(__file__).resolve().parent / "cases/flow_ok"


def copy_case(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, name, changes):
    path = folder / name
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            metrics.pop(key)
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_answer():
    figures = flow_figures(CASE)
    assert figures["setup_slack_ns"] == pytest.approx(1.875)
    assert figures["hold_slack_ns"] == pytest.approx(0.142)
    assert figures["drc_violations"] == 0
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.610)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.388)


@pytest.mark.parametrize("slow, fast", [(0.4, 0.7), (0.7, 0.4)])
def test_worst_corner_is_picked_either_way(tmp_path, slow, fast):
    folder = copy_case(tmp_path)
    edit(folder, "6_report.json", {
        "finish__timing__hold__ws": 0.9,
        "finish__timing__hold__ws__corner:slow": slow,
        "finish__timing__hold__ws__corner:fast": fast,
        "finish__timing__setup__ws": 5.0,
        "finish__timing__setup__ws__corner:slow": -fast,
        "finish__timing__setup__ws__corner:fast": -slow,
    })
    figures = flow_figures(folder)
    assert figures["hold_slack_ns"] == pytest.approx(0.4)
    assert figures["setup_slack_ns"] == pytest.approx(-0.7)


def test_picoseconds_are_scaled(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder, "2_1_floorplan.json", {"run__flow__platform__time_units": "1ps"})
    assert flow_figures(folder)["setup_slack_ns"] == pytest.approx(1.875e-3)


def test_violations_are_counted(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder, "5_2_route.json", {"detailedroute__route__drc_errors": 3})
    assert flow_figures(folder)["drc_violations"] == 3


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws"),
    ("6_report.json", "finish__timing__hold__ws__corner:fast"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("2_1_floorplan.json", "run__flow__platform__time_units"),
])
def test_missing_key_fails(tmp_path, name, key):
    folder = copy_case(tmp_path)
    edit(folder, name, {key: None})
    with pytest.raises(FlowReportError):
        flow_figures(folder)


@pytest.mark.parametrize("name, key, value", [
    ("6_report.json", "finish__timing__setup__ws", "n/a"),
    ("5_2_route.json", "detailedroute__route__drc_errors", 1.5),
    ("5_2_route.json", "detailedroute__route__drc_errors", -1),
    ("2_1_floorplan.json", "run__flow__platform__time_units", "1fortnight"),
])
def test_bad_value_fails(tmp_path, name, key, value):
    folder = copy_case(tmp_path)
    edit(folder, name, {key: value})
    with pytest.raises(FlowReportError):
        flow_figures(folder)


def test_garbled_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "6_report.json").read_text()
    (folder / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(FlowReportError):
        flow_figures(folder)


def test_missing_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "5_2_route.json").unlink()
    with pytest.raises(FlowReportError):
        flow_figures(folder)
