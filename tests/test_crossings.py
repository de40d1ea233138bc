"""Known-answer tests of measure/signoff_record.py and measure/crossings.py.

The case tests/cases/crossings/ is the project's own: a configuration (config.toml including
limits.toml) with two crossings, and records of four runs set by hand in signoff's printed
form: at ss_hot a met row (mux), and a missed binding row, a missed row held at tt only and a
missed stretch row (gm); at ff_cold an ngspice failure (mux) and met rows (gm).
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "measure"))

import crossings  # noqa: E402
from signoff_record import (RecordError, judge_record, load_config, parse_group,  # noqa: E402
                            parse_row, parse_stdout, read_run, stretch_rows)


def run_main(tmp_path, records=None, corners="ss_hot,ff_cold", benches="mux,gm"):
    out = tmp_path / "doc" / "crossings.md"
    rc = crossings.main(["--config", str(CASE / "config.toml"), "--root", str(CASE),
                         "--records", str(records or CASE / "records"), "--corners", corners,
                         "--benches", benches, "--made-by", "make crossings", "--out", str(out)])
    return rc, out


def copy_records(tmp_path):
    target = tmp_path / "records"
    shutil.copytree(CASE / "records", target)
    return target


# ---- lines ------------------------------------------------------------------------------

def test_met_row_known_answer():
    row = parse_row("row mux_ron, met on the schematic: 252.606 ohm (at most 1500) at ss_hot")
    assert (row.name, row.status, row.schematic) == ("mux_ron", "met", True)
    assert row.value == 252.606 and row.unit == "ohm"
    assert row.limits == "at most 1500" and row.where == "ss_hot" and row.count == 1


def test_missed_row_with_samples_and_sign():
    row = parse_row("row thd, missed: -50.5 dBc (at most -55) at ss_hot vcm=0.9; "
                    "3 values from -60.25 to -50.5, 1 outside")
    assert row.status == "missed" and not row.schematic
    assert row.value == -50.5 and row.unit == "dBc"         # the sign is kept
    assert row.where == "ss_hot vcm=0.9"
    assert (row.count, row.lo, row.hi, row.outside) == (3, -60.25, -50.5, 1)


def test_spread_printed_to_five_digits():
    row = parse_row("row phase_margin, met on the schematic: 70.4789 deg (at least 50) at fs_cold "
                    "vcm=0.2; 3 values from 70.479 to 75.348")
    assert (row.value, row.lo, row.hi, row.count) == (70.4789, 70.479, 75.348, 3)
    with pytest.raises(RecordError):
        parse_row("row phase_margin, met on the schematic: 70.4689 deg (at least 50) at fs_cold "
                  "vcm=0.2; 3 values from 70.479 to 75.348")


def test_unitless_row_and_exponent():
    row = parse_row("row iref_absent_ok, met on the schematic: 3.92922e-07 V (at most 0.1) at tt")
    assert row.value == pytest.approx(3.92922e-07, rel=1e-9) and row.unit == "V"
    row = parse_row("row gm_ratio, met on the schematic: 1.32035 (at most 1.6) at tt")
    assert row.value == 1.32035 and row.unit == ""


def test_not_measured_row_keeps_its_fault():
    row = parse_row("row mux_ron, not measured: 1 of 1 runs gave no value: at tt, ngspice: x")
    assert row.status == "not measured" and row.value is None
    assert row.text.startswith("1 of 1 runs gave no value")


@pytest.mark.parametrize("line", [
    "row mux_ron, passed: 252.6 ohm (at most 1500) at ss_hot",          # no such status
    "row mux_ron, met on the schematic: 252.6 ohm at ss_hot",            # limits missing
    "row mux_ron, met on the schematic: abc ohm (at most 1500) at tt",   # not a number
    "row mux_ron, met on the schematic: 1.5 (at most 1.6) at tt; 10 values from 1.6 to 1.7",  # worst outside
    "row mux_ron met: 252.6 ohm (at most 1500) at ss_hot",               # no comma
])
def test_garbled_row_fails(line):
    with pytest.raises(RecordError):
        parse_row(line)


def test_figures_line_with_spread_and_more():
    group = parse_group("gm ss_hot: ratio=1.62, istep=0.00035328..0.00040738, "
                        "x=1.2..1.4(sigma 0.05), y=none, idd_step0_ua=353.28 and 2 more")
    assert group.bench == "gm" and group.point == "ss_hot" and not group.mismatch
    assert group.figures == {"ratio": "1.62", "istep": "0.00035328..0.00040738",
                             "x": "1.2..1.4(sigma 0.05)", "y": "none", "idd_step0_ua": "353.28"}
    assert group.more == 2


def test_fault_line_is_a_fault():
    group = parse_group("mux tt: ngspice: Too many parameters, Simulation interrupted; see run.log")
    assert group.figures is None
    group = parse_group("gm tt mismatch: 3 of 10 runs failed: timestep too small; see x/run.log")
    assert group.mismatch and group.figures is None


@pytest.mark.parametrize("text", [
    "mux ss_hot: ron=1\nTraceback (most recent call last):\nrow mux_ron, met: 1 ohm (at most 2) at tt\n",
    "mux ss_hot: ron=1\nrow mux_ron, met: 1 ohm (at most 2) at tt\nNot a sign-off. x\nmore after the end\n",
    "mux ss_hot: ron=1\nrow mux_ron, met: 1 ohm (at most 2) at tt\nmux ss_hot: ron=2\n",
    "mux ss_hot: ron=1\nrow a, met: 1 (at most 2) at tt\nrow a, met: 1 (at most 2) at tt\n",
    "just words\n",
])
def test_garbled_stdout_fails(text):
    with pytest.raises(RecordError):
        parse_stdout(text)


# ---- runs -------------------------------------------------------------------------------

def test_config_includes_and_stretch():
    config = load_config(str(CASE / "config.toml"), str(CASE))
    assert [c["name"] for c in config["corner"]] == ["tt", "ss_hot", "ff_cold"]
    assert stretch_rows(config) == {"gm_flat_mid"}
    assert [r["name"] for r in config["spec"]] == ["mux_ron", "gm_ratio", "gm_flat_mid", "gm_ratio_tt"]


def test_met_run_has_no_error():
    run = read_run(str(CASE / "records"), "mux.ss_hot", {"gm_flat_mid"})
    assert run.errors == [] and run.exit == 0 and run.seconds == 31
    assert run.netlist == "schematic of salvo_mux"
    assert run.command.startswith("signoff sim -j 1 --out build/crossings/runs/mux.ss_hot ")


def test_missed_run_is_not_an_error():
    run = read_run(str(CASE / "records"), "gm.ss_hot", {"gm_flat_mid"})
    assert run.errors == []
    assert [(r.name, r.status, r.value) for r in run.rows] == [
        ("gm_ratio", "missed", 1.62), ("gm_ratio_tt", "missed", 1.62), ("gm_flat_mid", "missed", 1.175)]


def test_failed_bench_is_an_error_not_a_pass():
    run = read_run(str(CASE / "records"), "mux.ff_cold", {"gm_flat_mid"})
    assert run.errors
    assert any("not measured" in e for e in run.errors)
    assert any("Too many parameters" in e for e in run.errors)


def test_exit_status_must_follow_the_rows(tmp_path):
    records = copy_records(tmp_path)
    (records / "mux.ss_hot.rc").write_text("1 31 2026-12-25T01:00:31Z\n")     # met, but exit 1
    assert any("exit status 1" in e for e in read_run(str(records), "mux.ss_hot").errors)
    (records / "gm.ss_hot.rc").write_text("0 20 2026-12-25T01:01:02Z\n")      # binding miss, exit 0
    assert any("exit status 0" in e for e in read_run(str(records), "gm.ss_hot", {"gm_flat_mid"}).errors)
    # a stretch miss alone gives exit 0
    run = read_run(str(records), "gm.ff_cold", {"gm_flat_mid"})
    run.rows[2].status = "missed"
    assert run.rows[2].name == "gm_flat_mid"
    assert judge_record(run, {"gm_flat_mid"}) == []
    assert judge_record(run, set()) != []                     # were it binding, exit 0 is wrong


def test_stderr_and_missing_end_are_errors(tmp_path):
    records = copy_records(tmp_path)
    (records / "mux.ss_hot.err").write_text("Traceback (most recent call last):\n")
    assert any("stderr" in e for e in read_run(str(records), "mux.ss_hot").errors)
    text = (records / "gm.ff_cold.out").read_text().splitlines()
    (records / "gm.ff_cold.out").write_text("\n".join(text[:-1]) + "\n")
    assert any("did not end" in e for e in read_run(str(records), "gm.ff_cold", {"gm_flat_mid"}).errors)


def test_start_error_is_an_error(tmp_path):
    records = copy_records(tmp_path)
    (records / "mux.ss_hot.out").write_text("SIGNOFF ERROR: another run is using build/x; give another --out\n")
    run = read_run(str(records), "mux.ss_hot")
    assert run.errors and "another run" in run.errors[0]


# ---- the document -----------------------------------------------------------------------

def test_document_known_answer(tmp_path):
    rc, out = run_main(tmp_path)
    assert rc == 1                                         # one run failed
    text = out.read_text()
    top = text.split("## The crossings")[0]
    assert "**1 binding row missed:**" in top
    assert "- ss_hot, bench gm: row gm_ratio, missed on the schematic: 1.62 (at most 1.6) at ss_hot" in top
    assert "**1 run failed**" in top and "ff_cold, bench mux" in top
    loose = top.split("Missed, but gating nothing here")[1]
    assert "row gm_flat_mid" in loose and "row gm_ratio_tt, missed" in loose
    assert "row gm_ratio_tt" not in top.split("Missed, but gating")[0]
    assert "| mux | mux_ron | at most 1500 | 252.61 ohm | run failed |" in text
    assert "| gm | gm_ratio | at most 1.6 | **1.62 missed** | 1.2992 |" in text
    assert "| gm | gm_flat_mid (stretch) | at most 1.12 | **1.175 missed** | 1.0874 |" in text
    assert "| gm | gm_ratio_tt (a row of tt only) | at most 1.3 | **1.62 missed** | 1.2992 |" in text
    assert "| mux | mux_ron | 252.61 ohm | at most 1500 | ss_hot | met on the schematic |" in text
    assert "| ss_hot | ss, 1.71 V, 85 C, passives high |" in text
    assert "| ff_cold | ff, 1.89 V, -40 C, passives low |" in text
    assert "`signoff sim -j 1 --out build/crossings/runs/gm.ss_hot crossings/salvo_crossings.toml gm " \
           "--corner ss_hot --samples 0`: exit 1, 20 s, finished 2026-12-25T01:01:02Z" in text
    assert "finished 2026-12-25T01:00:31Z to 2026-12-25T01:01:40Z UTC" in text
    assert ("Netlists (signoff's closing lines; a listed block not named there ran from its extracted "
            "layout): schematic of salvo_bias, salvo_input, salvo_sum, salvo_output, salvo_pad; "
            "schematic of salvo_mux.") in text
    # the failed run is never shown as met
    ff_cold = text.split("### ff_cold")[1]
    assert "| mux | (run failed) |" in ff_cold
    assert "| mux | mux_ron | | | | not measured on the schematic: 1 of 1 runs" not in ff_cold
    assert "not measured" in ff_cold


def test_misses_only_exit_zero(tmp_path):
    rc, out = run_main(tmp_path, corners="ss_hot")
    assert rc == 0
    text = out.read_text()
    assert "**1 binding row missed:**" in text and "Every run ended and gave its rows." in text


def test_all_met_says_so(tmp_path):
    rc, out = run_main(tmp_path, corners="ff_cold", benches="gm")
    assert rc == 0
    assert "No binding row missed at the crossings." in out.read_text()


def test_garbled_record_writes_nothing(tmp_path):
    records = copy_records(tmp_path)
    with open(records / "gm.ff_cold.out", "a") as f:
        f.write("gm ff_cold ratio 1.3\n")
    rc, out = run_main(tmp_path, records)
    assert rc == 1 and not out.exists()


@pytest.mark.parametrize("missing", ["mux.ss_hot.rc", "mux.ss_hot.out", "mux.ss_hot.cmd", "mux.ss_hot.err"])
def test_missing_file_writes_nothing(tmp_path, missing):
    records = copy_records(tmp_path)
    (records / missing).unlink()
    rc, out = run_main(tmp_path, records)
    assert rc == 1 and not out.exists()


def test_garbled_rc_and_unknown_corner_fail(tmp_path):
    records = copy_records(tmp_path)
    (records / "mux.ss_hot.rc").write_text("0 31\n")
    assert run_main(tmp_path, records)[0] == 1
    rc, out = run_main(tmp_path, corners="ss_hot,nokit_corner")
    assert rc == 1 and not out.exists()


def test_record_of_another_corner_fails(tmp_path):
    records = copy_records(tmp_path)
    shutil.copy(records / "gm.ff_cold.out", records / "gm.ss_hot.out")
    rc, out = run_main(tmp_path, records)
    assert rc == 1 and not out.exists()


def test_command_line(tmp_path):
    out = tmp_path / "c.md"
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "crossings.py"),
                           "--config", str(CASE / "config.toml"), "--root", str(CASE),
                           "--records", str(CASE / "records"), "--corners", "ss_hot",
                           "--benches", "mux,gm", "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "MISSED ss_hot gm: row gm_ratio" in done.stdout
    assert "1 binding rows missed, 2 other rows missed, 0 runs failed" in done.stdout
