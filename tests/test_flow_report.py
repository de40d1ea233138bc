"""Known-answer tests of measure/flow_report.py (the flow bench's slacks and routing violations)
and measure/netlist_diff.py (lines where the committed netlist differs from the one made)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "measure"))

import flow_report as fr  # noqa: E402
import netlist_diff as nd  # noqa: E402

STAGE = ("sky130hd", "salvo_ctrl", "base")


def work_tree(tmp_path, corners, report, route_log, route_json, drc):
    """A flow work folder as flow/run.sh leaves it, from the case files (None: left out)."""
    reports = tmp_path.joinpath("reports", *STAGE)
    logs = tmp_path.joinpath("logs", *STAGE)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for src, dst in ((corners, reports / "6_corners.rpt"), (report, logs / "6_report.json"),
                     (route_log, logs / "5_2_route.log"), (route_json, logs / "5_2_route.json"),
                     (drc, reports / "5_route_drc.rpt")):
        if src is not None:
            shutil.copy(CASES / src, dst)
    return tmp_path


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "flow_report.py"), *map(str, args)],
                          capture_output=True, text=True)


# --- the corner report ------------------------------------------------------------------------

def test_corner_report_values():
    s = fr.parse_corner_report((CASES / "corners_a.rpt").read_text())
    assert s[("slow", "setup")] == {"asynchronous": 17.7424, "clk": 12.3112}
    assert s[("fast", "hold")] == {"asynchronous": 0.1977, "clk": 0.0842}
    assert len(s) == 4


def test_worst_setup_at_slow_hold_at_fast():
    # case a: setup worst at the slow corner (12.3112 against 14.6059), hold worst at the fast
    # one (0.0842 against 0.8175)
    s = fr.parse_corner_report((CASES / "corners_a.rpt").read_text())
    assert fr.worst_slacks(s, ["slow", "fast"]) == (12.3112, 0.0842)
    assert fr.worst_slacks(s, ["fast", "slow"]) == (12.3112, 0.0842)


def test_worst_setup_at_fast_hold_at_slow_negative():
    # case b, the other order and negative: setup worst at the fast corner (-0.25 against 3.2),
    # hold worst at the slow corner in the asynchronous group (-0.04 against 0.09 and 0.15)
    s = fr.parse_corner_report((CASES / "corners_b.rpt").read_text())
    assert fr.worst_slacks(s, ["slow", "fast"]) == (-0.25, -0.04)
    assert fr.worst_slacks(s, ["fast", "slow"]) == (-0.25, -0.04)


def test_garbled_slack_fails():
    with pytest.raises(fr.ReportError, match="not understood"):
        fr.parse_corner_report((CASES / "corners_garbled.rpt").read_text())


def test_missing_corner_section_fails():
    s = fr.parse_corner_report((CASES / "corners_no_fast_hold.rpt").read_text())
    with pytest.raises(fr.ReportError, match="no hold section for corner fast"):
        fr.worst_slacks(s, ["slow", "fast"])


def test_unexpected_corner_fails():
    s = fr.parse_corner_report((CASES / "corners_a.rpt").read_text())
    with pytest.raises(fr.ReportError, match="not expected"):
        fr.worst_slacks(s, ["slow"])


def test_empty_report_fails():
    with pytest.raises(fr.ReportError):
        fr.parse_corner_report("")


# --- routing violations -----------------------------------------------------------------------

def test_route_violations_last_iteration():
    # the log's last count (0), not the first (4)
    n = fr.route_violations((CASES / "route_a.log").read_text(), (CASES / "route_a.json").read_text(),
                            (CASES / "drc_a.rpt").read_text())
    assert n == 0


def test_route_violations_three():
    n = fr.route_violations((CASES / "route_b.log").read_text(), (CASES / "route_b.json").read_text(),
                            (CASES / "drc_b.rpt").read_text())
    assert n == 3


def test_route_violations_disagree_fails():
    with pytest.raises(fr.ReportError, match="disagree"):
        fr.route_violations((CASES / "route_b.log").read_text(),
                            (CASES / "route_b_disagree.json").read_text(),
                            (CASES / "drc_b.rpt").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(fr.ReportError, match="Number of violations"):
        fr.route_violations("[INFO DRT-0198] Complete detail routing.\n",
                            (CASES / "route_a.json").read_text(), "")


# --- the whole script on a work folder --------------------------------------------------------

def test_script_case_a(tmp_path):
    w = work_tree(tmp_path, "corners_a.rpt", "report_a.json", "route_a.log", "route_a.json", "drc_a.rpt")
    r = run_script(w)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["setup_slack_ns = 12.3112", "hold_slack_ns = 0.0842",
                                     "route_violations = 0"]


def test_script_case_b(tmp_path):
    w = work_tree(tmp_path, "corners_b.rpt", "report_b.json", "route_b.log", "route_b.json", "drc_b.rpt")
    r = run_script(w)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["setup_slack_ns = -0.2500", "hold_slack_ns = -0.0400",
                                     "route_violations = 3"]


def test_script_final_report_disagrees(tmp_path):
    # case b's corners against case a's final report: the cross-check fails
    w = work_tree(tmp_path, "corners_b.rpt", "report_a.json", "route_b.log", "route_b.json", "drc_b.rpt")
    r = run_script(w)
    assert r.returncode != 0
    assert "6_report.json" in r.stderr
    assert r.stdout == ""


@pytest.mark.parametrize("missing", ["corners", "report", "route_log", "route_json", "drc"])
def test_script_missing_report_fails(tmp_path, missing):
    files = dict(corners="corners_a.rpt", report="report_a.json", route_log="route_a.log",
                 route_json="route_a.json", drc="drc_a.rpt")
    files[missing] = None
    w = work_tree(tmp_path, **files)
    r = run_script(w)
    assert r.returncode != 0
    assert "missing report" in r.stderr
    assert r.stdout == ""


def test_script_garbled_fails(tmp_path):
    w = work_tree(tmp_path, "corners_garbled.rpt", "report_a.json", "route_a.log", "route_a.json", "drc_a.rpt")
    r = run_script(w)
    assert r.returncode != 0
    assert r.stdout == ""


# --- netlist_diff -------------------------------------------------------------------------------

def test_netlist_diff_counts():
    a = (CASES / "netlist_a.txt").read_text().splitlines()
    b = (CASES / "netlist_b.txt").read_text().splitlines()
    # one line changed (one removed, one added) and one added
    assert nd.differing_lines(a, b) == 3
    assert nd.differing_lines(b, a) == 3
    assert nd.differing_lines(a, a) == 0


def test_netlist_diff_script(tmp_path):
    script = ROOT / "measure" / "netlist_diff.py"
    r = subprocess.run([sys.executable, str(script), CASES / "netlist_a.txt", CASES / "netlist_b.txt"],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout == "netlist_diff_lines = 3\n"
    r = subprocess.run([sys.executable, str(script), CASES / "netlist_a.txt", tmp_path / "none.sp"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""
    (tmp_path / "empty.sp").write_text("")
    r = subprocess.run([sys.executable, str(script), CASES / "netlist_a.txt", tmp_path / "empty.sp"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""
