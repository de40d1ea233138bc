#!/usr/bin/env python3
"""The SALVO datasheet, written from a sign-off run's records.

    python3 measure/datasheet.py [--run build/signoff/salvo] [--core-run build/signoff/salvo_core]
                                 [--out doc/datasheet.md] [--made-by "make datasheet"]

Reads, from the project's root:
  - signoff/salvo.toml and signoff/salvo_core.toml with their included limits (tomllib): corners,
    rows, benches;
  - RUN/spec/values.csv (each row's figure at each corner, common mode and sample) and
    RUN/spec/table.md (signoff's status of each row), for both configurations;
  - the benches' run folders RUN/spec/BENCH/CORNER[_vcm_X][_sample_N]/: the log (run.log for a
    deck, command.log for a command bench) with the "name = number" lines the bench printed, the
    netlist of the cells (cells.spice, which names the extracted core), and the curves that the
    decks write with wrdata (gm_cm.txt, ac_pad.txt, noise_pad.txt, slew_mid.txt, thd_pad.txt);
  - signoff/pending, for what the run does not hold yet.
Writes OUT (markdown) and beside it datasheet_gm.png, datasheet_ac.png, datasheet_noise.png,
datasheet_step.png and datasheet_thd.png (100 dpi).

Every figure names its run (the configuration, the bench, the corners, the date of the run's logs)
and its view (extracted core, schematic, model, RTL or routed netlist). A section whose bench is
in the configuration must have its records: a missing or garbled file, a row without a value, a
log without figures, a curve with a wrong header ends the script with exit 1 and the reason on
stderr, and nothing is written. A section whose bench is not in the configuration (a part not
built yet) must stand in signoff/pending, whose reason the datasheet prints.
"""

import argparse
import csv
import datetime
import itertools
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd as thd_measure  # noqa: E402

DPI = 100
PLOT_SIZE = (6.4, 3.6)          # inches: 640 x 360 pixels at DPI
TYPICAL = "tt"
THD_F0 = 100e3                  # the thd bench's sine and its post script's window
THD_PERIODS = 1
THD_HARMONICS = 9
THD_FLOOR_DBC = -130            # the THD plot's lower edge
PLOT_VCM = "0.9"                # common mode of the ac, noise and thd curves
STEP_RISE_US = 34.5             # the slew bench's mid-rail steps (VDD/2 - 0.25 V -> VDD/2 + 0.25 V and back)
STEP_FALL_US = 37.0
STEP_BEFORE_US = 0.05           # the step plot's window about each step
STEP_AFTER_US = 0.4


class DatasheetError(ValueError):
    """A record that the datasheet cannot be written from."""


# --- records ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    """One line of values.csv: a row's figure at one corner, point and sample."""
    row: str
    corner: str
    at: tuple           # ((key, value text), ...) in the order printed, e.g. (("vcm", "0.9"),)
    sample: int         # mismatch sample number, 0 for nominal matching
    stat: str           # a statistic over samples ("3sigma of 30 samples"), "" for none
    value: float
    unit: str


_STAT_RE = re.compile(r"^(\S+), (\S+ of \d+ samples)$")
_AT_RE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def parse_where(text):
    """Splits values.csv's "where" field: "tt", "tt vcm=0.9", "sf_cold sample 3",
    "tt, 3sigma of 30 samples". Returns (corner, at, sample, stat)."""
    text = text.strip()
    m = _STAT_RE.match(text)
    if m:
        return m.group(1), (), 0, m.group(2)
    words = text.split()
    if not words or not re.match(r"^[A-Za-z_]\w*$", words[0]):
        raise DatasheetError("where %r: no corner" % text)
    corner, rest, at, sample = words[0], words[1:], [], 0
    while rest:
        if rest[0] == "sample" and len(rest) >= 2 and rest[1].isdigit() and int(rest[1]) > 0:
            if sample:
                raise DatasheetError("where %r: two sample numbers" % text)
            sample = int(rest[1])
            rest = rest[2:]
            continue
        m = _AT_RE.match(rest[0])
        if not m:
            raise DatasheetError("where %r: cannot read %r" % (text, rest[0]))
        _number(m.group(2), "where %r" % text)
        at.append((m.group(1), m.group(2)))
        rest = rest[1:]
    return corner, tuple(at), sample, ""


def _number(text, what):
    try:
        x = float(text)
    except ValueError:
        raise DatasheetError("%s: %r is not a number" % (what, text))
    if not math.isfinite(x):
        raise DatasheetError("%s: %r is not finite" % (what, text))
    return x


def _read_text(path):
    try:
        with open(path, "r", encoding="utf-8") as f:
            return f.read()
    except FileNotFoundError:
        raise DatasheetError("%s: no such file" % path)
    except (OSError, UnicodeDecodeError) as e:
        raise DatasheetError("%s: cannot read: %s" % (path, e))


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """values.csv as a list of Value. Fails on a missing file, a header other than signoff's, a
    line of the wrong width, an unreadable where field or a value that is not a finite number."""
    text = _read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError("%s: header is not %s" % (path, ",".join(VALUES_HEADER)))
    out = []
    for n, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(VALUES_HEADER):
            raise DatasheetError("%s:%d: %d fields, expected %d" % (path, n, len(r), len(VALUES_HEADER)))
        try:
            corner, at, sample, stat = parse_where(r[1])
        except DatasheetError as e:
            raise DatasheetError("%s:%d: %s" % (path, n, e))
        value = _number(r[2], "%s:%d" % (path, n))
        out.append(Value(r[0], corner, at, sample, stat, value, r[3]))
    if not out:
        raise DatasheetError("%s: no values" % path)
    return out


def read_status(path):
    """signoff's table.md: {row's about text: status}. Fails on a missing file or a table row
    of the wrong width."""
    text = _read_text(path)
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise DatasheetError("%s: no table of rows" % path)
    width = len(lines[0].strip().strip("|").split("|"))
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != width:
            raise DatasheetError("%s: a table row of %d cells, expected %d: %r"
                                 % (path, len(cells), width, ln[:80]))
        out[cells[0]] = cells[-1]
    return out


