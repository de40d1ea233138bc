#!/usr/bin/env python3
"""Lines where a committed generated file differs from the one just made.

    python3 measure/netlist_diff.py COMMITTED MADE [--name netlist_diff_lines]

Prints "NAME = N": the lines removed from COMMITTED plus the lines added in MADE, by a line diff
(difflib). Exits non-zero if either file is missing or empty.
"""
import argparse
import difflib
import sys


def differing_lines(a_lines, b_lines):
    n = 0
    for op, i1, i2, j1, j2 in difflib.SequenceMatcher(None, a_lines, b_lines, autojunk=False).get_opcodes():
        if op != "equal":
            n += (i2 - i1) + (j2 - j1)
    return n


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("committed")
    ap.add_argument("made")
    ap.add_argument("--name", default="netlist_diff_lines")
    a = ap.parse_args(argv)
    texts = []
    for path in (a.committed, a.made):
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            print(f"netlist_diff.py: {path}: {e.strerror}", file=sys.stderr)
            return 1
        if not text.strip():
            print(f"netlist_diff.py: {path} is empty", file=sys.stderr)
            return 1
        texts.append(text.splitlines())
    print(f"{a.name} = {differing_lines(*texts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
