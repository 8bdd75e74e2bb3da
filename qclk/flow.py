"""Figures of the controller's routed layout, read from the ORFS flow's own reports

The flow (flow/config.mk) writes under WORK_HOME the metrics of each step as
logs/PLATFORM/DESIGN/VARIANT/STEP.json and its reports under reports/...;
flow/final_report.tcl adds 6_qclk_corners.rpt, each corner's worst slack on
the routed design with extracted parasitics and the final antenna check.
A missing report, a missing key or a line that does not parse raises FlowError.
"""

import json
import math
import re
from pathlib import Path

PLATFORM = "asap7"
DESIGN = "qclk_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORNERS_REPORT = "6_qclk_corners.rpt"
# the final metrics' worst slack and the corners' worst may differ by rounding
AGREE_PS = 0.01

UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CORNER_LINE = re.compile(r"corner (\S+) setup_ws (\S+) hold_ws (\S+)")
ANTENNA_LINE = re.compile(r"antenna_violating_nets (\S+)")


class FlowError(RuntimeError):
    pass


def folders(work):
    """(logs, reports) folders of the flow's run under WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "logs" / tail, Path(work) / "reports" / tail


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text()


def read_metrics(path):
    """A step's metrics json as a dict."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not json ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(value, what):
    """A finite float from a report's field."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: '{value}' is not a number") from None
    if not math.isfinite(result):
        raise FlowError(f"{what}: {value} is not finite")
    return result


def count(value, what):
    """A count of violations: a whole number, not negative."""
    result = number(value, what)
    if result < 0 or result != int(result):
        raise FlowError(f"{what}: {value} is not a count")
    return int(result)


def metric(metrics, key, where):
    if key not in metrics:
        raise FlowError(f"{where} has no {key}")
    return metrics[key]


def time_unit(metrics, where):
    """Seconds of the flow's time unit, from its metric such as '1ps'."""
    text = str(metric(metrics, "run__flow__platform__time_units", where)).strip()
    found = re.fullmatch(r"([0-9.eE+-]*)\s*([a-z]+)", text)
    if not found or found[2] not in UNITS:
        raise FlowError(f"{where}: time unit '{text}' not understood")
    scale = number(found[1] or "1", f"{where}: time unit")
    return scale * UNITS[found[2]]


def parse_corners(text, where=CORNERS_REPORT):
    """({corner: (setup_ws, hold_ws)}, antenna nets) from 6_qclk_corners.rpt.

    Every line is a comment, a corner or the antenna count; each corner of
    CORNERS must appear once."""
    corners, antenna = {}, None
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = CORNER_LINE.fullmatch(line)
        if found:
            name = found[1]
            if name in corners:
                raise FlowError(f"{where}:{number_}: corner {name} given twice")
            corners[name] = (number(found[2], f"{where}:{number_}: setup slack"),
                             number(found[3], f"{where}:{number_}: hold slack"))
            continue
        found = ANTENNA_LINE.fullmatch(line)
        if found:
            if antenna is not None:
                raise FlowError(f"{where}:{number_}: antenna count given twice")
            antenna = count(found[1], f"{where}:{number_}: antenna count")
            continue
        raise FlowError(f"{where}:{number_}: line not understood: '{line}'")
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowError(f"{where}: no corner {', '.join(missing)}")
    if antenna is None:
        raise FlowError(f"{where}: no antenna count")
    return corners, antenna


def worst(corners, column):
    """(slack, corner) of the least slack in column 0 (setup) or 1 (hold)."""
    name = min(corners, key=lambda corner: corners[corner][column])
    return corners[name][column], name


def figures(work):
    """The flow bench's figures from a finished run under WORK_HOME.

    setup_slack_ns and hold_slack_ns are the worst over the corners, and must
    agree with the final step's own metrics; violations is the detailed
    router's DRC count plus the final antenna check's violating nets."""
    logs, reports = folders(work)
    floorplan = read_metrics(logs / "2_1_floorplan.json")
    unit_s = time_unit(floorplan, "2_1_floorplan.json")
    unit_ns = unit_s / 1e-9
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    corners, antenna = parse_corners(read_text(reports / CORNERS_REPORT))

    out = {}
    for column, name, key in ((0, "setup", "finish__timing__setup__ws"),
                              (1, "hold", "finish__timing__hold__ws")):
        slack, corner = worst(corners, column)
        whole = number(metric(final, key, "6_report.json"), f"6_report.json {key}")
        if abs(whole - slack) > AGREE_PS * 1e-12 / unit_s:
            raise FlowError(f"worst {name} slack {slack:g} of {CORNERS_REPORT} ({corner}) "
                            f"against {whole:g} in 6_report.json")
        out[f"{name}_slack_ns"] = slack * unit_ns
        out[f"{name}_corner"] = corner
        for each in corners:
            out[f"{name}_slack_{each}_ns"] = corners[each][column] * unit_ns
    drc = count(metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
                "5_2_route.json drc errors")
    out["drc_errors"] = drc
    out["antenna_nets"] = antenna
    out["violations"] = drc + antenna
    out["cells"] = count(metric(final, "finish__design__instance__count__stdcell", "6_report.json"),
                         "6_report.json cell count")
    out["cell_area_um2"] = number(metric(final, "finish__design__instance__area__stdcell", "6_report.json"),
                                  "6_report.json cell area")
    out["die_area_um2"] = number(metric(final, "finish__design__die__area", "6_report.json"),
                                 "6_report.json die area")
    return out