_FIGURE_RE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def read_figures(path):
    """The "name = number" lines that a bench printed ("echo" and print lines; ngspice's own
    measure lines, "name<spaces>=  value", are not figures here). Fails on a missing file, a
    figure that is not a finite number, a name printed twice with two values, or no figure."""
    text = _read_text(path)
    out = {}
    for n, line in enumerate(text.splitlines(), start=1):
        m = _FIGURE_RE.match(line)
        if not m:
            continue
        x = _number(m.group(2), "%s:%d: %s" % (path, n, m.group(1)))
        if m.group(1) in out and out[m.group(1)] != x:
            raise DatasheetError("%s:%d: %s printed twice (%g, %g)"
                                 % (path, n, m.group(1), out[m.group(1)], x))
        out[m.group(1)] = x
    if not out:
        raise DatasheetError("%s: no figure printed" % path)
    return out


def read_columns(path, names, min_rows=2):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of exactly `names`,
    then rows of as many numbers. Returns an array of shape (rows, len(names))."""
    text = _read_text(path)
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise DatasheetError("%s: empty file" % path)
    header = lines[0].split()
    if header != list(names):
        raise DatasheetError("%s:1: columns %s, expected %s" % (path, header, list(names)))
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise DatasheetError("%s:%d: %d numbers, expected %d" % (path, n, len(words), len(names)))
        rows.append([_number(w, "%s:%d" % (path, n)) for w in words])
    if len(rows) < min_rows:
        raise DatasheetError("%s: %d rows, expected at least %d" % (path, len(rows), min_rows))
    return np.array(rows, dtype=float)


def run_log(folder):
    """The log of one run: run.log (a deck) or command.log (a command bench)."""
    for name in ("run.log", "command.log"):
        p = os.path.join(folder, name)
        if os.path.isfile(p):
            return p
    raise DatasheetError("%s: no run.log or command.log (the run is missing)" % folder)


def run_time(folder):
    """When the run ended: its log's modification time, UTC."""
    return datetime.datetime.fromtimestamp(os.path.getmtime(run_log(folder)), datetime.timezone.utc)


def read_pending(path):
    """signoff/pending: {key: reason}; comment and blank lines skipped."""
    out = {}
    for line in _read_text(path).splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, reason = s.partition(" ")
        out[key] = reason.strip()
    return out


def load_config(path):
    """A signoff configuration with its includes: lists add up, the including file's last."""
    try:
        with open(path, "rb") as f:
            conf = tomllib.load(f)
    except FileNotFoundError:
        raise DatasheetError("%s: no such file" % path)
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError("%s: %s" % (path, e))
    inc = conf.pop("include", [])
    out = {}
    for p in [inc] if isinstance(inc, str) else inc:
        for k, v in load_config(p).items():
            out[k] = out.get(k, []) + v if isinstance(v, list) else v
    for k, v in conf.items():
        out[k] = out.get(k, []) + v if isinstance(v, list) else v
    return out


def run_kind(run_dir):
    """How a run's records were made: ("signoff run", its verdict) for a whole run, which leaves
    report.json, or ("signoff sim", "") for a bench run, which does not."""
    p = os.path.join(run_dir, "report.json")
    if not os.path.exists(p):
        return "signoff sim", ""
    try:
        verdict = json.loads(_read_text(p))["verdict"]
    except (ValueError, KeyError, TypeError) as e:
        raise DatasheetError("%s: no verdict: %s" % (p, e))
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError("%s: no verdict" % p)
    return "signoff run", verdict


def span(pairs):
    """(lowest, its label, highest, its label) of (value, label) pairs; the first on a tie."""
    pairs = list(pairs)
    if not pairs:
        raise DatasheetError("no values to take a range of")
    lo = hi = pairs[0]
    for p in pairs[1:]:
        if p[0] < lo[0]:
            lo = p
        if p[0] > hi[0]:
            hi = p
    return lo[0], lo[1], hi[0], hi[1]


def run_folder(corner, at=(), sample=0):
    """signoff's name of a run folder: CORNER, CORNER_vcm_0.9, CORNER_sample_3."""
    name = corner + "".join("_%s_%s" % kv for kv in at)
    return name + ("_sample_%d" % sample if sample else "")


# --- views -----------------------------------------------------------------------------------

VIEW_EXTRACTED = "extracted core"
VIEW_SCHEMATIC = "schematic"
# benches whose figure is not that of the netlists they hold, or that hold no netlist
VIEW_OF_BENCH = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "flow": "routed netlist (OpenROAD flow)",
    "biasloop": "schematic (salvo_bias; the port around it holds the extracted core)",
}
VIEWS = [
    (VIEW_EXTRACTED, "salvo_core from its extracted layout (Magic, capacitance), with the "
                     "schematics of the blocks around it (salvo_mux, salvo_bias, salvo_pad and, "
                     "in the top cell, salvo_ctrl as the kit's cells)"),
    (VIEW_SCHEMATIC, "schematics only: the gm bench holds the core's three stages, salvo_bias "
                     "and salvo_pad as schematics, the mux bench salvo_mux"),
    (VIEW_OF_BENCH["biasloop"], "the bias block's local loop: salvo_bias is a schematic; the "
                                "port around it is as in the other benches"),
    ("model", "model/salvo_buf.va (Verilog-A, OpenVAF) in the core's place, fitted at that "
              "corner from the transistor runs of the model bench"),
    (VIEW_OF_BENCH["logic"], "the control logic's RTL in Icarus, no corner"),
    (VIEW_OF_BENCH["flow"], "the control logic as routed by the kit's stock OpenROAD flow "
                            "(sky130hd), timed at the slow and fast Liberty corners"),
]


def bench_view(bench, folder):
    """The view of a bench's figures in one run folder (which must hold the run's log): a fixed
    view for the benches of VIEW_OF_BENCH, else "extracted core" when the run's cells.spice holds
    the extracted salvo_core, "schematic" when it does not."""
    run_log(folder)
    if bench in VIEW_OF_BENCH:
        return VIEW_OF_BENCH[bench]
    text = _read_text(os.path.join(folder, "cells.spice"))
    if re.search(r"^\*\s*salvo_core, extracted", text, re.M):
        return VIEW_EXTRACTED
    return VIEW_SCHEMATIC


# --- curves ----------------------------------------------------------------------------------

def gm_curve(folder):
    """gm bench: (common mode V, gm uS) from gm_cm.txt."""
    d = read_columns(os.path.join(folder, "gm_cm.txt"), ["vcm_v", "gm_us"])
    if np.any(np.diff(d[:, 0]) <= 0):
        raise DatasheetError("%s: common mode does not rise" % folder)
    return d[:, 0], d[:, 1]


