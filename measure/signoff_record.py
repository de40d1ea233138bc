#!/usr/bin/env python3
"""Reads the records of `signoff sim` runs kept for a document, and the configuration rows.

A record is four files in one folder, all with the stem NAME (e.g. mux.ss_hot):

    NAME.cmd   the command that was run, one line
    NAME.out   what it printed on stdout
    NAME.err   what it printed on stderr (empty for a sound run)
    NAME.rc    one line: EXIT SECONDS FINISHED (exit status, wall seconds, UTC ISO time)

`signoff sim` prints three kinds of line, and this module accepts no other:

    BENCH POINT[ mismatch]: name=number, name=number, ...     the run's figures
                                                              (after 30: "and N more")
    BENCH POINT[ mismatch]: FAULT; see LOG                    a run that gave no figures
    row NAME, STATUS: VALUE UNIT (LIMITS) at WHERE[; N values from A to B[, K outside]]
    row NAME, not measured: FAULT
    Not a sign-off. Schematic of CELLS; runs in FOLDER

or, for a run that could not start, the one line "SIGNOFF ERROR: WHY". STATUS is "met",
"missed" or "measured", with " on the schematic" when the cells are schematics. A figure
printed as name=none (not a number) or name=A..B(sigma S) (a spread of samples) is kept as
printed.

Anything else on stdout is a garbled record and raises RecordError: a record that cannot be
read is never taken as a pass. A record that reads well but shows a fault, a row not measured,
a message on stderr, no closing line, or an exit status that does not follow from its rows, is
an error run (Run.errors says why), never a pass either.
"""

import math
import os
import re
import tomllib
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)$")
ROW_TEXT = re.compile(r"^(?P<value>%s)(?: (?P<unit>[^()]+?))? \((?P<limits>[^()]*)\) at (?P<where>.+?)"
                      r"(?:; (?P<count>\d+) values from (?P<lo>%s) to (?P<hi>%s)"
                      r"(?:, (?P<outside>\d+) outside)?)?$" % (NUMBER, NUMBER, NUMBER))
CLOSING = re.compile(r"^Not a sign-off\. (?P<text>.+)$")
START_ERROR = re.compile(r"^SIGNOFF ERROR: (?P<text>.+)$")
GROUP_LINE = re.compile(r"^(?P<bench>\w[\w+-]*) (?P<point>[^:]+?)(?P<mismatch> mismatch)?: (?P<summary>.+)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>none|%s|%s\.\.%s(?:\(sigma %s\))?)$"
                    % (NUMBER, NUMBER, NUMBER, NUMBER))
MORE = re.compile(r"^(?P<last>.+) and (?P<count>\d+) more$")
RC_LINE = re.compile(r"^(?P<exit>\d+) (?P<seconds>\d+(?:\.\d+)?) (?P<finished>\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ)$")
STATUS_WORDS = ("met", "missed", "measured", "not measured")


class RecordError(ValueError):
    """A record or configuration that cannot be read."""


@dataclass
class Row:
    name: str
    status: str                  # met, missed, measured, not measured
    schematic: bool              # " on the schematic" was printed
    text: str                    # all that followed the colon, as printed
    value: float = None
    unit: str = ""
    limits: str = ""
    where: str = ""
    count: int = 1               # values behind the row (samples, conditions)
    lo: float = None
    hi: float = None
    outside: int = 0

    @property
    def printed_status(self):
        return self.status + " on the schematic" * self.schematic


@dataclass
class Group:
    bench: str
    point: str
    mismatch: bool
    summary: str                 # as printed
    figures: dict = None         # name -> printed value; None for a fault
    more: int = 0                # figures that signoff did not name ("and N more")


