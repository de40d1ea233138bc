"""Known-answer tests of measure/datasheet.py (the datasheet from a sign-off run's records)."""

import datetime
import math
import os
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "measure"))

import datasheet as ds  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

# 2026-12-25 03:02:00 UTC, the time given to every log of the tiny run
RUN_EPOCH = datetime.datetime(2026, 12, 25, 3, 2, tzinfo=datetime.timezone.utc).timestamp()


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """signoff's paths count from the project's root; so do the tiny configuration's."""
    monkeypatch.chdir(ROOT)


def copy_case(name, dest):
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name, dest)
    return dest


# --- values.csv, table.md, logs -----------------------------------------------------------------

def test_parse_where_every_form():
    assert ds.parse_where("tt") == ("tt", (), 0, "")
    assert ds.parse_where("ss_cold vcm=0.2") == ("ss_cold", (("vcm", "0.2"),), 0, "")
    assert ds.parse_where("sf_cold sample 7") == ("sf_cold", (), 7, "")
    assert ds.parse_where("tt vcm=1.6 sample 2") == ("tt", (("vcm", "1.6"),), 2, "")
    assert ds.parse_where("tt, 3sigma of 30 samples") == ("tt", (), 0, "3sigma of 30 samples")


@pytest.mark.parametrize("where", ["", "tt vcm", "tt vcm=high", "tt sample", "tt sample 0",
                                   "tt sample 1 sample 2", "3 tt", "tt, 3sigma"])
def test_parse_where_garbled_fails(where):
    with pytest.raises(DatasheetError):
        ds.parse_where(where)


def test_read_values_known():
    v = ds.read_values(CASES / "values.csv")
    assert len(v) == 15
    assert v[0] == ds.Value("bw", "tt", (("vcm", "0.2"),), 0, "", 10.0, "MHz")
    assert v[9].row == "gmr_mm" and v[9].sample == 1 and v[9].value == pytest.approx(1.41)
    off = [x for x in v if x.row == "off"]
    assert [x.value for x in off] == [-17.1, 17.5]
    assert off[0].stat == "3sigma of 3 samples" and off[0].corner == "tt"


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("row,where,value,unit,netlist", "row,value,where,unit,netlist"),   # header
    lambda s: s.replace("gmr,tt,1.4,,schematic", "gmr,tt,abc,,schematic"),                 # value
    lambda s: s.replace("gmr,tt,1.4,,schematic", "gmr,tt,nan,,schematic"),                 # not finite
    lambda s: s.replace("gmr,tt,1.4,,schematic", "gmr,tt,1.4"),                            # width
    lambda s: s.replace("gmr,tt,1.4", "gmr,tt vcm,1.4"),                                   # where
    lambda s: s.splitlines()[0] + "\n",                                                    # no values
])
def test_read_values_garbled_fails(tmp_path, edit):
    p = tmp_path / "values.csv"
    p.write_text(edit((CASES / "values.csv").read_text()))
    with pytest.raises(DatasheetError):
        ds.read_values(p)


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        ds.read_values(tmp_path / "values.csv")


def test_read_status_known_and_garbled(tmp_path):
    st = ds.read_status(CASES / "table.md")
    assert st["gm ratio"] == "met on the schematic"
    assert st["Offset, three sigma"] == "missed on the schematic (stretch)"
    assert st["A row whose bench is not built"] == "not measured"
    p = tmp_path / "table.md"
    p.write_text((CASES / "table.md").read_text().replace("| 1.3 | 1.5 |", "| 1.3 |"))
    with pytest.raises(DatasheetError, match="cells"):
        ds.read_status(p)
    p.write_text("no table here\n")
    with pytest.raises(DatasheetError):
        ds.read_status(p)


def test_status_drops_the_netlist_words():
    assert ds._status("met on the schematic") == "met"
    assert ds._status("missed on the schematic (stretch)") == "missed (stretch)"
    assert ds._status("met on the extracted netlist") == "met"
    assert ds._status("not measured") == "not measured"


def test_read_figures_echo_lines_only():
    f = ds.read_figures(CASES / "run.log")
    # the measure lines (g0, f3, gpk: name, spaces, "=  value") are not figures
    assert f == {"f3db_mhz": 12.4091, "peak_db": 0.0, "thd_dbc": -66.7148,
                 "sweep_diff_pct": 1.31113e-07}


