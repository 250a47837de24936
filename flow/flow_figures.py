"""Sequencer flow figures."""

import math
import os
import re
import sys

CORNERS = ("slow", "fast")
RESULTS = os.path.join("results", "sky130hd", "kulamp_seq", "base")
REPORTS = os.path.join("reports", "sky130hd", "kulamp_seq", "base")
LOGS = os.path.join("logs", "sky130hd", "kulamp_seq", "base")


class FigureError(Exception):
    pass


def read_value(text, key):
    """Return the number on the one line of text that starts with key."""
    lines = [line.split() for line in text.splitlines()]
    found = [words[1:] for words in lines if words[:1] == [key]]
    if len(found) != 1 or len(found[0]) != 1:
        raise FigureError(f"expected one line '{key} NUMBER', found {len(found)}")
    try:
        value = float(found[0][0])
    except ValueError:
        raise FigureError(f"{key} is not a number: {found[0][0]}") from None
    if not math.isfinite(value):
        raise FigureError(f"{key} is not finite: {found[0][0]}")
    return value


def route_violations(report_text, log_text):
    """Count the violations that detailed routing left, agreed by its report and its log."""
    reported = sum(1 for line in report_text.splitlines() if "violation type:" in line)
    logged = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not logged:
        raise FigureError("the detailed routing log gives no violation count")
    if int(logged[-1]) != reported:
        raise FigureError(f"the routing report holds {reported} violations and the log {logged[-1]}")
    return reported


def flow_figures(timing, report_text, log_text):
    """Return the figures from each corner's timing log and the routing report and log."""
    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        raise FigureError(f"no timing at {', '.join(missing)}")
    figures = []
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures.append((f"{kind}_slack_{corner}_ns", read_value(timing[corner], f"{kind}_slack_ns")))
    slow = timing["slow"]
    figures.append(("die_area_um2", read_value(slow, "die_area_um2")))
    figures.append(("core_area_um2", read_value(slow, "core_area_um2")))
    figures.append(("cell_count", read_value(slow, "cell_count")))
    by_name = dict(figures)
    for kind in ("setup", "hold"):
        figures.append((f"{kind}_slack_ns", min(by_name[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)))
    figures.append(("route_violations", route_violations(report_text, log_text)))
    return figures


def read_text(path):
    with open(path) as handle:
        return handle.read()


def main(work):
    try:
        timing = {corner: read_text(os.path.join(work, f"timing_{corner}.log")) for corner in CORNERS}
        report_text = read_text(os.path.join(work, REPORTS, "5_route_drc.rpt"))
        log_text = read_text(os.path.join(work, LOGS, "5_2_route.log"))
        figures = flow_figures(timing, report_text, log_text)
    except (OSError, FigureError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:g}" if name.endswith("_count") or name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
