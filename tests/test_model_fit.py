"""Known-answer tests of measure/model_fit.py (the fit of model/salvo_buf.va) and of the model
itself: a synthetic response with known gm, poles and slew rates must come back within a
tolerance that a factor of 2 or a swapped sign breaks; picks of a worst in both orders; missing
and garbled inputs must fail."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "measure"))

import model_fit as mf  # noqa: E402
from model_fit import FitError  # noqa: E402

VDD = 1.8
# a gm curve with the shape of the gm runs: low at 0 V, two handover bumps, a plateau
KNOTS = np.array([225, 262, 278, 280, 300, 318, 282, 285, 305, 300, 276, 272, 260]) * 1e-6


def gm_points(knots=KNOTS, vfit=VDD, n=49):
    cm = np.linspace(0, vfit, n)
    return cm, mf.knot_curve(knots, vfit, cm)


# ---------------------------------------------------------------------------------- gm fit

def test_gm_fit_returns_known_knots():
    cm, gm = gm_points()
    knots, err = mf.fit_knots(cm, gm, VDD)
    assert np.allclose(knots, KNOTS, rtol=1e-6)
    assert err < 1e-6


def test_gm_fit_scales_with_gm():
    # a factor of 2 in gm must come back as a factor of 2 in every knot, not be absorbed
    cm, gm = gm_points()
    knots, _ = mf.fit_knots(cm, 2 * gm, VDD)
    assert np.allclose(knots, 2 * KNOTS, rtol=1e-6)


def test_knot_fit_of_the_pairs_current():
    # the same fit for the slew current: 50 uA mid-rail, 100 uA at the rails
    it = np.array([100, 100, 99, 97, 80, 55, 50, 55, 80, 97, 99, 100, 100]) * 1e-6
    cm, y = gm_points(knots=it)
    knots, _ = mf.fit_knots(cm, y, VDD, "pair current")
    assert np.allclose(knots, it, rtol=1e-6)


def test_midband_gbw_known():
    f, t = loop_gain()
    fu = mf.fit_loop(f, t, FZ)["fu"]
    # at fu/10 the loop gain is a0 p1 / f within the second pole's and the zero's 1 %
    assert mf.midband_gbw(f, t, fu) == pytest.approx(A0 * P1, rel=0.01)
    assert mf.midband_gbw(f, 2 * t, fu) == pytest.approx(2 * A0 * P1, rel=0.01)
    with pytest.raises(FitError):
        mf.midband_gbw(f[f > 1e6], t[f > 1e6], fu)


def test_gm_curve_is_the_knot_value_near_its_knot():
    # a flat curve is itself; a single raised knot raises gm most at its own common mode
    flat = np.full(13, 280e-6)
    assert np.allclose(mf.knot_curve(flat, VDD, np.linspace(-0.2, 2.0, 50)), 280e-6, rtol=1e-12)
    k = flat.copy()
    k[6] = 380e-6
    g = mf.knot_curve(k, VDD, np.linspace(0, VDD, 121))
    assert abs(np.linspace(0, VDD, 121)[np.argmax(g)] - 0.9) < 1e-9


def test_gm_fit_rejects_a_curve_it_cannot_follow():
    cm, gm = gm_points()
    gm = gm.copy()
    gm[20] *= 1.5                      # a spike no smooth curve of 13 knots follows
    with pytest.raises(FitError, match="misses a point"):
        mf.fit_knots(cm, gm, VDD)


@pytest.mark.parametrize("case", ["short", "not_rising", "negative", "nan", "span"])
def test_gm_fit_rejects_bad_points(case):
    cm, gm = gm_points()
    cm, gm = cm.copy(), gm.copy()
    if case == "short":
        cm, gm = cm[:20], gm[:20]
    elif case == "not_rising":
        cm[10], cm[11] = cm[11], cm[10]
    elif case == "negative":
        gm[5] = -gm[5]
    elif case == "nan":
        gm[5] = float("nan")
    elif case == "span":
        cm = cm * 0.8                  # ends at 1.44 V, the supply is 1.8 V
    with pytest.raises(FitError):
        mf.fit_knots(cm, gm, VDD)


# ---------------------------------------------------------------------------------- tables

def test_read_table_reads_wrdata(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" cm gm\n 0.0 2.5e-04 \n 0.9 2.8e-04 \n")
    a = mf.read_table(p, 2)
    assert a.shape == (2, 2) and a[1, 1] == 2.8e-4


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        mf.read_table(tmp_path / "none.txt", 2)


def test_read_table_garbled_case():
    with pytest.raises(FitError, match="not a row of numbers"):
        mf.read_table(CASES / "gm_garbled.txt", 2)


def test_read_table_wrong_columns_case():
    with pytest.raises(FitError, match="columns"):
        mf.read_table(CASES / "gm_short_row.txt", 2)


def test_read_table_empty(tmp_path):
    p = tmp_path / "e.txt"
    p.write_text(" cm gm\n")
    with pytest.raises(FitError, match="no rows"):
        mf.read_table(p, 2)


# ---------------------------------------------------------------------------------- loop fit

A0, P1, P2, ZR, FZ = 3.0e4, 300.0, 33e6, 57e6, 60e6


def loop_gain(a0=A0, p1=P1, p2=P2, zr=ZR, fz=FZ):
    f = np.logspace(-2, 9, 441)
    s = 1j * f
    return f, a0 * (1 + s / fz) * (1 - s / zr) / ((1 + s / p1) * (1 + s / p2))


def test_loop_fit_returns_known_poles_and_zero():
    f, t = loop_gain()
    r = mf.fit_loop(f, t, FZ)
    assert r["a0"] == pytest.approx(A0, rel=1e-6)
    assert r["p1"] == pytest.approx(P1, rel=2e-3)
    assert r["p2"] == pytest.approx(P2, rel=5e-3)
    assert r["zr"] == pytest.approx(ZR, rel=5e-3)
    assert r["gbw"] == pytest.approx(A0 * P1, rel=2e-3)
    # the unity-gain frequency and phase margin of the same function, by formula
    fu = r["fu"]
    assert abs(abs(A0 * (1 + 1j * fu / FZ) * (1 - 1j * fu / ZR) / ((1 + 1j * fu / P1) * (1 + 1j * fu / P2))) - 1) < 2e-3
    pm = 180 - math.degrees(math.atan(fu / P1) + math.atan(fu / P2) + math.atan(fu / ZR) - math.atan(fu / FZ))
    assert r["pm_deg"] == pytest.approx(pm, abs=0.05)


@pytest.mark.parametrize("p2", [16.5e6, 66e6])
def test_loop_fit_follows_the_second_pole(p2):
    # half or twice the second pole must come back as such, not as 33 MHz
    f, t = loop_gain(p2=p2)
    r = mf.fit_loop(f, t, FZ)
    assert r["p2"] == pytest.approx(p2, rel=5e-3)
    assert r["zr"] == pytest.approx(ZR, rel=5e-3)


def test_loop_fit_keeps_the_zero_s_half_plane():
    # a left-half-plane zero (nulling resistor above 1/gm_out) comes back negative
    f, t = loop_gain(zr=-80e6)
    assert mf.fit_loop(f, t, FZ)["zr"] == pytest.approx(-80e6, rel=1e-2)


def test_loop_fit_without_the_zero():
    f, t = loop_gain(zr=math.inf)
    r = mf.fit_loop(f, t, FZ)
    assert r["p2"] == pytest.approx(P2, rel=5e-3)
    assert abs(r["zr"]) > 1e10


def test_loop_fit_rejects_positive_feedback():
    f, t = loop_gain()
    with pytest.raises(FitError, match="negative at DC"):
        mf.fit_loop(f, -t, FZ)


def test_loop_fit_rejects_no_crossing():
    f, t = loop_gain()
    with pytest.raises(FitError, match="never falls through 1"):
        mf.fit_loop(f[f < 1e6], t[f < 1e6], FZ)


def test_loop_fit_rejects_a_second_pole_below_fu():
    # two poles far below the crossing: no second pole above fu/20 fits
    f, t = loop_gain(p2=1e3, zr=math.inf)
    with pytest.raises(FitError):
        mf.fit_loop(f, t, FZ)


def test_loop_fit_rejects_garbled():
    f, t = loop_gain()
    t = t.copy()
    t[100] = complex("nan")
    with pytest.raises(FitError, match="not finite"):
        mf.fit_loop(f, t, FZ)
    with pytest.raises(FitError, match="not rising"):
        mf.fit_loop(f[::-1], t[::-1], FZ)


def test_pad_pole_known():
    f = np.logspace(3, 9, 241)
    ratio = np.abs(1 / (1 + 1j * f / 58e6))
    assert mf.pad_pole(f, ratio) == pytest.approx(58e6, rel=2e-3)


def test_pad_pole_rejects():
    f = np.logspace(3, 9, 241)
    with pytest.raises(FitError, match="never falls"):
        mf.pad_pole(f, np.ones_like(f))
    with pytest.raises(FitError, match="not near 1"):
        mf.pad_pole(f, 0.5 / np.abs(1 + 1j * f / 58e6))


# ---------------------------------------------------------------------------------- slew

def step_record(steps, dt=1e-9, t_end=None):
    """steps: (t0, vin_from, vin_to, sr magnitude V/s); the output follows each step at that
    slew rate, starting 5 ns after the source's 2 ns edge."""
    t_end = t_end or steps[-1][0] + 1.5e-6
    t = np.arange(0, t_end, dt)
    vin = np.full_like(t, steps[0][1])
    vout = np.full_like(t, steps[0][1])
    for t0, a, b, sr in steps:
        m = t >= t0
        vin[m] = np.where(t[m] < t0 + 2e-9, a + (b - a) * (t[m] - t0) / 2e-9, b)
        ramp = a + np.sign(b - a) * sr * np.clip(t[m] - t0 - 5e-9, 0, None)
        vout[m] = np.minimum(ramp, b) if b > a else np.maximum(ramp, b)
    return t, vin, vout


