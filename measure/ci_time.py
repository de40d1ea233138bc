"""CI time: the sum of the run folders' lengths of sign-off runs, and the longest run.

    python3 measure/ci_time.py build/signoff/salvo build/signoff/salvo_core [--budget-sum 5400]
        [--budget-run 600]

Each run of a bench is a folder under a sign-off run's folder (spec/BENCH/RUN/ and the faults'
reruns alike) that holds its deck (run.sp, with its log run.log) or, for a command bench, its
command line (command.log.cmd, with its log command.log). A run's length is the time from its
deck's or command line's writing (modification time) to the modification time of the last file
written in its folder, subfolders included; the decks that a command bench writes and runs in
its own folder's subfolders (the model bench) are part of its run, not runs of their own. The sum over all runs of all the given sign-off folders is the
CI's work in seconds of one core (each run is one ngspice process on one thread).

Printed:
    ci_runs = N                    the number of runs found
    ci_run_sum_s = S               the sum of their lengths
    ci_run_longest_s = L           the longest, followed by its folder
    and, for each bench, its runs' sum and longest ("bench BENCH: N runs, sum S s, longest L s").

    ci_run_sum_budget: S s of B s, within|OVER      with --budget-sum (printed, not a gate)
    ci_run_longest_budget: L s of B s, within|OVER  with --budget-run

Exit 1 when a given folder is missing or holds no run, or when a run folder has no log (run.log
or command.log: a run that never ended). The budgets are printed against, never enforced: a
run's seconds follow the machine's load, and CI gates on counts and figures.
"""

import argparse
import sys
from pathlib import Path

DECK, DECK_LOG = "run.sp", "run.log"
COMMAND, COMMAND_LOG = "command.log.cmd", "command.log"


class CiTimeError(Exception):
    pass


def run_length(folder):
    """Length in seconds of the run in `folder`: last file's mtime less the deck's."""
    folder = Path(folder)
    if (folder / COMMAND).is_file():
        start_file, log = folder / COMMAND, COMMAND_LOG
    elif (folder / DECK).is_file():
        start_file, log = folder / DECK, DECK_LOG
    else:
        raise CiTimeError("%s: neither %s nor %s" % (folder, DECK, COMMAND))
    if not (folder / log).is_file():
        raise CiTimeError("%s: no %s (the run never ended)" % (folder, log))
    start = start_file.stat().st_mtime
    end = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    if end < start:
        raise CiTimeError("%s: last file older than the deck" % folder)
    return end - start


def find_runs(root):
    """Every run folder under one sign-off run's folder: those that hold a deck or a command."""
    root = Path(root)
    if not root.is_dir():
        raise CiTimeError("%s: no such sign-off run folder" % root)
    found = {p.parent for name in (DECK, COMMAND) for p in root.rglob(name)}
    commands = {r for r in found if (r / COMMAND).is_file()}
    # a deck inside a command run's folder is that command's work
    runs = sorted(r for r in found if not any(c in r.parents for c in commands))
    if not runs:
        raise CiTimeError("%s: no run folder (no %s or %s)" % (root, DECK, COMMAND))
    return runs


def bench_of(root, run):
    """The bench's name: the folder above the run, under spec/ or a fault's folder."""
    rel = Path(run).relative_to(root).parts
    if len(rel) >= 3 and rel[0] == "spec":
        return rel[1]
    return "/".join(rel[:-1]) or rel[0]


def ci_time(roots):
    """Returns (records, total, longest) with records as (root, run, bench, seconds)."""
    records = []
    for root in roots:
        for run in find_runs(root):
            records.append((Path(root), run, bench_of(root, run), run_length(run)))
    total = sum(r[3] for r in records)
    longest = max(records, key=lambda r: r[3])
    return records, total, longest


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("roots", nargs="+", help="sign-off run folders (build/signoff/NAME)")
    ap.add_argument("--budget-sum", type=float, default=None, help="budget of the sum, s")
    ap.add_argument("--budget-run", type=float, default=None, help="budget of one run, s")
    args = ap.parse_args(argv)
    try:
        records, total, longest = ci_time(args.roots)
    except CiTimeError as e:
        print("error: ci_time: %s" % e, file=sys.stderr)
        return 1
    benches = {}
    for root, run, bench, sec in records:
        key = "%s %s" % (root.name, bench)
        benches.setdefault(key, []).append(sec)
    for key in sorted(benches):
        secs = benches[key]
        print("bench %s: %d runs, sum %.0f s, longest %.0f s" % (key, len(secs), sum(secs), max(secs)))
    print("ci_runs = %d" % len(records))
    print("ci_run_sum_s = %.0f" % total)
    print("ci_run_longest_s = %.0f (%s)" % (longest[3], longest[1]))
    # the budgets are printed against, not enforced: a run's seconds follow the machine's load
    if args.budget_sum is not None:
        print("ci_run_sum_budget: %.0f s of %.0f s, %s" % (total, args.budget_sum,
              "within" if total <= args.budget_sum else "OVER"))
    if args.budget_run is not None:
        print("ci_run_longest_budget: %.0f s of %.0f s, %s" % (longest[3], args.budget_run,
              "within" if longest[3] <= args.budget_run else "OVER"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