def test_read_figures_command_log():
    f = ds.read_figures(CASES / "command.log")
    assert f["p2_hz"] == 3.27467e7 and f["p1_hz"] == 249.379 and len(f) == 4


@pytest.mark.parametrize("text,match", [
    ("f3db_mhz = nan\n", "not finite"),
    ("f3db_mhz = 12.x\n", "not a number"),
    ("a = 1\na = 2\n", "twice"),
    ("no figures at all\ng0                  =  2.9e-04\n", "no figure"),
    ("", "no figure"),
])
def test_read_figures_garbled_fails(tmp_path, text, match):
    p = tmp_path / "run.log"
    p.write_text(text)
    with pytest.raises(DatasheetError, match=match):
        ds.read_figures(p)


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        ds.read_figures(tmp_path / "run.log")


def test_run_log_and_time(tmp_path):
    with pytest.raises(DatasheetError, match="no run.log"):
        ds.run_log(tmp_path)
    p = copy_case("command.log", tmp_path / "command.log")
    assert ds.run_log(tmp_path) == str(p)
    q = copy_case("run.log", tmp_path / "run.log")
    assert ds.run_log(tmp_path) == str(q)          # a deck's log first
    os.utime(q, (RUN_EPOCH, RUN_EPOCH))
    assert ds.run_time(tmp_path).strftime("%Y-%m-%d %H:%M") == "2026-12-25 03:02"


def test_read_pending():
    p = ds.read_pending(CASES / "pending")
    assert p["config:spec:nm"] == "not built: the model bench of the tiny configuration"
    assert p["model"].startswith("not built") and len(p) == 5


def test_load_config_with_include():
    c = ds.load_config("tests/cases/datasheet/config.toml")
    assert [x["name"] for x in c["corner"]] == ["tt", "ss_cold", "ff_hot"]
    # the included rows first, then the including file's
    assert [x["name"] for x in c["spec"]] == ["bw", "gmr", "gmr_mm", "off", "nm", "gmt"]
    assert c["kind"] == "models" and len(c["bench"]) == 6
    with pytest.raises(DatasheetError, match="no such file"):
        ds.load_config("tests/cases/datasheet/none.toml")