def test_slew_edges_known_rates_and_signs():
    t, vin, vout = step_record([(1e-6, 0.65, 1.15, 12e6), (2.5e-6, 1.15, 0.65, 8e6)])
    e = mf.slew_edges(t, vin, vout)
    assert len(e) == 2
    assert e[0]["sr"] == pytest.approx(12e6, rel=1e-3)
    assert e[1]["sr"] == pytest.approx(-8e6, rel=1e-3)
    assert e[0]["v0"] == pytest.approx(0.65) and e[0]["v1"] == pytest.approx(1.15)


def test_slew_edges_output_not_following():
    t, vin, _ = step_record([(1e-6, 0.65, 1.15, 12e6)])
    with pytest.raises(FitError, match="did not follow"):
        mf.slew_edges(t, vin, np.full_like(t, 0.65))


def test_slew_edges_no_step():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(FitError, match="no step"):
        mf.slew_edges(t, np.full_like(t, 0.9), np.full_like(t, 0.9))


def ten_steps(rates):
    """The ten steps of benches/model_slew.sp with the given slew rates (magnitudes)."""
    lv = [(0.65, 1.15), (1.15, 0.65), (0.65, 1.25), (1.25, 1.75), (1.75, 1.25), (1.25, 0.55),
          (0.55, 0.05), (0.05, 0.55), (0.55, 0.0), (0.0, 1.8)]
    return [(1e-6 + 1.5e-6 * i, a, b, r) for i, ((a, b), r) in enumerate(zip(lv, rates))]