def ac_curve(folder):
    """ac bench: (frequency Hz, gain dB, phase deg) from ac_pad.txt."""
    d = read_columns(os.path.join(folder, "ac_pad.txt"), ["frequency", "g", "ph"])
    if np.any(d[:, 0] <= 0) or np.any(np.diff(d[:, 0]) <= 0):
        raise DatasheetError("%s: frequency does not rise from above 0" % folder)
    return d[:, 0], d[:, 1], d[:, 2]


def noise_curve(folder):
    """noise bench: (frequency Hz, output noise nV/rtHz) from noise_pad.txt (V/rtHz)."""
    d = read_columns(os.path.join(folder, "noise_pad.txt"), ["frequency", "onoise_spectrum"])
    if np.any(d[:, 0] <= 0) or np.any(np.diff(d[:, 0]) <= 0):
        raise DatasheetError("%s: frequency does not rise from above 0" % folder)
    if np.any(d[:, 1] < 0):
        raise DatasheetError("%s: negative noise density" % folder)
    return d[:, 0], 1e9 * d[:, 1]


def step_curve(folder):
    """slew bench: (time us, pad V, source V) around the mid-rail steps, from slew_mid.txt."""
    d = read_columns(os.path.join(folder, "slew_mid.txt"), ["time", "v(pad)", "v(s_in0)"])
    if np.any(np.diff(d[:, 0]) <= 0):
        raise DatasheetError("%s: time does not rise" % folder)
    return 1e6 * d[:, 0], d[:, 1], d[:, 2]


def idd_cm_curve(folder):
    """slew bench: (source V, supply current uA) over the slow common-mode ramp, up then down,
    from idd_cm.txt (time, v(s_in0), idd_ua: the vdd pin plus iref, as the iq row counts it)."""
    d = read_columns(os.path.join(folder, "idd_cm.txt"), ["time", "v(s_in0)", "idd_ua"])
    if np.any(np.diff(d[:, 0]) <= 0):
        raise DatasheetError("%s: time does not rise" % folder)
    if np.any(d[:, 2] <= 0):
        raise DatasheetError("%s: a supply current at or below zero" % folder)
    return d[:, 1], d[:, 2]


def thd_spectrum(folder, f0=THD_F0, periods=THD_PERIODS, harmonics=THD_HARMONICS):
    """thd bench: the pad's spectrum over the last `periods` periods of f0, as measure/thd.py
    takes it (rectangular window over whole periods), against the fundamental.
    Returns (frequency Hz, dBc of each bin, ThdResult)."""
    path = os.path.join(folder, "thd_pad.txt")
    try:
        t, v = thd_measure.read_wrdata(path)
        r = thd_measure.thd(t, v, f0, periods, harmonics)
    except thd_measure.ThdError as e:
        raise DatasheetError("%s: %s" % (path, e))
    step = (t[-1] - t[0]) / (len(t) - 1)
    n = int(round(periods / (f0 * step)))
    x = v[-n:] - np.mean(v[-n:])
    amp = 2.0 * np.abs(np.fft.rfft(x)) / n
    f = np.arange(len(amp)) / (n * step)
    a1 = amp[periods]
    with np.errstate(divide="ignore"):
        dbc = 20.0 * np.log10(np.maximum(amp, 1e-300) / a1)
    return f[1:], dbc[1:], r


def plot(path, series, xlabel, ylabel, title, xlog=False, ylog=False, hlines=(), ylim=None):
    """Writes one PNG plot of one panel: series is a list of (x, y, label, style); hlines a
    list of (y, label); ylim (bottom, top) or None."""
    plot_panels(path, [dict(series=series, xlabel=xlabel, ylabel=ylabel, title=title, xlog=xlog,
                            ylog=ylog, hlines=hlines, ylim=ylim)])