def test_run_kind(tmp_path):
    assert ds.run_kind(tmp_path) == ("signoff sim", "")
    (tmp_path / "report.json").write_text('{"name": "salvo", "verdict": "OPEN"}')
    assert ds.run_kind(tmp_path) == ("signoff run", "OPEN")
    (tmp_path / "report.json").write_text('{"name": "salvo"}')
    with pytest.raises(DatasheetError, match="verdict"):
        ds.run_kind(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": ')
    with pytest.raises(DatasheetError, match="verdict"):
        ds.run_kind(tmp_path)


def test_span_both_orders():
    assert ds.span([(3.0, "a"), (1.0, "b"), (2.0, "c")]) == (1.0, "b", 3.0, "a")
    assert ds.span([(1.0, "b"), (3.0, "a"), (2.0, "c")]) == (1.0, "b", 3.0, "a")
    assert ds.span([(-17.1, "lo"), (17.5, "hi")]) == (-17.1, "lo", 17.5, "hi")
    assert ds.span([(17.5, "hi"), (-17.1, "lo")]) == (-17.1, "lo", 17.5, "hi")
    with pytest.raises(DatasheetError):
        ds.span([])


def test_run_folder_names():
    assert ds.run_folder("tt") == "tt"
    assert ds.run_folder("ss_cold", (("vcm", "0.9"),)) == "ss_cold_vcm_0.9"
    assert ds.run_folder("sf_cold", (), 3) == "sf_cold_sample_3"


def test_bench_view(tmp_path):
    a, b, c = tmp_path / "a", tmp_path / "b", tmp_path / "c"
    copy_case("cells_extracted.spice", a / "cells.spice")
    copy_case("cells_schematic.spice", b / "cells.spice")
    with pytest.raises(DatasheetError, match="no run.log"):
        ds.bench_view("ac", a)
    copy_case("run.log", a / "run.log")
    copy_case("run.log", b / "run.log")
    assert ds.bench_view("ac", a) == "extracted core"
    assert ds.bench_view("gm", b) == "schematic"
    # the bias loop's figure is salvo_bias's, whatever else its bench holds
    assert ds.bench_view("biasloop", a) != "extracted core"
    with pytest.raises(DatasheetError, match="no run.log"):
        ds.bench_view("model", c)
    copy_case("command.log", c / "command.log")
    assert ds.bench_view("model", c) == "model"
    with pytest.raises(DatasheetError, match="no such file"):
        ds.bench_view("ac", c)          # a log, but no cells.spice


def test_subckt_pins_continuation_and_missing():
    assert ds.subckt_pins(CASES / "pins.sp", "salvo_port") == ["in0", "in1", "s0", "pad", "vdd", "vss"]
    with pytest.raises(DatasheetError, match="no .subckt"):
        ds.subckt_pins(CASES / "pins.sp", "salvo")


def test_fmt():
    assert ds.fmt(12.40911) == "12.41"
    assert ds.fmt(-66.7148) == "-66.71"
    assert ds.fmt(6.76004e-05) == "6.760e-05"
    assert ds.fmt(3.27467e7) == "3.275e+07"
    assert ds.fmt(0) == "0"


# --- curves ------------------------------------------------------------------------------------

def test_gm_curve_known(tmp_path):
    copy_case("gm_cm.txt", tmp_path / "gm_cm.txt")
    x, g = ds.gm_curve(tmp_path)
    assert list(x) == [0.0, 0.9, 1.8]
    assert list(g) == [225.1, 282.1, 260.0]


def test_ac_curve_known_columns(tmp_path):
    copy_case("ac_pad.txt", tmp_path / "ac_pad.txt")
    f, g, ph = ds.ac_curve(tmp_path)
    i = int(np.argmin(abs(f - 1e7)))
    assert f[i] == 1e7
    assert g[i] == pytest.approx(-3.0103, abs=1e-4)      # gain in dB at the one pole
    assert ph[i] == pytest.approx(-45.0, abs=1e-6)       # phase lags, in degrees
    assert g[-1] == pytest.approx(-40.0, abs=1e-3)


def test_ac_curve_swapped_columns_fail(tmp_path):
    lines = (CASES / "ac_pad.txt").read_text().splitlines(True)
    text = " frequency         ph                g               \n" + "".join(lines[1:])
    (tmp_path / "ac_pad.txt").write_text(text)
    with pytest.raises(DatasheetError, match="columns"):
        ds.ac_curve(tmp_path)


def test_noise_curve_in_nv(tmp_path):
    copy_case("noise_pad.txt", tmp_path / "noise_pad.txt")
    f, n = ds.noise_curve(tmp_path)
    assert list(f) == [1e4, 1e5, 1e6, 1e7]
    assert n == pytest.approx([130.0, 60.0, 40.0, 20.0], rel=1e-9)


def test_step_curve_in_us(tmp_path):
    copy_case("slew_mid.txt", tmp_path / "slew_mid.txt")
    t, pad, src = ds.step_curve(tmp_path)
    assert t == pytest.approx([34.0, 34.5, 34.505, 34.6, 37.0, 37.005, 37.1, 38.5], rel=1e-12)
    assert pad[2] == 0.70 and src[2] == 1.15           # pad lags its source, not the other way
    assert pad[5] == 1.10 and src[5] == 0.65


def test_idd_cm_curve_known(tmp_path):
    copy_case("idd_cm.txt", tmp_path / "idd_cm.txt")
    v, i = ds.idd_cm_curve(tmp_path)
    # the source voltage and the current in uA, not the time column
    assert list(v) == [0.1, 0.9, 1.7, 0.9]
    assert list(i) == [560.0, 450.0, 520.0, 460.0]


def test_edge_window_known():
    t = np.array([95.5, 95.9, 96.0, 96.1, 96.5, 100.0])
    y = np.arange(6.0)
    tn, yw = ds.edge_window(t, y, 96.0, 0.1, 0.2)
    assert tn == pytest.approx([-100.0, 0.0, 100.0])      # ns from the step
    assert list(yw) == [1.0, 2.0, 3.0]
    with pytest.raises(DatasheetError, match="cover"):
        ds.edge_window(t, y, 96.0, 1.0, 0.2)               # starts after the window's start
    with pytest.raises(DatasheetError, match="cover"):
        ds.edge_window(t, y, 99.9, 0.1, 0.2)               # ends before the window's end


@pytest.mark.parametrize("name,func,edit,match", [
    ("gm_cm.txt", ds.gm_curve, lambda s: "", "empty"),
    ("gm_cm.txt", ds.gm_curve, lambda s: s.replace("2.8210000000e+02", "2.82e+02 5"), "numbers"),
    ("gm_cm.txt", ds.gm_curve, lambda s: s.replace("9.0000000000e-01", "9.0000000000e+01"), "rise"),
    ("noise_pad.txt", ds.noise_curve, lambda s: s.replace("6.0000000000e-08", "-6.0e-08"), "negative"),
    ("noise_pad.txt", ds.noise_curve, lambda s: s.replace("6.0000000000e-08", "6.0e-0x"), "number"),
    ("slew_mid.txt", ds.step_curve, lambda s: s.replace("v(s_in0)", "v(in0)"), "columns"),
    ("slew_mid.txt", ds.step_curve, lambda s: "\n".join(s.splitlines()[:2]) + "\n", "rows"),
    ("slew_mid.txt", ds.step_curve, lambda s: s.replace("3.7000000000e-05", "3.3000000000e-05"), "rise"),
    ("ac_pad.txt", ds.ac_curve, lambda s: s.replace("1.0000000000e+03", "0.0000000000e+00"), "frequency"),
    ("idd_cm.txt", ds.idd_cm_curve, lambda s: s.replace("idd_ua", "idd"), "columns"),
    ("idd_cm.txt", ds.idd_cm_curve, lambda s: s.replace("v(s_in0)          idd_ua", "idd_ua            v(s_in0)"), "columns"),
    ("idd_cm.txt", ds.idd_cm_curve, lambda s: s.replace("4.5000000000e+02", "-4.5000000000e+02"), "zero"),
    ("idd_cm.txt", ds.idd_cm_curve, lambda s: s.replace("4.5000000000e-05", "2.0000000000e-05"), "rise"),
])
def test_curves_garbled_fail(tmp_path, name, func, edit, match):
    (tmp_path / name).write_text(edit((CASES / name).read_text()))
    with pytest.raises(DatasheetError, match=match):
        func(tmp_path)


@pytest.mark.parametrize("func", [ds.gm_curve, ds.ac_curve, ds.noise_curve, ds.step_curve,
                                  ds.idd_cm_curve])
def test_curves_missing_fail(tmp_path, func):
    with pytest.raises(DatasheetError, match="no such file"):
        func(tmp_path)


def test_thd_spectrum_known(tmp_path):
    # tests/cases/thd_h2h3.txt: 0.5 V peak at 100 kHz, h2 at -60.00 dBc, h3 at -66.02 dBc
    shutil.copy(CASES.parent / "thd_h2h3.txt", tmp_path / "thd_pad.txt")
    f, dbc, r = ds.thd_spectrum(tmp_path)
    at = lambda hz: dbc[int(np.argmin(abs(f - hz)))]
    assert at(100e3) == pytest.approx(0.0, abs=1e-9)
    assert at(200e3) == pytest.approx(-60.00, abs=0.05)
    assert at(300e3) == pytest.approx(-66.02, abs=0.05)
    assert at(400e3) < -90
    # the bins fall on whole multiples of f0 (one period, as the thd bench takes it)
    assert f[0] == pytest.approx(100e3, rel=1e-6)
    assert r.thd_dbc == pytest.approx(10 * math.log10((0.5e-3 ** 2 + 0.25e-3 ** 2) / 0.25), abs=0.05)


def test_thd_spectrum_garbled_and_missing_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        ds.thd_spectrum(tmp_path)
    (tmp_path / "thd_pad.txt").write_text(" time v(pad)\n 0 0.9\n 5e-8 abc\n")
    with pytest.raises(DatasheetError, match="not a number"):
        ds.thd_spectrum(tmp_path)


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_plot_panels_side_by_side(tmp_path):
    p = tmp_path / "two.png"
    x = np.linspace(0, 1, 20)
    panel = dict(series=[(x, x, "a", "-")], xlabel="x", ylabel="y", title="t")
    ds.plot_panels(p, [panel, dict(panel, title="u")])
    assert png_size(p) == (640, 360)
    with pytest.raises(DatasheetError, match="nothing"):
        ds.plot_panels(tmp_path / "none.png", [panel, dict(panel, series=[])])
    assert not (tmp_path / "none.png").exists()


def test_plot_writes_a_small_png(tmp_path):
    p = tmp_path / "a.png"
    x = np.linspace(1, 10, 50)
    ds.plot(p, [(x, x ** 2, "one", "-"), (x, x, "two", "--")], "x", "y", "title",
            xlog=True, hlines=[(3, "three")])
    assert png_size(p) == (640, 360)
    assert p.stat().st_size < 100_000


@pytest.mark.parametrize("series", [
    [],
    [([1, 2, 3], [1, 2], "short", "-")],
    [([1, 2, 3], [1, float("nan"), 3], "nan", "-")],
    [([1], [1], "one point", "-")],
])
def test_plot_bad_series_fail(tmp_path, series):
    with pytest.raises(DatasheetError):
        ds.plot(tmp_path / "b.png", series, "x", "y", "title")
    assert not (tmp_path / "b.png").exists()


# --- a whole tiny run ----------------------------------------------------------------------------

def stamp(folder):
    for name in ("run.log", "command.log"):
        p = Path(folder) / name
        if p.exists():
            os.utime(p, (RUN_EPOCH, RUN_EPOCH))


def run_dir(folder, cells, curves=()):
    copy_case("run.log", Path(folder) / "run.log")
    copy_case(cells, Path(folder) / "cells.spice")
    for c in curves:
        copy_case(c, Path(folder) / c)
    stamp(folder)


def tiny_run(root):
    """The tiny configuration's run tree: values, table, every run folder with its curves."""
    spec = root / "run" / "spec"
    copy_case("values.csv", spec / "values.csv")
    copy_case("table.md", spec / "table.md")
    corners = ["tt", "ss_cold", "ff_hot"]
    for c in corners:
        for v in ("0.2", "0.9"):
            run_dir(spec / "ac" / ("%s_vcm_%s" % (c, v)), "cells_extracted.spice", ["ac_pad.txt"])
        run_dir(spec / "gm" / c, "cells_schematic.spice", ["gm_cm.txt"])
        run_dir(spec / "noise" / ("%s_vcm_0.9" % c), "cells_extracted.spice", ["noise_pad.txt"])
        run_dir(spec / "slew" / c, "cells_extracted.spice", ["slew_mid.txt", "idd_cm.txt"])
    for s in (1, 2, 3):
        run_dir(spec / "gm" / ("tt_sample_%d" % s), "cells_schematic.spice")
        run_dir(spec / "offset" / ("tt_sample_%d" % s), "cells_extracted.spice")
    t = spec / "thd" / "tt_vcm_0.9"
    run_dir(t, "cells_extracted.spice")
    shutil.copy(CASES.parent / "thd_h2h3.txt", t / "thd_pad.txt")
    (root / "run" / "report.json").write_text('{"name": "config", "verdict": "OPEN"}')
    core = root / "core" / "spec"
    copy_case("core_values.csv", core / "values.csv")
    copy_case("core_table.md", core / "table.md")
    for c in ("tt", "ff_hot"):
        run_dir(core / "core_loop" / ("%s_vcm_0.9" % c), "cells_extracted.spice")
    cells = root / "cells"
    copy_case("pins.sp", cells / "salvo_port.sp")
    shutil.copy(ROOT / "doc" / "salvo_core_layout.png", root / "layout.png")
    return root


def argv(root, config="tests/cases/datasheet/config.toml", pending=None):
    return ["--config", config, "--run", str(root / "run"),
            "--core-config", "tests/cases/datasheet/core.toml", "--core-run", str(root / "core"),
            "--pending", str(pending or CASES / "pending"), "--cells", str(root / "cells"),
            "--layout-png", str(root / "layout.png"), "--out", str(root / "out" / "datasheet.md"),
            "--made-by", "the tests"]


def table_line(text, row, cond):
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[0] == row and cells[1] == cond:
            return cells
    raise AssertionError("no line %s / %s" % (row, cond))


def test_whole_tiny_run(tmp_path):
    root = tiny_run(tmp_path)
    assert ds.main(argv(root)) == 0
    out = root / "out"
    text = (out / "datasheet.md").read_text()
    assert text.startswith("# SALVO datasheet\n\nGenerated by `measure/datasheet.py` (the tests)")
    assert ("records of `signoff run tests/cases/datasheet/config.toml` (verdict SIGNOFF OPEN; "
            "values.csv written") in text
    assert ("`signoff sim tests/cases/datasheet/core.toml` (bench runs, not a whole sign-off run; "
            "values.csv written") in text
    # least and greatest in both orders, with their corners; typical at tt
    bw2 = table_line(text, "bw", "CM 0.2 V")
    assert bw2[2:7] == ["8 (ss_cold)", "10", "12 (ff_hot)", ">= 5", "MHz"]
    bw9 = table_line(text, "bw", "CM 0.9 V")
    assert bw9[2:5] == ["7 (ff_hot)", "10.5", "13 (ss_cold)"]
    assert bw9[7] == "extracted core" and bw9[8] == "config.toml ac, 2026-12-25" and bw9[9] == "met"
    g = table_line(text, "gmr", "-")
    assert g[2:5] == ["1.3 (ff_hot)", "1.4", "1.5 (ss_cold)"] and g[7] == "schematic"
    mm = table_line(text, "gmr_mm", "3 mismatch samples at tt")
    assert mm[2:5] == ["1.33 (sample 2)", "-", "1.45 (sample 3)"]
    off = table_line(text, "off", "3sigma of 3 samples at tt")
    assert off[2:6] == ["-17.1", "-", "17.5", "-10 to 10"] and off[9] == "missed (stretch)"
    nm = table_line(text, "nm", "-")
    assert nm[9] == "not measured: not built: the model bench of the tiny configuration"
    assert table_line(text, "gmt", "tt only")[2:7] == ["282.1", "282.1", "282.1", ">= 100", "uS"]
    cpm = table_line(text, "cpm", "CM 0.9 V")
    assert cpm[2:5] == ["72.4 (ff_hot)", "74.2", "74.2 (tt)"] and cpm[8] == "core.toml core_loop, 2026-12-25"
    # corners from the limits, the parts not built from signoff/pending
    assert "| ss_cold | ss | 1.71 | -40 | high, high |" in text
    assert "| tt | tt | 1.8 | 27 | typical |" in text
    assert "Not in this run: not built: the model of the tiny configuration" in text
    assert "Not in this run: not built: the power-down of the tiny configuration" in text
    assert "Not in this run: not built: the open-loop slew bench of the tiny configuration" in text
    assert "sky130_ef_io__analog_esd_pad" in text and "secondary protection behind R_iso" in text
    assert "| s0 | digital in |" in text
    # every plot written, linked and named by its run and view
    for name in ("gm", "ac", "noise", "step", "idd", "thd"):
        png = out / ("datasheet_%s.png" % name)
        assert png_size(png) == (640, 360)
        assert "![datasheet_%s.png](datasheet_%s.png)" % (name, name) in text
    assert ("`signoff run tests/cases/datasheet/config.toml`, bench ac, tt, ss_cold, ff_hot at CM 0.9 V, "
            "run of 2026-12-25 03:02 to 03:02 UTC; "
            "view: extracted core") in text
    assert "THD -59.03 dBc, the largest harmonic h2 at -60 dBc." in text
    assert "![salvo_core layout](../layout.png)" in text
    assert not [p for p in out.iterdir() if p.name.startswith(".datasheet")]


def remove(path):
    path = Path(path)
    shutil.rmtree(path) if path.is_dir() else path.unlink()


@pytest.mark.parametrize("what", [
    "run/spec/values.csv", "run/spec/table.md", "run/spec/gm/ss_cold/gm_cm.txt",
    "run/spec/ac/ff_hot_vcm_0.9/ac_pad.txt", "run/spec/noise/tt_vcm_0.9/noise_pad.txt",
    "run/spec/slew/tt/slew_mid.txt", "run/spec/slew/ff_hot/idd_cm.txt", "run/spec/thd/tt_vcm_0.9/thd_pad.txt",
    "run/spec/gm/tt_sample_2/run.log", "run/spec/ac/ss_cold_vcm_0.2/cells.spice",
    "core/spec/values.csv", "core/spec/core_loop/ff_hot_vcm_0.9", "cells/salvo_port.sp", "layout.png",
])
def test_a_missing_record_fails_and_writes_nothing(tmp_path, what, capsys):
    root = tiny_run(tmp_path)
    remove(root / what)
    assert ds.main(argv(root)) == 1
    assert "datasheet.py: error:" in capsys.readouterr().err
    out = root / "out"
    assert not out.exists() or not [p for p in out.iterdir()]


def test_a_missing_value_fails(tmp_path, capsys):
    root = tiny_run(tmp_path)
    p = root / "run" / "spec" / "values.csv"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if not ln.startswith("gmr,ss_cold")))
    assert ds.main(argv(root)) == 1
    assert "row gmr at its point has no value at ss_cold" in capsys.readouterr().err


