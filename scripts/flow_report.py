# ==============================================================================
# flow_report.py       slack and violation figures from the flow's metrics
# ==============================================================================

import json
import math
from pathlib import Path

UNITS_KEY = "run__flow__platform__time_units"
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY  = "finish__timing__hold__ws"
DRC_KEY   = "detailedroute__route__drc_errors"
CORNERS   = ("slow", "fast")

NS_PER_UNIT = {"1ns": 1.0, "1ps": 1e-3, "1us": 1e3}


class FlowReportError(RuntimeError):
    pass


def read_metrics(path):
    """One stage's metrics as a dictionary; a missing or unreadable file fails."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path}: no such report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: report holds no metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is not a number ({value!r})")
    return float(value)


def time_scale(metrics, path):
    """Nanoseconds per unit of the flow's reported times."""
    units = metrics.get(UNITS_KEY)
    if units not in NS_PER_UNIT:
        raise FlowReportError(f"{path}: time unit {units!r} is not known")
    return NS_PER_UNIT[units]


def corner_slacks(metrics, key, corners, path):
    """Each corner's worst slack, as written into the final metrics under KEY__corner:NAME."""
    return {corner: number(metrics, f"{key}__corner:{corner}", path) for corner in corners}


def worst_slack(metrics, key, corners, path):
    """Worst of the flow's own figure and every corner's; each must be present."""
    return min([number(metrics, key, path)] + list(corner_slacks(metrics, key, corners, path).values()))


def flow_figures(log_folder, corners=CORNERS):
    """setup_slack_ns, hold_slack_ns, drc_violations and each corner's slacks of one flow run."""
    folder  = Path(log_folder)
    units   = folder / "2_1_floorplan.json"
    final   = folder / "6_report.json"
    route   = folder / "5_2_route.json"
    scale   = time_scale(read_metrics(units), units)
    metrics = read_metrics(final)
    routed  = read_metrics(route)

    violations = number(routed, DRC_KEY, route)
    if violations < 0 or violations != int(violations):
        raise FlowReportError(f"{route}: {DRC_KEY} is not a count ({violations})")

    figures = {
        "setup_slack_ns": worst_slack(metrics, SETUP_KEY, corners, final) * scale,
        "hold_slack_ns":  worst_slack(metrics, HOLD_KEY, corners, final) * scale,
        "drc_violations": int(violations),
    }
    for corner, slack in corner_slacks(metrics, SETUP_KEY, corners, final).items():
        figures[f"setup_slack_{corner}_ns"] = slack * scale
    for corner, slack in corner_slacks(metrics, HOLD_KEY, corners, final).items():
        figures[f"hold_slack_{corner}_ns"] = slack * scale
    return figures
