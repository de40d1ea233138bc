"""Known-answer tests of measure/thd.py (THD of the last whole periods of a wrdata record)."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "thd.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import thd as thdmod  # noqa: E402
from thd import FLOOR_DB, ThdError, read_wrdata, thd  # noqa: E402

F0 = 100e3
STEP = 5e-9            # the thd bench's grid: 2000 points a period
T_END = 65e-6          # the thd bench's record: 0 to 65 us
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:e[+-]?\d+)?)$")

# 0.5 V peak, h2 at 0.5 mV peak (-60.00 dBc), h3 at 0.25 mV peak (-66.02 dBc)
H2_DBC = 20 * math.log10(0.5e-3 / 0.5)
H3_DBC = 20 * math.log10(0.25e-3 / 0.5)
THD_H2H3 = 10 * math.log10((0.5e-3 ** 2 + 0.25e-3 ** 2) / 0.5 ** 2)   # -59.031 dBc


def record(vpk=0.5, harm=None, dc=0.9, f0=F0, step=STEP, t_end=T_END):
    """An even-grid record of dc + a sine of peak vpk at f0 + harmonics {k: peak volts}.

    Each harmonic gets its own phase, so that no result leans on a phase relation."""
    t = np.arange(int(round(t_end / step)) + 1) * step
    v = dc + vpk * np.sin(2 * np.pi * f0 * t)
    for k, a in (harm or {}).items():
        v = v + a * np.sin(2 * np.pi * k * f0 * t + 0.7 * k)
    return t, v


def write_wrdata(path, t, v, header=" time            v(pad)         "):
    """Writes (t, v) as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    with open(path, "w") as f:
        f.write(header + "\n")
        for a, b in zip(t, v):
            f.write(" %.8e  %.8e \n" % (a, b))


def run_cli(cwd, *args, env_extra=None, script=str(SCRIPT)):
    env = {k: val for k, val in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, script, *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    """name -> value of the printed lines; every line must be 'name = number'."""
    out = {}
    for line in stdout.splitlines():
        m = LINE.match(line)
        assert m, "not a 'name = number' line: %r" % line
        out[m.group(1)] = float(m.group(2))
    return out


# ---- known answers ---------------------------------------------------------------------

def test_h2_h3_known_answer():
    t, v = record(harm={2: 0.5e-3, 3: 0.25e-3})
    r = thd(t, v, F0, periods=4)
    assert r.thd_dbc == pytest.approx(-59.03, abs=0.05)
    assert r.thd_dbc == pytest.approx(THD_H2H3, abs=0.005)
    assert r.harmonics_dbc[2] == pytest.approx(-60.00, abs=0.01)
    assert r.harmonics_dbc[3] == pytest.approx(-66.02, abs=0.01)
    assert r.fund_vpk == pytest.approx(0.5, rel=1e-4)
    assert sorted(r.harmonics_dbc) == list(range(2, 10))
    assert all(r.harmonics_dbc[k] < -200 for k in range(4, 10))


def test_harmonics_in_either_order():
    big2 = thd(*record(harm={2: 0.5e-3, 3: 0.25e-3}), F0)
    big3 = thd(*record(harm={2: 0.25e-3, 3: 0.5e-3}), F0)
    assert big2.thd_dbc == pytest.approx(big3.thd_dbc, abs=0.005)
    assert big3.thd_dbc == pytest.approx(THD_H2H3, abs=0.005)
    assert big3.harmonics_dbc[2] == pytest.approx(H3_DBC, abs=0.01)
    assert big3.harmonics_dbc[3] == pytest.approx(H2_DBC, abs=0.01)
    assert big2.harmonics_dbc[2] == pytest.approx(H2_DBC, abs=0.01)
    assert big2.harmonics_dbc[3] == pytest.approx(H3_DBC, abs=0.01)


def test_single_harmonic_sets_sign_and_scale():
    # h5 at 5 mV on 0.5 V is -40 dBc: a power/amplitude mix-up reads -20 or -80, a sign slip +40
    r = thd(*record(harm={5: 5e-3}), F0)
    assert r.thd_dbc == pytest.approx(-40.0, abs=0.01)
    assert r.harmonics_dbc[5] == pytest.approx(-40.0, abs=0.01)


def test_pure_sine_below_200_dbc_and_finite():
    r = thd(*record(), F0)
    assert FLOOR_DB <= r.thd_dbc < -200
    assert all(FLOOR_DB <= db < -200 for db in r.harmonics_dbc.values())


def test_zero_power_reads_floor_not_minus_inf():
    assert thdmod._db(0.0, 10.0) == FLOOR_DB and thdmod._db(0.0, 20.0) == FLOOR_DB
    assert thdmod._db(1e-40, 10.0) == FLOOR_DB
    r = thd(*record(dc=0.0, harm={3: 0.5e-3}), F0)           # h2 is rounding noise, near 1e-17
    assert r.harmonics_dbc[2] == FLOOR_DB
    assert r.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("vpk", [0.3, 0.05])
def test_fundamental_is_peak_volts(vpk):
    # rms would read 0.707x, a two-sided bin 0.5x, a doubled one 2x
    r = thd(*record(vpk=vpk, harm={3: vpk * 1e-3}), F0)
    assert r.fund_vpk == pytest.approx(vpk, rel=1e-4)
    assert r.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.01)