def test_a_missing_point_fails(tmp_path, capsys):
    # no value at all at CM 0.2 V: the row's at lists it
    root = tiny_run(tmp_path)
    p = root / "run" / "spec" / "values.csv"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if "vcm=0.2" not in ln))
    assert ds.main(argv(root)) == 1
    assert "row bw has no value at vcm=0.2" in capsys.readouterr().err


def test_a_row_without_values_or_pending_row_fails(tmp_path):
    root = tiny_run(tmp_path)
    pend = tmp_path / "pending"
    pend.write_text("".join(ln for ln in (CASES / "pending").read_text().splitlines(True)
                            if not ln.startswith("config:spec:nm")))
    assert ds.main(argv(root, pending=pend)) == 1


def test_a_part_not_built_without_pending_row_fails(tmp_path):
    root = tiny_run(tmp_path)
    pend = tmp_path / "pending"
    pend.write_text("".join(ln for ln in (CASES / "pending").read_text().splitlines(True)
                            if not ln.startswith("model ")))
    assert ds.main(argv(root, pending=pend)) == 1


def model_config(tmp_path):
    # named config.toml as the tiny configuration, so that its pending rows apply
    (tmp_path / "m").mkdir()
    conf = tmp_path / "m" / "config.toml"
    conf.write_text((CASES / "config.toml").read_text()
                    + '\n[[bench]]\nname = "model"\ncommand = "true"\n')
    return str(conf)