@dataclass
class Run:
    name: str
    command: str
    exit: int
    seconds: float
    finished: str
    groups: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    closing: str = ""
    start_error: str = ""
    stderr: str = ""
    errors: list = field(default_factory=list)     # why this run is an error run

    @property
    def netlist(self):
        """What signoff's closing line says was simulated from a schematic, as it says it
        ('schematic of salvo_bias, salvo_pad'): the listed blocks not named there were simulated
        from their extracted layout; a bench's own included schematics are not named."""
        first = self.closing.split(";")[0].strip()
        return (first[:1].lower() + first[1:]) or "unknown"


def parse_row(line, where="row"):
    """One 'row NAME, STATUS: ...' line as a Row; RecordError if it does not read."""
    m = ROW_LINE.match(line)
    if not m:
        raise RecordError("%s: not a row line: %r" % (where, line))
    row = Row(name=m["name"], status=m["status"], schematic=bool(m["schematic"]), text=m["text"])
    if row.status == "not measured":
        return row
    t = ROW_TEXT.match(row.text)
    if not t:
        raise RecordError("%s: row %s: cannot read %r as VALUE UNIT (LIMITS) at WHERE"
                          % (where, row.name, row.text))
    row.value = _finite(t["value"], where)
    row.unit = (t["unit"] or "").strip()
    row.limits = t["limits"]
    row.where = t["where"]
    if t["count"]:
        row.count = int(t["count"])
        row.lo, row.hi = _finite(t["lo"], where), _finite(t["hi"], where)
        row.outside = int(t["outside"] or 0)
        shown = float("%.5g" % row.value)       # signoff prints the spread to 5 digits
        if row.count < 2 or row.outside > row.count or not row.lo <= shown <= row.hi:
            raise RecordError("%s: row %s: the spread %r does not hold its worst value"
                              % (where, row.name, row.text))
    return row


def _finite(word, where):
    value = float(word)
    if not math.isfinite(value):
        raise RecordError("%s: value %r is not finite" % (where, word))
    return value


def parse_group(line, where="line"):
    """One 'BENCH POINT: ...' line as a Group; a summary that is not a list of figures is a fault."""
    m = GROUP_LINE.match(line)
    if not m:
        raise RecordError("%s: not a figures line: %r" % (where, line))
    group = Group(bench=m["bench"], point=m["point"], mismatch=bool(m["mismatch"]), summary=m["summary"])
    items = m["summary"].split(", ")
    more = MORE.match(items[-1])
    if more:                     # signoff names the first 30 figures, then "and N more"
        items[-1] = more["last"]
        group.more = int(more["count"])
    matched = [FIGURE.match(item) for item in items]
    if all(matched):
        group.figures = {one["name"]: one["value"] for one in matched}
        if len(group.figures) != len(items):
            raise RecordError("%s: a figure printed twice in %r" % (where, line))
    else:
        group.more = 0
    return group


def parse_stdout(text, name="record"):
    """The printed lines of one run: (groups, rows, closing, start_error).

    Raises RecordError on any line that is none of the known kinds (a garbled record), on a
    row printed twice, and on lines after the closing one."""
    groups, rows, closing, start_error = [], [], "", ""
    for n, line in enumerate(text.splitlines(), start=1):
        where = "%s:%d" % (name, n)
        if not line.strip():
            continue
        if closing or start_error:
            raise RecordError("%s: a line after the run's last line: %r" % (where, line))
        if line.startswith("row "):
            row = parse_row(line, where)
            if row.name in [one.name for one in rows]:
                raise RecordError("%s: row %s printed twice" % (where, row.name))
            rows.append(row)
        elif CLOSING.match(line):
            closing = CLOSING.match(line)["text"]
        elif START_ERROR.match(line):
            start_error = START_ERROR.match(line)["text"]
        elif rows:
            raise RecordError("%s: a figures line after the rows: %r" % (where, line))
        else:
            groups.append(parse_group(line, where))
    return groups, rows, closing, start_error