def test_dc_level_does_not_matter():
    a = thd(*record(dc=0.0, harm={2: 0.5e-3, 3: 0.25e-3}), F0)
    b = thd(*record(dc=1.7, harm={2: 0.5e-3, 3: 0.25e-3}), F0)
    assert a.thd_dbc == pytest.approx(b.thd_dbc, abs=1e-3)
    assert a.fund_vpk == pytest.approx(b.fund_vpk, rel=1e-6)


def test_startup_before_last_periods_is_ignored():
    # the first 24 us: a rail step with heavy distortion settling; the last 4 periods (25-65 us) clean
    t, v = record(harm={2: 0.5e-3, 3: 0.25e-3})
    early = t < 24e-6
    v = v.copy()
    v[early] = np.clip(1.8 * np.sin(2 * np.pi * F0 * t[early]) + np.exp(-t[early] / 3e-6), 0.0, 1.8)
    r = thd(t, v, F0, periods=4)
    assert r.thd_dbc == pytest.approx(THD_H2H3, abs=0.005)
    assert r.fund_vpk == pytest.approx(0.5, rel=1e-4)
    # the start-up would spoil a window that reached it
    assert thd(t, v, F0, periods=6).thd_dbc > THD_H2H3 + 20


def test_harmonics_limit_counts_up_to_h():
    t, v = record(harm={2: 0.5e-3, 5: 5e-3})
    r3 = thd(t, v, F0, harmonics=3)
    assert sorted(r3.harmonics_dbc) == [2, 3]
    assert r3.thd_dbc == pytest.approx(-60.0, abs=0.01)
    r9 = thd(t, v, F0, harmonics=9)
    assert r9.thd_dbc == pytest.approx(10 * math.log10((0.5e-3 ** 2 + 5e-3 ** 2) / 0.25), abs=0.01)


def test_harmonics_at_or_above_nyquist_left_out():
    # 1 us step: 10 points a period, Nyquist at 5 f0; h2..h4 counted, h5..h9 left out
    t, v = record(harm={3: 0.5e-3}, step=1e-6, t_end=60e-6)
    r = thd(t, v, F0, periods=4)
    assert sorted(r.harmonics_dbc) == [2, 3, 4]
    assert r.skipped == [5, 6, 7, 8, 9]
    assert r.thd_dbc == pytest.approx(-60.0, abs=0.01)


def test_record_of_exactly_the_window_is_enough():
    t, v = record(harm={2: 0.5e-3, 3: 0.25e-3})
    n = 8000                               # 4 periods of 2000 steps
    r = thd(t[-n:], v[-n:], F0, periods=4)
    assert r.thd_dbc == pytest.approx(THD_H2H3, abs=0.005)
    with pytest.raises(ThdError, match="whole periods needed"):
        thd(t[-(n - 1):], v[-(n - 1):], F0, periods=4)


def test_long_record_with_printed_times_passes_step_check():
    # wrdata prints 9 digits: at 1 ms on a 5 ns grid the printed times wobble by 0.5% of a step
    t, v = record(harm={2: 0.5e-3}, t_end=1e-3)
    t = np.array([float("%.8e" % x) for x in t])
    assert thd(t, v, F0).thd_dbc == pytest.approx(-60.0, abs=0.01)