def test_slew_summary_picks_in_both_orders():
    base = [10e6, 10e6, 10e6, 15e6, 15e6, 10e6, 15e6, 15e6, 15e6, 9e6]
    for mid, rail in (((9e6, 11e6), (14e6, 16e6, 13e6, 17e6)), ((11e6, 9e6), (17e6, 13e6, 16e6, 14e6))):
        r = list(base)
        r[0], r[1] = mid
        r[3], r[4], r[6], r[7] = rail
        r[8] = 20e6
        s = mf.slew_summary(mf.slew_edges(*step_record(ten_steps(r))))
        assert s["sr_mid"] == pytest.approx(9e6, rel=2e-3)
        assert s["sr_rail"] == pytest.approx(13e6, rel=2e-3)
        assert s["sr_max"] == pytest.approx(20e6, rel=2e-3)


def test_slew_summary_wrong_count_and_sign():
    r = [10e6] * 10
    edges = mf.slew_edges(*step_record(ten_steps(r)))
    with pytest.raises(FitError, match="steps found"):
        mf.slew_summary(edges[:9])
    edges[0] = dict(edges[0], sr=-edges[0]["sr"])
    with pytest.raises(FitError, match="wrong way"):
        mf.slew_summary(edges)


# ---------------------------------------------------------------------------------- figures

def test_parse_figures_known_and_last():
    text = "f3db_mhz = 11.5\nother line\nf3db_mhz = 12.25\npeak_db = 0\n"
    assert mf.parse_figures(text, ["f3db_mhz", "peak_db"]) == {"f3db_mhz": 12.25, "peak_db": 0.0}


