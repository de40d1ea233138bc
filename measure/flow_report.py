#!/usr/bin/env python3
"""The flow's figures for salvo_ctrl, read from the reports of one run of flow/run.sh.

    python3 measure/flow_report.py WORK [--corners slow,fast]

WORK is the flow's work folder (flow/run.sh WORK); read from it:
  reports/sky130hd/salvo_ctrl/base/6_corners.rpt  worst slack by path group, setup and hold, at
                                                  each corner (flow/corner_report.tcl, run by the
                                                  flow after its final report)
  logs/sky130hd/salvo_ctrl/base/6_report.json     the final report's worst setup and hold slack
                                                  over all corners (a cross-check)
  logs/sky130hd/salvo_ctrl/base/5_2_route.log     the detailed router's last "Number of
                                                  violations = N"
  logs/sky130hd/salvo_ctrl/base/5_2_route.json    its metric detailedroute__route__drc_errors
  reports/sky130hd/salvo_ctrl/base/5_route_drc.rpt  one "violation type" entry a violation
Prints
  setup_slack_ns = worst setup slack (every path group, the worse corner)
  hold_slack_ns = worst hold slack (every path group, the worse corner)
  route_violations = detailed-routing violations
and exits non-zero if a report is missing, a line is not understood, a corner or a check is
missing, or two reports of the same figure disagree.
"""
import argparse
import json
import math
import os
import re
import sys

STAGE = os.path.join("sky130hd", "salvo_ctrl", "base")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"missing report {path}: {e.strerror}")


def parse_corner_report(text):
    """{(corner, check): {group: slack}} from 6_corners.rpt; check is setup or hold."""
    out = {}
    key = None
    state = "title"
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if state == "title":
            if not line.startswith("salvo_ctrl: worst slack"):
                raise ReportError(f"6_corners.rpt line {n}: no title: {raw!r}")
            state = "between"
            continue
        if not line:
            if state == "rows":
                state = "between"
            elif state not in ("between",):
                raise ReportError(f"6_corners.rpt line {n}: a section breaks off")
            continue
        m = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if m:
            if state not in ("between", "rows"):
                raise ReportError(f"6_corners.rpt line {n}: a section breaks off")
            key = (m.group(1), m.group(2))
            if key in out:
                raise ReportError(f"6_corners.rpt line {n}: corner {key[0]} {key[1]} twice")
            out[key] = {}
            state = "head"
            continue
        if state == "head" and re.fullmatch(r"Group\s+Slack", line):
            state = "dashes"
            continue
        if state == "dashes" and re.fullmatch(r"-+", line):
            state = "rows"
            continue
        m = re.fullmatch(r"(\S+)\s+(" + NUM + r")", line)
        if state == "rows" and m:
            value = float(m.group(2))
            if not math.isfinite(value):
                raise ReportError(f"6_corners.rpt line {n}: {raw!r}")
            out[key][m.group(1)] = value
            continue
        raise ReportError(f"6_corners.rpt line {n}: not understood: {raw!r}")
    if state == "title":
        raise ReportError("6_corners.rpt is empty")
    for (corner, check), groups in out.items():
        if not groups:
            raise ReportError(f"6_corners.rpt: corner {corner} {check} has no path group")
    return out


def worst_slacks(sections, corners):
    """(worst setup, worst hold) over the corners and all path groups; every corner must have
    both checks."""
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for c in corners:
            if (c, check) not in sections:
                raise ReportError(f"6_corners.rpt: no {check} section for corner {c}")
            values.append(min(sections[(c, check)].values()))
        worst[check] = min(values)
    extra = {c for c, _ in sections} - set(corners)
    if extra:
        raise ReportError(f"6_corners.rpt: corners {sorted(extra)} not expected")
    return worst["setup"], worst["hold"]


def metric(text, name, source):
    try:
        d = json.loads(text)
    except ValueError as e:
        raise ReportError(f"{source}: not JSON ({e})")
    if name not in d:
        raise ReportError(f"{source}: no {name}")
    v = d[name]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ReportError(f"{source}: {name} = {v!r} is not a number")
    return float(v)


def route_violations(log_text, json_text, rpt_text):
    """Violations after detailed routing: the log's last count, the metric and the report's
    entries must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("5_2_route.log: no 'Number of violations' line")
    from_log = int(counts[-1])
    from_json = metric(json_text, "detailedroute__route__drc_errors", "5_2_route.json")
    if from_json != int(from_json):
        raise ReportError(f"5_2_route.json: drc_errors {from_json} is not a count")
    entries = sum(1 for line in rpt_text.splitlines() if line.startswith("violation type"))
    if not (from_log == int(from_json) == entries):
        raise ReportError(f"routing violations disagree: log {from_log}, metric {int(from_json)},"
                          f" 5_route_drc.rpt {entries} entries")
    return from_log


def figures(work, corners):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    sections = parse_corner_report(read(os.path.join(reports, "6_corners.rpt")))
    setup, hold = worst_slacks(sections, corners)
    final = read(os.path.join(logs, "6_report.json"))
    # the final report's slacks over all corners (4 digits in 6_corners.rpt)
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        ws = metric(final, name, "6_report.json")
        if abs(ws - value) > 0.0006:
            raise ReportError(f"6_report.json {name} = {ws} against {value} in 6_corners.rpt")
    viol = route_violations(read(os.path.join(logs, "5_2_route.log")),
                            read(os.path.join(logs, "5_2_route.json")),
                            read(os.path.join(reports, "5_route_drc.rpt")))
    return setup, hold, viol


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work")
    ap.add_argument("--corners", default="slow,fast")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    try:
        setup, hold, viol = figures(a.work, corners)
    except ReportError as e:
        print(f"flow_report.py: {e}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {viol}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