def plot_panels(path, panels):
    """Writes one PNG of panels side by side, each a dict of plot()'s arguments. Fails, writing
    nothing, on no curve, a curve of unequal or short x and y, or values that are not finite."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not panels or any(not p["series"] for p in panels):
        raise DatasheetError("%s: nothing to plot" % path)
    for p in panels:
        for x, y, label, _ in p["series"]:
            x, y = np.asarray(x, float), np.asarray(y, float)
            if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
                raise DatasheetError("%s: curve %r: x and y of unequal or short length" % (path, label))
            if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
                raise DatasheetError("%s: curve %r holds values that are not finite" % (path, label))
    fig, axes = plt.subplots(1, len(panels), figsize=PLOT_SIZE, dpi=DPI, squeeze=False)
    try:
        for ax, p in zip(axes[0], panels):
            for x, y, label, style in p["series"]:
                ax.plot(x, y, style, label=label, linewidth=1.2, markersize=3)
            for y, label in p.get("hlines", ()):
                ax.axhline(y, color="0.4", linestyle=":", linewidth=1, label=label)
            ax.set_xscale("log" if p.get("xlog") else "linear")
            ax.set_yscale("log" if p.get("ylog") else "linear")
            if p.get("ylim"):
                ax.set_ylim(*p["ylim"])
            ax.set_xlabel(p["xlabel"])
            ax.set_ylabel(p["ylabel"])
            ax.set_title(p["title"], fontsize=10)
            ax.grid(True, which="both", color="0.88", linewidth=0.6)
            ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(path, dpi=DPI, metadata={"Software": None})
    finally:
        plt.close(fig)


def edge_window(t_us, y, t0_us, before_us, after_us):
    """The part of a curve from before_us ahead of t0_us to after_us after it, on a time axis
    in ns from t0_us. Fails if the curve does not cover the window."""
    t_us, y = np.asarray(t_us, float), np.asarray(y, float)
    lo, hi = t0_us - before_us, t0_us + after_us
    if t_us[0] > lo or t_us[-1] < hi:
        raise DatasheetError("curve from %.4g to %.4g us does not cover %.4g to %.4g us"
                             % (t_us[0], t_us[-1], lo, hi))
    keep = (t_us >= lo) & (t_us <= hi)
    return 1e3 * (t_us[keep] - t0_us), y[keep]


# --- the document ----------------------------------------------------------------------------

def fmt(x):
    """Four significant digits, plain where it reads well."""
    if x == 0:
        return "0"
    a = abs(x)
    if 1e-3 <= a < 1e6:
        s = "%.4g" % x
    else:
        s = "%.3e" % x
    return s


def _date_span(times):
    days = sorted({t.strftime("%Y-%m-%d") for t in times})
    return days[0] if len(days) == 1 else "%s to %s" % (days[0], days[-1])


def _time_span(times):
    lo, hi = min(times), max(times)
    if lo.date() == hi.date():
        return "%s %s to %s UTC" % (lo.strftime("%Y-%m-%d"), lo.strftime("%H:%M"), hi.strftime("%H:%M"))
    return "%s to %s UTC" % (lo.strftime("%Y-%m-%d %H:%M"), hi.strftime("%Y-%m-%d %H:%M"))


def _at_words(at):
    out = []
    for k, v in at:
        out.append("CM %s V" % v if k == "vcm" else "%s %s" % (k, v))
    return ", ".join(out)


def _limit(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return "%s to %s" % (fmt(lo), fmt(hi))
    if lo is not None:
        return ">= %s" % fmt(lo)
    if hi is not None:
        return "<= %s" % fmt(hi)
    return "-"


def _status(text):
    """signoff's status without its "on the schematic": signoff names the schematic wherever a
    bench holds any schematic block; the view column says which netlist each figure is from."""
    return re.sub(r" on the [a-z ]+?(?= \(|$)", "", text)


class Run:
    """One configuration's run: its values, statuses and run folders."""

    def __init__(self, config_path, run_dir):
        self.config_path = config_path
        self.name = os.path.basename(config_path)
        self.conf = load_config(config_path)
        with open(config_path, "rb") as f:
            inc = tomllib.load(f).get("include", [])
        self.includes = [inc] if isinstance(inc, str) else list(inc)
        self.dir = run_dir
        self.spec_dir = os.path.join(run_dir, "spec")
        self.command, self.verdict = run_kind(run_dir)
        self.values_path = os.path.join(self.spec_dir, "values.csv")
        self.values = read_values(self.values_path)
        self.status = read_status(os.path.join(self.spec_dir, "table.md"))
        # signoff's name of the configuration: its name key, else the file's name
        self.key = self.conf.get("name") or os.path.splitext(self.name)[0]
        self.corners = [c["name"] for c in self.conf.get("corner", [])]
        self.benches = {b["name"]: b for b in self.conf.get("bench", [])}
        if not self.corners:
            raise DatasheetError("%s: no corners" % config_path)

    def folder(self, bench, name):
        return os.path.join(self.spec_dir, bench, name)

    def describe(self):
        what = "`%s %s`" % (self.command, self.config_path)
        if self.verdict:
            what += " (verdict SIGNOFF %s" % self.verdict
        else:
            what += " (bench runs, not a whole sign-off run"
        return what + "; values.csv written %s UTC)" % self.made().strftime("%Y-%m-%d %H:%M")

    def made(self):
        return datetime.datetime.fromtimestamp(os.path.getmtime(self.values_path), datetime.timezone.utc)


@dataclass
class Line:
    """A line of the characteristics table."""
    row: str
    about: str
    condition: str
    lo: str
    typ: str
    hi: str
    limit: str
    unit: str
    view: str
    run: str
    status: str


def row_lines(run, spec, pending):
    """The lines of one [[spec]] row: one for each point of its `at` (nominal rows: least and
    greatest over the corners, typical at tt) or one over its samples. A row without values must
    stand in signoff/pending (NAME:spec:ROW); its line then says so."""
    name = spec["name"]
    bench = spec["figure"].split(".")[0]
    vals = [v for v in run.values if v.row == name]
    status = run.status.get(spec.get("about", ""))
    if status is None:
        raise DatasheetError("%s: row %s (about %r) not in table.md" % (run.spec_dir, name, spec.get("about")))
    key = "%s:spec:%s" % (run.key, name)
    if not vals:
        if key not in pending:
            raise DatasheetError("%s: row %s has no value in values.csv and no pending row %s"
                                 % (run.values_path, name, key))
        return [Line(name, spec.get("about", ""), "-", "-", "-", "-", _limit(spec), spec.get("unit", ""),
                     "-", "%s %s" % (run.name, bench), "not measured: " + pending[key])]
    samples = spec.get("samples", 0)
    corners = spec.get("corners") or ([TYPICAL] if samples else run.corners)
    groups = {}
    for v in vals:
        if v.corner not in corners:
            raise DatasheetError("%s: row %s has a value at %s, not one of its corners %s"
                                 % (run.values_path, name, v.corner, corners))
        groups.setdefault(v.at, []).append(v)
    # every point of the row's `at` must have its values
    points = [dict(zip(spec.get("at", {}), combo)) for combo in itertools.product(
        *[v if isinstance(v, list) else [v] for v in spec.get("at", {}).values()])]
    have = [{k: float(x) for k, x in at} for at in groups]
    for pt in points:
        if not any(set(h) == set(pt) and all(abs(h[k] - float(pt[k])) < 1e-9 for k in pt) for h in have):
            raise DatasheetError("%s: row %s has no value at %s"
                                 % (run.values_path, name, ", ".join("%s=%s" % kv for kv in pt.items())))
    lines = []
    for at, vs in groups.items():
        if samples:
            folders = []
            for c in sorted({v.corner for v in vs}):
                found = [run.folder(bench, run_folder(c, at, s)) for s in range(1, samples + 1)]
                folders += found
            if spec.get("statistic"):
                cond = "%s of %d samples at %s" % (spec["statistic"], samples, ", ".join(corners))
            else:
                got = sorted(v.sample for v in vs)
                if len(got) != samples * len(corners):
                    raise DatasheetError("%s: row %s has %d sample values, expected %d"
                                         % (run.values_path, name, len(got), samples * len(corners)))
                cond = "%d mismatch samples at %s" % (samples, ", ".join(corners))
            if at:
                cond = _at_words(at) + ", " + cond
            # a statistic's values (mean less and plus three sigma) carry no sample of their own
            labels = [(v.value, "sample %d" % v.sample if v.sample else "") for v in vs]
            typ = "-"
        else:
            have = {v.corner for v in vs}
            missing = [c for c in corners if c not in have]
            if missing:
                raise DatasheetError("%s: row %s at %s has no value at %s"
                                     % (run.values_path, name, _at_words(at) or "its point", ", ".join(missing)))
            if len(vs) != len(have):
                raise DatasheetError("%s: row %s at %s has two values at one corner"
                                     % (run.values_path, name, _at_words(at) or "its point"))
            folders = [run.folder(bench, run_folder(v.corner, at)) for v in vs]
            cond = [_at_words(at)] if at else []
            if run.benches.get(bench, {}).get("no_corners"):
                cond.append("no corner")
            elif spec.get("corners"):
                cond.append("%s only" % ", ".join(corners))
            cond = ", ".join(cond) or "-"
            labels = [(v.value, v.corner) for v in vs]
            tt = [v.value for v in vs if v.corner == TYPICAL]
            typ = fmt(tt[0]) if tt else "-"
        lo, lo_w, hi, hi_w = span(labels)
        views = sorted({bench_view(bench, f) for f in folders})
        times = [run_time(f) for f in folders]
        one = len(labels) == 1
        lines.append(Line(name, spec.get("about", ""), cond,
                          fmt(lo) if one or not lo_w else "%s (%s)" % (fmt(lo), lo_w), typ,
                          fmt(hi) if one or not hi_w else "%s (%s)" % (fmt(hi), hi_w),
                          _limit(spec), spec.get("unit", ""), ", ".join(views),
                          "%s %s, %s" % (run.name, bench, _date_span(times)), _status(status)))
    return lines