# ---- faults found by thd() -------------------------------------------------------------

def test_uneven_step_fails():
    t, v = record(harm={2: 0.5e-3})
    rng = np.random.default_rng(1)
    t = t + rng.uniform(-0.01, 0.01, t.size) * STEP          # 2% spread, as without linearize
    with pytest.raises(ThdError, match="uneven time step"):
        thd(t, v, F0)


def test_time_running_back_fails():
    t, v = record()
    with pytest.raises(ThdError):
        thd(np.concatenate([t, t]), np.concatenate([v, v]), F0)   # two records, one after the other


def test_window_not_whole_steps_fails():
    t, v = record(step=3e-9)                                   # 4 periods = 13333.3 steps
    with pytest.raises(ThdError, match="not a whole number"):
        thd(t, v, F0)


@pytest.mark.parametrize("case", ["zero", "tiny", "wrong_f0", "harmonic_only"])
def test_no_fundamental_fails(case):
    if case == "zero":
        t, v = record(vpk=0.0)
    elif case == "tiny":
        t, v = record(vpk=5e-7)
    elif case == "wrong_f0":
        t, v = record(f0=200e3)                    # measured as if at 100 kHz: all of it is "h2"
    else:
        t, v = record(vpk=1e-3, harm={3: 0.2})
    with pytest.raises(ThdError, match="no fundamental"):
        thd(t, v, F0)


def test_nan_in_arrays_fails():
    t, v = record()
    v[100] = np.nan
    with pytest.raises(ThdError, match="NaN"):
        thd(t, v, F0)


# ---- reading the file ------------------------------------------------------------------

def test_reads_ngspice_record():
    # tests/cases/thd_h2h3.sp through ngspice: a flat start, then 0.5 V with h2 and h3
    t, v = read_wrdata(CASES / "thd_h2h3.txt")
    assert t[0] == 0.0 and t[-1] == pytest.approx(60e-6)
    assert v[0] == pytest.approx(0.9)
    r = thd(t, v, F0, periods=4)
    assert r.thd_dbc == pytest.approx(THD_H2H3, abs=0.01)
    assert r.harmonics_dbc[2] == pytest.approx(H2_DBC, abs=0.01)
    assert r.harmonics_dbc[3] == pytest.approx(H3_DBC, abs=0.01)
    assert r.fund_vpk == pytest.approx(0.5, rel=2e-4)


def test_read_round_trip(tmp_path):
    t, v = record(t_end=2e-6)
    write_wrdata(tmp_path / "r.txt", t, v)
    rt, rv = read_wrdata(tmp_path / "r.txt")
    assert np.allclose(rt, t, rtol=1e-8, atol=0) and np.allclose(rv, v, rtol=1e-8)