def read_text(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except FileNotFoundError:
        raise RecordError("%s: no such file" % path)
    except (OSError, UnicodeDecodeError) as e:
        raise RecordError("%s: cannot read: %s" % (path, e))


def read_run(folder, name, stretch=()):
    """The record NAME in folder as a Run, with Run.errors filled in.

    stretch: names of rows that gate nothing (their misses do not set signoff's exit status)."""
    base = os.path.join(folder, name)
    command = read_text(base + ".cmd").strip()
    if not command or "\n" in command:
        raise RecordError("%s.cmd: expected the command on one line" % base)
    rc_text = read_text(base + ".rc").strip()
    m = RC_LINE.match(rc_text)
    if not m:
        raise RecordError("%s.rc: expected 'EXIT SECONDS FINISHED', read %r" % (base, rc_text))
    run = Run(name=name, command=command, exit=int(m["exit"]), seconds=float(m["seconds"]),
              finished=m["finished"], stderr=read_text(base + ".err").strip())
    run.groups, run.rows, run.closing, run.start_error = parse_stdout(read_text(base + ".out"), base + ".out")
    run.errors = judge_record(run, stretch)
    return run


def judge_record(run, stretch=()):
    """Why a well-read run is still an error run: [] for a run that ran to its end."""
    errors = []
    if run.start_error:
        errors.append("signoff could not start: " + run.start_error)
    for group in run.groups:
        if group.figures is None:
            errors.append("%s %s: %s" % (group.bench, group.point, group.summary))
        elif "none" in group.figures.values():
            errors.append("%s %s: no number for %s" % (group.bench, group.point, ", ".join(
                key for key, value in group.figures.items() if value == "none")))
    for row in run.rows:
        if row.status == "not measured":
            errors.append("row %s not measured: %s" % (row.name, row.text))
    if run.stderr:
        errors.append("stderr: " + run.stderr.splitlines()[0])
    if not run.start_error and not run.closing:
        errors.append("no closing line: the run did not end")
    if not run.start_error and not run.groups:
        errors.append("no figures line")
    binding_miss = any(row.status == "missed" and row.name not in stretch for row in run.rows)
    expected = 1 if (errors or binding_miss) else 0
    if (run.exit != 0) != bool(expected):
        errors.append("exit status %d, where the printed lines give %s" % (
            run.exit, "a failure" if expected else "none"))
    return errors


def load_config(path, root=".", _seen=None):
    """A signoff configuration with its includes merged: lists add up, as in signoff.

    Include paths are relative to root, the project's root (signoff runs from there).
    Returns a dict; RecordError on a missing or unreadable file or an include loop."""
    seen = _seen or set()
    real = os.path.realpath(path)
    if real in seen:
        raise RecordError("%s: includes itself" % path)
    seen.add(real)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise RecordError("%s: no such file" % path)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise RecordError("%s: cannot read: %s" % (path, e))
    includes = data.pop("include", [])
    merged = {}
    for one in [includes] if isinstance(includes, str) else includes:
        _merge(merged, load_config(os.path.join(root, one), root, seen))
    _merge(merged, data)
    return merged


def _merge(into, more):
    for key, value in more.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value


def stretch_rows(config):
    return {row["name"] for row in config.get("spec", []) if row.get("stretch")}


def row_corners(config):
    """name -> the corners a row names for itself (rows held at fewer corners, such as tt)."""
    return {row["name"]: list(row["corners"]) for row in config.get("spec", []) if row.get("corners")}


def corners(config):
    """name -> corner dict, in the configuration's order."""
    return {corner["name"]: corner for corner in config.get("corner", [])}


def describe_corner(corner):
    """'ss, 1.71 V, 85 C, passives high' for a [[corner]] entry."""
    words = [corner["process"], "%g V" % corner["vdd"], "%g C" % corner["temp"]]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    words.append("passives %s" % res if res == cap else "res %s, cap %s" % (res, cap))
    return ", ".join(words)


def cell(text):
    """Text for a markdown table cell."""
    return text.replace("|", r"\|").replace("\n", " ")