@pytest.mark.parametrize("text", ["peak_db = 0\n", "f3db_mhz = twelve\n", "f3db_mhz = nan\n", ""])
def test_parse_figures_missing_or_garbled(text):
    with pytest.raises(FitError):
        mf.parse_figures(text, ["f3db_mhz"])


def test_flatness_known_in_both_orders():
    cm = np.linspace(0, 1.8, 19)
    y = np.full(19, 100.0)
    y[2] = 50.0            # 0.2 V: outside the 0.4 to 1.4 V window
    y[9] = 130.0           # 0.9 V
    y[12] = 90.0           # 1.2 V
    for c, v in ((cm, y), (cm[::-1], y[::-1])):
        r, rm, at_min, at_max = mf.flatness(c, v)
        assert r == pytest.approx(130 / 50)
        assert rm == pytest.approx(130 / 90)
        assert at_min == pytest.approx(0.2) and at_max == pytest.approx(0.9)


def test_flatness_rejects():
    cm = np.linspace(0, 1.8, 19)
    with pytest.raises(FitError):
        mf.flatness(cm, np.zeros(19) + 1.0 * (np.arange(19) != 4) - 0.0)   # a zero
    with pytest.raises(FitError):
        mf.flatness(cm[:5], np.ones(5))                                    # no window
    with pytest.raises(FitError):
        mf.flatness(cm, np.ones(18))


def test_err_pct_known():
    assert mf.err_pct(11.0, 10.0) == pytest.approx(10.0)
    assert mf.err_pct(9.0, 10.0) == pytest.approx(10.0)
    assert mf.err_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(FitError):
        mf.err_pct(10.0, 0.0)


def test_bw_errors_worst_in_both_orders():
    a = [(0.2, 10.0, 11.0), (0.9, 10.0, 10.5), (1.6, 10.0, 8.0)]
    for runs in (a, a[::-1]):
        worst, errs = mf.bw_errors(runs)
        assert worst == pytest.approx(20.0)
        assert sorted(errs) == pytest.approx([5.0, 10.0, 20.0])
    with pytest.raises(FitError):
        mf.bw_errors([])