def corner_table(run, bench, words):
    """A bench's printed figures at each corner (the model's parameters, the power-down figures):
    markdown lines, and the run's times. Every corner's run must be there with its figures."""
    figs, times = {}, []
    for c in run.corners:
        folder = run.folder(bench, run_folder(c))
        figs[c] = read_figures(run_log(folder))
        times.append(run_time(folder))
        bench_view(bench, folder)
    names = list(figs[run.corners[0]])
    for c in run.corners:
        if set(figs[c]) != set(names):
            raise DatasheetError("%s: the figures at %s differ from those at %s"
                                 % (run.folder(bench, c), c, run.corners[0]))
    out = ["| Figure | What it is | " + " | ".join(run.corners) + " |",
           "|---|---|" + "---|" * len(run.corners)]
    for n in names:
        out.append("| %s.%s | %s | %s |" % (bench, n, words.get(n, "as printed by the bench"),
                                           " | ".join(fmt(figs[c][n]) for c in run.corners)))
    return out, times, figs


# words for the model bench's figures (measure/model_bench.py prints them as model.NAME)
MODEL_WORDS = {
    "gm_mid_us": "input-stage gm at VDD/2, uS (fitted curve)",
    "gm_min_us": "least gm over 0 V to VDD, uS (fitted curve)",
    "gm_max_us": "greatest gm over 0 V to VDD, uS (fitted curve)",
    "gm_ratio": "gm greatest over least (fitted curve)",
    "gm_fit_err_pct": "largest error of the gm curve's fit, %",
    "islew_ua": "slew current (the pairs' current), largest, uA",
    "islew_mid_ua": "slew current at VDD/2, uA",
    "islew_fit_err_pct": "largest error of the slew current's fit, %",
    "a0_db": "open-loop DC gain, dB",
    "p1_hz": "first pole, Hz",
    "p1_3db_hz": "open-loop -3 dB frequency, Hz",
    "fu_mhz": "unity-gain frequency of the loop, MHz",
    "gbw_mhz": "gain-bandwidth product, MHz",
    "p2_hz": "second pole (with R_iso and 10 pF), Hz",
    "zr_hz": "Miller feedforward zero, Hz",
    "pm_tr_deg": "phase margin of the transistors' loop at CM 0.9 V, deg",
    "cc_pf": "Miller capacitance that the fit gives, pF",
    "riso_ohm": "pad network's series resistance, ohm",
    "ro_ohm": "output resistance, ohm",
    "sr_mid_vus": "slew rate at mid-rail, transistors, V/us",
    "sr_rail_vus": "slew rate at the rails, transistors, V/us",
    "vlo_mv": "output swing: least output above vss, mV",
    "vhi_mv": "output swing: least distance of the output below vdd, mV",
    "bw_err_pct": "closed-loop bandwidth, model against transistors, worst common mode, %",
    "sr_mid_model_vus": "slew rate at mid-rail, model, V/us",
    "sr_rail_model_vus": "slew rate at the rails, model, V/us",
}
for _t, _v in (("0p2", "0.2"), ("0p9", "0.9"), ("1p6", "1.6")):
    MODEL_WORDS["f3db_tr_%s_mhz" % _t] = "closed-loop -3 dB bandwidth at CM %s V, transistors, MHz" % _v
    MODEL_WORDS["f3db_model_%s_mhz" % _t] = "closed-loop -3 dB bandwidth at CM %s V, model, MHz" % _v
    MODEL_WORDS["bw_err_%s_pct" % _t] = "bandwidth error of the model at CM %s V, %%" % _v

# words for the power-down bench's figures
PD_WORDS = {
    "idd_pd_ua": "supply current in power-down, clock stopped, uA",
    "idd_pd_clk_ua": "supply current in power-down, clock running (50 MHz), uA",
    "pad_pd_v": "highest pad voltage in power-down, V",
    "t_ena_us": "from pd falling to en_amp rising, us",
    "t_ok_us": "from pd falling to bias_ok rising, us",
    "t_hold_us": "from pd falling to hold falling, us",
    "t_enm_us": "from pd falling to en_mux rising, us",
    "t_wake_us": "wake-up: from pd falling until the pad stays within 1 % of its input, us",
    "idd_on_ua": "supply current awake, uA",
}

# words for the open-loop slew bench's figures (benches/slew_ol.sp)
SLEW_OL_WORDS = {
    "steer_diff_pct": "largest difference of one edge's slope between the two step sizes, %",
    "sr_ol_better_ratio": "rail over mid-rail slope, better edge, the less of the two rails",
    "sr_ol_worse_ratio": "rail over mid-rail slope, worse edge, the less of the two rails",
    "dc_err_mv": "largest output-to-inm difference ahead of the steps, mV",
}
for _cm, _v in (("0p2", "0.2"), ("0p9", "0.9"), ("1p6", "1.6")):
    for _e in ("rise", "fall"):
        for _d, _dv in (("da", "0.4"), ("db", "0.6")):      # benches/slew_ol.sp's .param da db
            SLEW_OL_WORDS["sr_ol_%s_%s_%s" % (_cm, _e, _d)] = (
                "slope at CM %s V, %s edge, differential step %s V, V/us"
                % (_v, "rising" if _e == "rise" else "falling", _dv))
