"""Known-answer tests of measure/ci_time.py (the CI's summed run time, from the run folders).

The case tests/cases/ci_time/runs.txt is the project's own: five run folders of two sign-off
runs, with each file's modification time set by hand; the tests build them in a temporary folder.
"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "ci_time" / "runs.txt"
sys.path.insert(0, str(ROOT / "measure"))

import ci_time  # noqa: E402

T0 = 1.7e9


def build(tmp_path, lines=None):
    lines = lines if lines is not None else [
        l for l in CASE.read_text().splitlines() if l.strip() and not l.startswith("#")]
    for line in lines:
        root, run, *files = line.split()
        for f in files:
            name, sec = f.split("@")
            p = tmp_path / root / run / name
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("x\n")
            os.utime(p, (T0 + float(sec), T0 + float(sec)))
    return [tmp_path / "salvo", tmp_path / "salvo_core"]


def test_known_answer(tmp_path, capsys):
    roots = build(tmp_path)
    records, total, longest = ci_time.ci_time(roots)
    assert len(records) == 6
    assert total == pytest.approx(615, abs=1e-3)
    assert longest[3] == pytest.approx(250, abs=1e-3)
    assert longest[1] == tmp_path / "salvo" / "spec" / "function" / "sf_cold"
    lengths = {str(r[1].relative_to(tmp_path)): r[3] for r in records}
    # the deck's writing is the start (not cells.spice, written a second before); a later
    # output file (thd_pad.txt after run.log) is the end; a file in a subfolder counts
    assert lengths["salvo/spec/thd/tt_vcm_0.9"] == pytest.approx(100, abs=1e-3)
    assert lengths["salvo/spec/logic/none"] == pytest.approx(40, abs=1e-3)
    # a command bench: from its command line to its last file, its own decks not counted apart
    assert lengths["salvo/spec/model/tt"] == pytest.approx(120, abs=1e-3)
    assert "salvo/spec/model/tt/gm" not in lengths
    assert lengths["salvo/faults/select_same_edge/spec/logic_bench/tt"] == pytest.approx(75, abs=1e-3)
    rc = ci_time.main([str(r) for r in roots])
    out = capsys.readouterr().out
    assert rc == 0
    assert "ci_runs = 6" in out
    assert "ci_run_sum_s = 615" in out
    assert "ci_run_longest_s = 250 (" in out and "function/sf_cold" in out
    assert "bench salvo function: 1 runs, sum 250 s, longest 250 s" in out


def test_longest_in_either_order(tmp_path):
    # the longest is found whichever folder sorts first
    roots = build(tmp_path, ["a spec/b1/tt run.sp@0 run.log@300", "a spec/b2/tt run.sp@0 run.log@200"])
    _, total, longest = ci_time.ci_time([roots[0].parent / "a"])
    assert longest[3] == pytest.approx(300) and total == pytest.approx(500)
    roots = build(tmp_path / "x", ["a spec/b1/tt run.sp@0 run.log@200", "a spec/b2/tt run.sp@0 run.log@300"])
    _, total, longest = ci_time.ci_time([tmp_path / "x" / "a"])
    assert longest[3] == pytest.approx(300) and longest[1].parent.name == "b2"


def test_budgets_printed_not_enforced(tmp_path, capsys):
    # the sum is 615 s and the longest run 250 s: each budget is read on its own side of them
    roots = build(tmp_path)
    args = [str(r) for r in roots]
    assert ci_time.main(args + ["--budget-sum", "5400", "--budget-run", "600"]) == 0
    out = capsys.readouterr().out
    assert "ci_run_sum_budget: 615 s of 5400 s, within" in out
    assert "ci_run_longest_budget: 250 s of 600 s, within" in out
    assert ci_time.main(args + ["--budget-sum", "614", "--budget-run", "249"]) == 0
    out = capsys.readouterr().out
    assert "ci_run_sum_budget: 615 s of 614 s, OVER" in out
    assert "ci_run_longest_budget: 250 s of 249 s, OVER" in out
    assert ci_time.main(args + ["--budget-sum", "615"]) == 0
    assert "615 s of 615 s, within" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    roots = build(tmp_path)
    with pytest.raises(ci_time.CiTimeError):
        ci_time.ci_time(roots + [tmp_path / "salvo_nokit"])
    assert ci_time.main([str(r) for r in roots] + [str(tmp_path / "salvo_nokit")]) == 1


def test_empty_folder_fails(tmp_path):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert ci_time.main([str(tmp_path / "empty")]) == 1


def test_unfinished_command_fails(tmp_path):
    build(tmp_path, ["salvo spec/model/tt command.log.cmd@0 gm/run.sp@1 gm/run.log@2"])
    with pytest.raises(ci_time.CiTimeError, match="command.log"):
        ci_time.ci_time([tmp_path / "salvo"])


def test_unfinished_run_fails(tmp_path):
    # a deck with no log: the run never ended
    build(tmp_path, ["salvo spec/pd/tt run.sp@0 cells.spice@0"])
    with pytest.raises(ci_time.CiTimeError, match="run.log"):
        ci_time.ci_time([tmp_path / "salvo"])