# ---------------------------------------------------------------------------------- the model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the model's own test cannot run")
    d = tmp_path_factory.mktemp("va")
    out = d / "salvo_buf.osdi"
    r = subprocess.run(["openvaf", str(ROOT / "model" / "salvo_buf.va"), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and out.exists(), r.stdout + r.stderr
    return out


@pytest.mark.parametrize("vin", [0.9, 0.1, 1.7])
def test_model_loop_gain_is_its_equations(osdi, tmp_path, vin):
    """The compiled model in unity gain with a pad network of riso and cl, the loop broken by
    a voltage probe between out and inm (the model's inm draws no current, so the Tian probe's
    current loop gain is infinite and T is the voltage loop gain): its loop gain must be
    a0 (1 + j f/fz) (1 - j f/zr) / ((1 + j f/p1) (1 + j f/p2)) with p1 = gm / (2 pi a0 cc),
    fz = 1 / (2 pi riso cl), and fit_loop must return the card's a0, p1, p2 and zr; also
    0.1 V from either rail, where nothing but the swing limits (1 mV) may load the loop."""
    gm, cc, a0, p2, zr, riso, cl = 280e-6, 4.5e-12, 3e4, 33e6, 57e6, 270.0, 10e-12
    knots = " ".join(f"gm{k:02d}={gm} it{k:02d}=100e-6" for k in range(13))
    deck = f"""model loop gain
.model mbuf salvo_buf {knots} vfit=1.8 cc={cc} a0={a0} p2={p2} zr={zr} cl={cl} riso={riso}
+ vlo=1e-3 vhi=1e-3
Vdd vdd 0 1.8
Vin inp 0 {vin}
N1 inp inm out vdd 0 mbuf
Rs out pad {riso}
Cl pad 0 {cl}
Vi inm out dc 0 ac 1
.control
pre_osdi {osdi}
op
ac dec 40 0.01 1G
let t = -v(out)/v(inm)
let tr = real(t)
let tim = imag(t)
set wr_singlescale
set wr_vecnames
wrdata {tmp_path}/t.txt tr tim
.endc
.end
"""
    (tmp_path / "m.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "m.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "rror" not in r.stdout + r.stderr, r.stdout[-2000:] + r.stderr[-2000:]
    d = mf.read_table(tmp_path / "t.txt", 3)
    f, t = d[:, 0], d[:, 1] + 1j * d[:, 2]
    fz = 1 / (2 * math.pi * riso * cl)
    p1 = gm / (2 * math.pi * a0 * cc)
    s = 1j * f
    want = a0 * (1 + s / fz) * (1 - s / zr) / ((1 + s / p1) * (1 + s / p2))
    sel = f < 2e8
    assert np.max(np.abs(t[sel] / want[sel] - 1)) < 0.01
    fit = mf.fit_loop(f, t, fz)
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["p1"] == pytest.approx(p1, rel=5e-3)
    assert fit["p2"] == pytest.approx(p2, rel=5e-3)
    assert fit["zr"] == pytest.approx(zr, rel=5e-3)


def tanh_slew(dv, gm, islew, cc):
    """30 % to 70 % slew rate of a step dv through i = islew tanh(gm vid / islew) into cc (the
    output following the Miller node): the time is the integral of cc du / i(u) from 0.3 dv
    to 0.7 dv of the remaining step u, (cc / gm) ln(sinh(0.7 a) / sinh(0.3 a)), a = gm dv / islew."""
    a = gm * abs(dv) / islew
    return 0.4 * abs(dv) * gm / (cc * math.log(math.sinh(0.7 * a) / math.sinh(0.3 * a)))


def test_tanh_slew_limits():
    # a large step slews at islew / cc; a small one settles at the linear rate
    assert tanh_slew(100.0, 280e-6, 60e-6, 4.5e-12) == pytest.approx(60e-6 / 4.5e-12, rel=0.01)
    lin = 0.4 * 0.01 * 280e-6 / (4.5e-12 * math.log(7 / 3))
    assert tanh_slew(0.01, 280e-6, 60e-6, 4.5e-12) == pytest.approx(lin, rel=1e-3)


def test_model_slews_as_its_tanh(osdi, tmp_path):
    """The compiled model as a follower into 10 pF (second pole at 500 MHz, so that the
    output follows the Miller node), 0.4 V steps at its input at common modes where its islew
    knots give 40 uA (low side) and 100 uA (high side): the output's 30-70 % slew rate is the
    tanh integral's for that current, and the output stops at vlo above vss for a 0 V input."""
    cc, gm = 4.5e-12, 280e-6
    it = [40e-6] * 5 + [70e-6] * 3 + [100e-6] * 5
    knots = " ".join(f"gm{k:02d}={gm} it{k:02d}={it[k]}" for k in range(13))
    deck = f"""model slew
.model mbuf salvo_buf {knots} vfit=1.8 cc={cc} a0=3e4 p2=500e6 cl=10e-12 riso=10
+ vlo=0.05 vhi=0.05
Vdd vdd 0 1.8
Vin inp 0 pwl(0 0.15 1u 0.15 1.002u 0.55 2.5u 0.55 2.502u 0.15 4u 0.15 4.002u 1.25
+ 5.5u 1.25 5.502u 1.65 7u 1.65 7.002u 1.25 8.5u 1.25 8.502u 0 10u 0)
N1 inp out out vdd 0 mbuf
Rs out pad 10
Cl pad 0 10p
.control
pre_osdi {osdi}
tran 1n 10u 0 1n
set wr_singlescale
set wr_vecnames
wrdata {tmp_path}/s.txt v(inp) v(pad)
.endc
.end
"""
    (tmp_path / "s.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "s.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "rror" not in r.stdout + r.stderr, r.stdout[-2000:] + r.stderr[-2000:]
    d = mf.read_table(tmp_path / "s.txt", 3)
    e = mf.slew_edges(d[:, 0], d[:, 1], d[:, 2])
    assert len(e) == 6
    # low side (0.15 <-> 0.55 V): 40 uA; high side (1.25 <-> 1.65 V): 100 uA
    for k, isl, sign in ((0, 40e-6, 1), (1, 40e-6, -1), (3, 100e-6, 1), (4, 100e-6, -1)):
        want = tanh_slew(0.4, gm, isl, cc)
        assert e[k]["sr"] == pytest.approx(sign * want, rel=0.03), k
    # half the current would be 20 % slower on the high side: outside the 3 %
    assert tanh_slew(0.4, gm, 50e-6, cc) < 0.85 * tanh_slew(0.4, gm, 100e-6, cc)
    assert mf.swing(d[:, 0], d[:, 2], 10e-6) == pytest.approx(0.05, abs=0.01)