for _r, _rw in (("bot", "bottom"), ("top", "top")):
    for _e in ("rise", "fall"):
        SLEW_OL_WORDS["sr_ol_%s_%s_ratio" % (_r, _e)] = (
            "%s rail over mid-rail slope, %s edge" % (_rw, "rising" if _e == "rise" else "falling"))

# the pins of the top cell and of the port without its logic
PIN_WORDS = {
    "in0": ("analog in", "baseband I (code 00)"),
    "in1": ("analog in", "baseband Q (code 01)"),
    "in2": ("analog in", "RSSI (code 10)"),
    "in3": ("analog in", "reference (code 11)"),
    "s0": ("digital in", "select code, low bit; changed only while en_mux is low"),
    "s1": ("digital in", "select code, high bit"),
    "sel0": ("digital in", "select code, low bit, synchronous to clk; the logic moves the mux in "
                           "three edges (en_mux low, s1 s0, en_mux high)"),
    "sel1": ("digital in", "select code, high bit"),
    "en_mux": ("digital in", "high lets the selected transmission gate close"),
    "en_amp": ("digital in", "high turns on the bias branches and the amplifier"),
    "hold": ("digital in", "high turns the output devices off and pulls the pad low (about 20 kOhm)"),
    "pd": ("digital in", "power-down, high: pad held low, mux open, bias and amplifier off, with "
                         "no clock edge"),
    "clk": ("digital in", "the logic's clock (20 ns); it may stop in power-down"),
    "rst_n": ("digital in", "reset, low: the power-down state, with no clock edge"),
    "iref": ("current in", "10 uA reference into the pin (an nfet diode to vss); absent, bias_ok "
                           "stays low and the output stays off"),
    "pad": ("analog out", "the bonded pad, 10 pF outside, through R_iso (about 0.2 kOhm) and the "
                          "clamps"),
    "bias_ok": ("digital out", "high while the bias current is up; gates the output devices"),
    "vdd": ("supply", "1.71 to 1.89 V"),
    "vss": ("supply", "ground"),
}


def subckt_pins(path, name):
    """The ports of .subckt NAME in a SPICE file (continuation lines joined)."""
    text = _read_text(path)
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            return [p for p in w[2:] if "=" not in p]
    raise DatasheetError("%s: no .subckt %s" % (path, name))


def _figure_ref(run, bench, corners, times, view, extra=""):
    return ("`%s %s`, bench %s, %s%s, run of %s; view: %s"
            % (run.command, run.config_path, bench, ", ".join(corners), extra, _time_span(times), view))


def write_plots(run, out_dir):
    """The five curves; returns [(file name, caption)]."""
    plots = []
    corners = run.corners
    styles = {c: s for c, s in zip(corners, ["-", "--", "-.", ":", "-"])}

    def folders(bench, at=()):
        return {c: run.folder(bench, run_folder(c, at)) for c in corners}

    def corner_series(fs, curve):
        """One line a corner of a curve (x, y) read from each corner's folder."""
        return [curve(f) + (c, styles[c]) for c, f in fs.items()]

    # gm against common mode
    fs = folders("gm")
    series = corner_series(fs, gm_curve)
    name = "datasheet_gm.png"
    plot(os.path.join(out_dir, name), series, "input common mode (V)", "input-stage gm (uS)",
         "Input-stage gm against common mode")
    plots.append((name, "Input-stage gm against common mode, 49 points from 0 V to VDD (an operating point "
                  "and a 1 kHz ac run at each). " +
                  _figure_ref(run, "gm", corners, [run_time(f) for f in fs.values()],
                              ", ".join(sorted({bench_view("gm", f) for f in fs.values()})))))

    at = (("vcm", PLOT_VCM),)
    fs = folders("ac", at)
    series = []
    for c, f in fs.items():
        x, g, _ = ac_curve(f)
        series.append((x, g, c, styles[c]))
    name = "datasheet_ac.png"
    plot(os.path.join(out_dir, name), series, "frequency (Hz)", "pad / source (dB)",
         "Closed-loop response, source to pad, 10 pF", xlog=True, hlines=[(-3, "-3 dB")])
    plots.append((name, "Closed-loop response from the source (1 kOhm) through the mux to the "
                  "pad (10 pF), CM %s V. " % PLOT_VCM +
                  _figure_ref(run, "ac", corners, [run_time(f) for f in fs.values()],
                              ", ".join(sorted({bench_view("ac", f) for f in fs.values()})),
                              " at CM %s V" % PLOT_VCM)))

    fs = folders("noise", at)
    series = corner_series(fs, noise_curve)
    name = "datasheet_noise.png"
    plot(os.path.join(out_dir, name), series, "frequency (Hz)", "output noise (nV/rtHz)",
         "Output noise density at the pad", xlog=True)
    plots.append((name, "Output noise density at the pad (.noise, the 1 kOhm source's noise "
                  "included), 10 kHz to 10 MHz, CM %s V. " % PLOT_VCM +
                  _figure_ref(run, "noise", corners, [run_time(f) for f in fs.values()],
                              ", ".join(sorted({bench_view("noise", f) for f in fs.values()})),
                              " at CM %s V" % PLOT_VCM)))

    fs = folders("slew")
    panels = []
    for t0, edge in ((STEP_RISE_US, "rising"), (STEP_FALL_US, "falling")):
        series = []
        for c, f in fs.items():
            t, pad, src = step_curve(f)
            if c == TYPICAL:
                series.insert(0, edge_window(t, src, t0, STEP_BEFORE_US, STEP_AFTER_US)
                              + ("source (tt)", "k:"))
            series.append(edge_window(t, pad, t0, STEP_BEFORE_US, STEP_AFTER_US) + ("pad, " + c, styles[c]))
        panels.append(dict(series=series, xlabel="time from the step at %g us (ns)" % t0,
                           ylabel="voltage (V)", title="%s edge" % edge))
    name = "datasheet_step.png"
    plot_panels(os.path.join(out_dir, name), panels)
    plots.append((name, "Step response: the source steps VDD/2 - 0.25 V to VDD/2 + 0.25 V at %g us "
                  "and back at %g us (2 ns edges, through 1 kOhm and the mux), pad with its pad "
                  "cell and 10 pF. "
                  % (STEP_RISE_US, STEP_FALL_US) +
                  _figure_ref(run, "slew", corners, [run_time(f) for f in fs.values()],
                              ", ".join(sorted({bench_view("slew", f) for f in fs.values()})))))

    # the same slew runs as the step plot's
    series = corner_series(fs, idd_cm_curve)
    name = "datasheet_idd.png"
    plot(os.path.join(out_dir, name), series, "input (source) voltage (V)",
         "supply current (uA)", "Supply current against the input common mode")
    plots.append((name, "Supply current of the port (vdd pin and iref) against the input, on the "
                  "slow ramp 0.1 V to 1.7 V and back (0.16 V/us, the port following in unity "
                  "gain): the 1:3 mirrors add the diverted tails near either rail. " +
                  _figure_ref(run, "slew", corners, [run_time(f) for f in fs.values()],
                              ", ".join(sorted({bench_view("slew", f) for f in fs.values()})))))

    f = run.folder("thd", run_folder(TYPICAL, at))
    x, dbc, r = thd_spectrum(f)
    keep = x <= (THD_HARMONICS + 1) * THD_F0
    harm = [(k * THD_F0, db) for k, db in sorted(r.harmonics_dbc.items())]
    name = "datasheet_thd.png"
    plot(os.path.join(out_dir, name),
         [(x[keep] / 1e3, dbc[keep], "spectrum", "-"),
          ([h[0] / 1e3 for h in harm], [h[1] for h in harm], "harmonics 2 to %d" % THD_HARMONICS, "o")],
         "frequency (kHz)", "amplitude against the fundamental (dBc)",
         "Pad spectrum, 1.0 Vpp 100 kHz at CM %s V (tt)" % PLOT_VCM, ylim=(THD_FLOOR_DBC, 5))
    plots.append((name, "Spectrum at the pad of a 1.0 Vpp, 100 kHz sine at CM %s V, the last "
                  "period (rectangular window over whole periods, as measure/thd.py takes it; "
                  "bins every 100 kHz, those below %d dBc off the plot); THD %s dBc, the largest "
                  "harmonic h%d at %s dBc. "
                  % (PLOT_VCM, THD_FLOOR_DBC, fmt(r.thd_dbc),
                     max(r.harmonics_dbc, key=r.harmonics_dbc.get), fmt(max(r.harmonics_dbc.values()))) +
                  _figure_ref(run, "thd", [TYPICAL], [run_time(f)], bench_view("thd", f),
                              " at CM %s V" % PLOT_VCM)))
    return plots