BAD_FILES = {
    "empty": "",
    "blank": "\n \n",
    "header_only": " time            v(pad)         \n",
    "no_header": " 0.00000000e+00  9.00000000e-01 \n 5.00000000e-09  9.00355772e-01 \n",
    "three_columns": " time v(pad)\n 0.0 0.9 \n 5e-9 0.9 1.0\n",
    "one_column": " time v(pad)\n 0.0 0.9 \n 5e-9\n",
    "non_numeric": " time v(pad)\n 0.0 0.9 \n 5e-9 0.9abc\n",
    "garbled": " time v(pad)\n 0.0 0.9 \n\x00\x7f#!@ ~~\n",
    "nan": " time v(pad)\n 0.0 0.9 \n 5e-9 nan\n",
    "inf": " time v(pad)\n 0.0 0.9 \n 5e-9 -inf\n",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_raises(tmp_path, name):
    p = tmp_path / "bad.txt"
    p.write_text(BAD_FILES[name])
    with pytest.raises(ThdError):
        read_wrdata(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ThdError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# ---- the command line ------------------------------------------------------------------

def test_cli_prints_figures(tmp_path):
    write_wrdata(tmp_path / "thd_pad.txt", *record(harm={2: 0.5e-3, 3: 0.25e-3}))
    p = run_cli(tmp_path, "thd_pad.txt", "--f0", "100e3", "--periods", "4")
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert p.stdout.startswith("thd_dbc = ")
    assert list(fig) == ["thd_dbc", "fund_vpk"] + ["h%d_dbc" % k for k in range(2, 10)]
    assert fig["thd_dbc"] == pytest.approx(-59.03, abs=0.05)
    assert fig["fund_vpk"] == pytest.approx(0.5, rel=1e-4)
    assert fig["h2_dbc"] == pytest.approx(-60.00, abs=0.01)
    assert fig["h3_dbc"] == pytest.approx(-66.02, abs=0.01)
    assert all(math.isfinite(x) for x in fig.values())


def test_cli_as_post_script_reads_run_folder(tmp_path):
    # signoff starts a post script in the project's root with SIGNOFF_DIR set to the run folder
    write_wrdata(tmp_path / "thd_pad.txt", *record(harm={3: 0.5e-3}))
    p = run_cli(ROOT, "thd_pad.txt", "--f0", "100e3", "--periods", "4",
                script="measure/thd.py", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert fig["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert FLOOR_DB <= fig["h2_dbc"] < -150                # only the printed digits' noise


def test_cli_harmonics_option_and_nyquist_note(tmp_path):
    write_wrdata(tmp_path / "w.txt", *record(harm={3: 0.5e-3}, step=1e-6, t_end=60e-6))
    p = run_cli(tmp_path, "w.txt", "--f0", "100e3", "--periods", "4", "--harmonics", "7")
    assert p.returncode == 0, p.stderr
    assert set(figures(p.stdout)) == {"thd_dbc", "fund_vpk", "h2_dbc", "h3_dbc", "h4_dbc"}
    assert "5, 6, 7" in p.stderr


def _write_case(path, case):
    if case in BAD_FILES:
        path.write_text(BAD_FILES[case])
    elif case == "too_short":                         # 3.5 periods for --periods 4
        write_wrdata(path, *record(harm={2: 0.5e-3}, t_end=35e-6))
    elif case == "no_fundamental":
        write_wrdata(path, *record(vpk=0.0))
    elif case == "uneven_step":                       # written without linearize
        t, v = record(t_end=45e-6)
        t = np.cumsum(np.where(np.arange(t.size) % 2, 4e-9, 6e-9)) - 6e-9   # 4 and 6 ns in turn
        write_wrdata(path, t, v)
    elif case == "nan_row":
        t, v = record(t_end=45e-6)
        v[5000] = np.nan
        write_wrdata(path, t, v)
    elif case == "garbled_row":
        write_wrdata(path, *record(t_end=45e-6))
        lines = path.read_text().splitlines(True)
        lines[4000] = lines[4000][:12] + "\n"          # a row cut short
        path.write_text("".join(lines))
    else:
        raise AssertionError(case)


CLI_FAULTS = ["missing", "empty", "header_only", "garbled", "garbled_row", "non_numeric",
              "nan", "nan_row", "too_short", "no_fundamental", "uneven_step"]


@pytest.mark.parametrize("case", CLI_FAULTS)
def test_cli_fails_on_fault(tmp_path, case):
    if case != "missing":
        _write_case(tmp_path / "thd_pad.txt", case)
    p = run_cli(tmp_path, "thd_pad.txt", "--f0", "100e3", "--periods", "4")
    assert p.returncode != 0
    assert "thd_dbc" not in p.stdout
    assert p.stdout == ""
    assert "error" in p.stderr


def test_cli_run_folder_file_missing_fails(tmp_path):
    # with SIGNOFF_DIR set, a file left in the working folder is not read in its place
    (tmp_path / "run").mkdir()
    write_wrdata(tmp_path / "thd_pad.txt", *record(harm={2: 0.5e-3}))
    p = run_cli(tmp_path, "thd_pad.txt", "--f0", "100e3",
                env_extra={"SIGNOFF_DIR": str(tmp_path / "run")})
    assert p.returncode != 0 and p.stdout == "" and "no such file" in p.stderr


def test_main_returns_nonzero_in_process(tmp_path, capsys):
    assert thdmod.main([str(tmp_path / "absent.txt"), "--f0", "100e3"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "no such file" in out.err