def test_model_section_from_its_logs(tmp_path):
    root = tiny_run(tmp_path)
    conf = model_config(tmp_path)
    # in the configuration but not run: the section's records are absent, so it fails
    assert ds.main(argv(root, config=conf)) == 1
    for c in ("tt", "ss_cold", "ff_hot"):
        f = root / "run" / "spec" / "model" / c
        copy_case("command.log", f / "command.log")
        stamp(f)
    assert ds.main(argv(root, config=conf)) == 0
    text = (root / "out" / "datasheet.md").read_text()
    assert "| model.p2_hz | second pole (with R_iso and 10 pF), Hz | 3.275e+07 | 3.275e+07 | 3.275e+07 |" in text
    assert "bench model, tt, ss_cold, ff_hot, run of 2026-12-25 03:02 to 03:02 UTC; view: model, fitted" in text
    # one corner's log with a figure less
    p = root / "run" / "spec" / "model" / "ff_hot" / "command.log"
    p.write_text("gm_mid_us = 281.824\n")
    assert ds.main(argv(root, config=conf)) == 1


def test_every_pin_of_the_cells_has_words():
    # the port and, once it is built, the top cell: a pin without words would stop the datasheet
    cells = ["salvo_port"] + (["salvo"] if (ROOT / "cells" / "salvo.sp").exists() else [])
    for cell in cells:
        path = ROOT / "cells" / (cell + ".sp")
        assert [p for p in ds.subckt_pins(path, cell) if p not in ds.PIN_WORDS] == []


def test_slew_ol_words_name_the_decks_step_sizes():
    # the words of the open-loop slew figures quote the deck's two differential steps
    import re
    text = (ROOT / "benches" / "slew_ol.sp").read_text()
    m = re.search(r"^\.param .*\bda=(\S+) db=(\S+)", text, re.M)
    assert m, "benches/slew_ol.sp: no .param da db"
    da, db = m.group(1), m.group(2)
    assert ds.SLEW_OL_WORDS["sr_ol_0p9_rise_da"].endswith("differential step %s V, V/us" % da)
    assert ds.SLEW_OL_WORDS["sr_ol_1p6_fall_db"].endswith("differential step %s V, V/us" % db)
    assert ds.SLEW_OL_WORDS["sr_ol_0p2_fall_da"].startswith("slope at CM 0.2 V, falling edge")