# the pad cell that the benches load the pad with (benches/pad_load.sp), and what it means
PAD_CELL = ("the kit's analog pad cell with its ESD diodes, sky130_ef_io__analog_esd_pad (a metal5 "
            "strap and five diodes each to the I/O supply and to ground; benches/pad_load.sp, its "
            "I/O supply tied to the port's vdd and vss)")
PROTECTION = ("Protection: the pad cell's diodes are the primary ESD protection of the pad. The "
              "pad network's clamps (salvo_pad's grounded-gate nfet XMCN and gate-at-vdd pfet "
              "XMCP, thin-oxide devices of 20 um) are secondary protection behind R_iso, which "
              "limits their current. The IP holds no rail clamp: the chip's pad ring provides it.")
NOISE_NOTE = ("Noise: every noise figure is .noise with the kit's device models. The kit's poly "
              "resistor model (res_high_po) has thermal noise only, so the flicker noise of the "
              "poly resistors that carry DC (the input pairs' degeneration resistors and the P "
              "pair's well-bias resistor) is in no figure.")

INTRO = """\
SALVO lets a test engineer watch one of four nodes of a SKY130 2.4 GHz transceiver (baseband I,
baseband Q, RSSI, the reference) on a bonded pad. A 4:1 transmission-gate mux selects the node and
a rail-to-rail, low-noise, class-AB unity-gain buffer drives the pad and its 10 pF. Its main
figure is the integrated output noise, held at any input common mode: the input stage's
transconductance stays flat from rail to rail (two complementary pairs whose tails are handed
over by 1:3 current mirrors), and the summing stage keeps its branches fed at every common mode
(a floating current source and a floating class-AB control, fed by three unit tails). Product IP
on SKY130 (sky130A), 1.8 V devices."""


def build(args, work):
    """Reads every record and returns (markdown text, [png names]); writes the plots into the
    folder work. Image links and the layout's link are relative to the output's folder."""
    pending = read_pending(args.pending)
    main = Run(args.config, args.run)
    core = Run(args.core_config, args.core_run)
    out_dir = os.path.dirname(os.path.abspath(args.out))

    L = []
    L += ["# SALVO datasheet", ""]
    L += ["Generated by `measure/datasheet.py` (%s) from the records of %s and %s; not edited "
          "by hand." % (args.made_by, main.describe(), core.describe()), ""]
    L += ["## What SALVO is", "", INTRO, ""]

    # pins: the top cell with its logic when it is built, else the port
    top = "salvo" if os.path.isfile(os.path.join(args.cells, "salvo.sp")) else "salvo_port"
    pins = subckt_pins(os.path.join(args.cells, top + ".sp"), top)
    L += ["## Pins", ""]
    if top == "salvo_port":
        why = pending.get("salvo")
        if why is None:
            raise DatasheetError("cells/salvo.sp is not there and signoff/pending has no row salvo")
        L += ["Pins of `salvo_port` (`cells/salvo_port.sp`), the port without its control logic, "
              "in the order of its subcircuit. The top cell salvo is not in this run (signoff/pending: "
              "%s)." % why, ""]
    else:
        L += ["Pins of the top cell `salvo` (`cells/salvo.sp`), in the order of its subcircuit.", ""]
    L += ["| Pin | Direction | What it does |", "|---|---|---|"]
    for p in pins:
        if p not in PIN_WORDS:
            raise DatasheetError("pin %s of %s has no words in measure/datasheet.py" % (p, top))
        L.append("| %s | %s | %s |" % (p, PIN_WORDS[p][0], PIN_WORDS[p][1]))
    L.append("")

    # conditions
    L += ["## Conditions", "",
          "Supply 1.71 to 1.89 V, -40 to 85 C; each input driven through 1 kOhm; 10 uA into iref "
          "(the benches' reference source, benches/iref_source.sp; each bench that feeds iref prints "
          "the current as iref_ua); the pad bonded "
          "through %s and loaded with 10 pF outside. The rows iq and iq_mismatch count the vdd pin "
          "and the 10 uA into iref with the logic static (clock stopped); a running clock adds the "
          "logic's own switching current, which the row pd_idd_clock shows in power-down. Every row is simulated at the %d corners of the specification's locked "
          "limits (%s), unless the row names fewer; mismatch rows take fixed-seed samples, "
          "nominal rows none." % (PAD_CELL, len(main.corners), ", ".join(main.includes) or main.config_path), "",
          PROTECTION, "", NOISE_NOTE, "",
          "| Corner | Process | Supply (V) | Temperature (C) | Passives (poly resistors, MIM) |",
          "|---|---|---|---|---|"]
    for c in main.conf["corner"]:
        res, cap = c.get("res"), c.get("cap")
        pas = "typical" if not (res or cap) else "%s, %s" % (res or "typical", cap or "typical")
        L.append("| %s | %s | %s | %s | %s |" % (c["name"], c["process"], fmt(c["vdd"]),
                                                fmt(c["temp"]), pas))
    L.append("")

    # views
    L += ["## Views", "", "Each figure says which netlist it comes from:", ""]
    L += ["- **%s**: %s." % (v, w) for v, w in VIEWS]
    L.append("")

    # characteristics
    L += ["## Characteristics", "",
          "Least, typical (tt) and greatest value of each row's figure over its corners (or over "
          "its mismatch samples), with the corner or sample where it falls; the limit is the "
          "specification's or the project's own row; the status is signoff's. Run: the "
          "configuration, the bench and the date of the run's logs.", "",
          "| Row | Condition | Min | Typ (tt) | Max | Limit | Unit | View | Run | Status |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    abouts = []
    for run in (main, core):
        for spec in run.conf.get("spec", []):
            for ln in row_lines(run, spec, pending):
                L.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |"
                         % (ln.row, ln.condition, ln.lo, ln.typ, ln.hi, ln.limit, ln.unit or "-",
                            ln.view, ln.run, ln.status))
            abouts.append((spec["name"], spec.get("about", ""), spec.get("stretch", False)))
    L += ["", "What each row holds (stretch rows are printed and gate nothing):", ""]
    L += ["- **%s**%s: %s" % (n, " (stretch)" if s else "", a) for n, a, s in abouts]
    L.append("")

    # the model's parameters, the power-down figures
    for bench, title, words, key, text in (
            ("model", "Behavioural model: parameters at each corner", MODEL_WORDS, "model",
             "The model bench fits model/salvo_buf.va at each corner from that corner's "
             "transistor runs (gm and the pairs' current against common mode from the stages' "
             "schematics; loop gain, slew and swing of the extracted core) and compares its "
             "closed-loop bandwidth with the transistors' (row model_bandwidth)."),
            ("slew_ol", "Slewing current, open loop", SLEW_OL_WORDS, "slew_ol",
             "The open-loop slew bench: the drawn core with its bias, pad network and pad load, "
             "closed at DC only by a bench inductor and capacitor, its input stepped about CM 0.2, "
             "0.9 and 1.6 V by two step sizes; each edge's slope read at the core's output away "
             "from the rails is the slewing current over the Miller capacitance. Two step sizes "
             "giving one slope show the pair fully steered. The 1:3 technique's promise: 2 I_U at "
             "mid-rail, 4 I_U on the better edge and I_b = 3 I_U on the worse edge at either rail "
             "(ratios 2 and 1.5)."),
            ("pd", "Power-down", PD_WORDS, "power_down",
             "The power-down bench: the top cell with its logic as the kit's cells, from a "
             "supply ramp in power-down to the wake-up after pd falls.")):
        L += ["## " + title, ""]
        if bench not in main.benches:
            if key not in pending:
                raise DatasheetError("%s has no bench %s and signoff/pending no row %s"
                                     % (main.config_path, bench, key))
            L += ["Not in this run: %s (signoff/pending)." % pending[key], ""]
            continue
        rows, times, _ = corner_table(main, bench, words)
        view = bench_view(bench, main.folder(bench, run_folder(main.corners[0])))
        if bench == "model":
            view = ("model, fitted from transistor runs (the stages' schematics and the extracted "
                    "core); a figure that names the transistors is theirs")
        L += [text, "", "Figures as the bench printed them; " +
              _figure_ref(main, bench, main.corners, times, view) + ".", ""]
        L += rows
        L.append("")

    # curves
    L += ["## Curves", ""]
    plots = write_plots(main, work)
    for name, caption in plots:
        L += ["![%s](%s)" % (name, name), "", caption, ""]

    # layout
    rel = os.path.relpath(os.path.abspath(args.layout_png), out_dir)
    if not os.path.isfile(args.layout_png):
        raise DatasheetError("%s: no such file (make layout-png)" % args.layout_png)
    L += ["## Layout", "",
          "salvo_core as drawn by layout/salvo_core.py (`make layout`, image by `make layout-png`): "
          "the view that the extracted rows simulate.", "",
          "![salvo_core layout](%s)" % rel, ""]
    return "\n".join(L), [name for name, _ in plots]


def main(argv=None):
    p = argparse.ArgumentParser(description="The SALVO datasheet from a sign-off run's records.")
    p.add_argument("--config", default="signoff/salvo.toml")
    p.add_argument("--run", default="build/signoff/salvo", help="the run's folder (holds spec/)")
    p.add_argument("--core-config", default="signoff/salvo_core.toml")
    p.add_argument("--core-run", default="build/signoff/salvo_core")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--cells", default="cells")
    p.add_argument("--layout-png", default="doc/salvo_core_layout.png")
    p.add_argument("--out", default="doc/datasheet.md")
    p.add_argument("--made-by", default="make datasheet")
    a = p.parse_args(argv)
    out_dir = os.path.dirname(os.path.abspath(a.out))
    os.makedirs(out_dir, exist_ok=True)
    work = tempfile.mkdtemp(prefix=".datasheet.", dir=out_dir)
    try:
        text, plots = build(a, work)
        # all records read: the document and its plots replace the old ones together
        for name in plots:
            os.replace(os.path.join(work, name), os.path.join(out_dir, name))
        with open(a.out, "w", encoding="utf-8") as f:
            f.write(text)
    except DatasheetError as e:
        print("datasheet.py: error: %s" % e, file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(work, ignore_errors=True)
    print("datasheet.py: wrote %s and %s" % (a.out, ", ".join(plots)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
