"""The fit of model/salvo_buf.va: its parameters from one corner's transistor runs.

Each function takes a run's data as arrays and returns numbers, or raises FitError when the data
is missing, garbled or does not allow the fit; nothing is guessed or defaulted. The model bench
(measure/model_bench.py) runs the decks and calls these; tests/test_model_fit.py holds their
known-answer tests.

  read_table      a table written by ngspice's wrdata (one header line, then numbers)
  fit_knots       13 knots of the model (gm, or the pairs' current) from the gm run's points
                  against common mode
  knot_curve      the model's gm(vcm) or islew(vcm), the same formula as model/salvo_buf.va
  midband_gbw     |T(f)| f at fu/10, where the loop gain is the Miller integrator's
  pad_pole        the pad network's pole 1 / (2 pi R_iso C_pad) from |v(pad)/v(out)|
  fit_loop        DC gain, the two poles and the Miller feedforward zero of the loop gain T(f)
                  of the extracted core
  slew_edges      slew rate (30 % to 70 % of each step) of every step of a transient
  slew_summary    mid-rail and rail slew (the slower edge of each) and the largest slew rate
  swing           the output's settled level at the end of a window
  parse_figures   "name = number" lines of an ngspice log
  flatness        max over min of a curve against common mode, over all of it and a window
  err_pct         100 |model - transistors| / transistors
  bw_errors       err_pct of f3db at each common mode, and the worst
"""
import math
import re

import numpy as np

N_KNOTS = 13


class FitError(Exception):
    """The data does not allow the fit: missing, garbled or out of the model's reach."""


def read_table(path, ncols):
    """Numbers of a wrdata table (a header line of names, then rows of ncols numbers)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FitError(f"{path}: cannot read ({e.strerror})")
    rows = []
    for i, line in enumerate(lines):
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            if i == 0:
                continue                    # the header line of vector names
            raise FitError(f"{path}:{i + 1}: not a row of numbers: {line.strip()[:60]}")
        if len(vals) != ncols:
            raise FitError(f"{path}:{i + 1}: {len(vals)} columns, {ncols} expected")
        rows.append(vals)
    if not rows:
        raise FitError(f"{path}: no rows")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise FitError(f"{path}: a value is not finite")
    return a


def _weights(v, vfit):
    """Normalised Gaussian weights of the 13 knots at k vfit / 12 (width vfit / 12)."""
    dv = vfit / (N_KNOTS - 1)
    vk = np.arange(N_KNOTS) * dv
    e = np.exp(-((np.asarray(v, float)[:, None] - vk[None, :]) / dv) ** 2)
    return e / e.sum(axis=1, keepdims=True)


def knot_curve(knots, vfit, v):
    """The model's gm (or islew) at common modes v: sum_k gm_k w_k(v) / sum_k w_k(v)."""
    return _weights(np.atleast_1d(v), vfit) @ np.asarray(knots, float)


def fit_knots(cm, gm, vfit, what="gm", max_err_pct=5.0):
    """The 13 knots (least squares) through the gm run's points.

    cm: common modes (V above vss), rising, from 0 V to vfit; gm: the input stage's gm (S) or
    the pairs' current (A), positive; what names it in errors. Returns (knots, worst relative
    error of the fit in %). Raises FitError if the points do not span 0 V to vfit, are too
    few, not rising, not positive, or if the smooth curve misses a point by more than
    max_err_pct."""
    cm = np.asarray(cm, float)
    gm = np.asarray(gm, float)
    if cm.ndim != 1 or cm.shape != gm.shape or len(cm) < 2 * N_KNOTS:
        raise FitError(f"{what} fit: {len(cm)} points, at least {2 * N_KNOTS} needed")
    if not (np.all(np.isfinite(cm)) and np.all(np.isfinite(gm))):
        raise FitError(f"{what} fit: a value is not finite")
    if np.any(np.diff(cm) <= 0):
        raise FitError(f"{what} fit: common modes not rising")
    if np.any(gm <= 0):
        raise FitError(f"{what} fit: a gm is zero or negative")
    if not vfit > 0:
        raise FitError(f"{what} fit: supply not positive")
    step = vfit / (len(cm) - 1)
    if cm[0] > 0.5 * step or abs(cm[-1] - vfit) > 0.5 * step:
        raise FitError(f"{what} fit: common modes {cm[0]:.3f} to {cm[-1]:.3f} V do not span 0 to {vfit:.3f} V")
    knots, *_ = np.linalg.lstsq(_weights(cm, vfit), gm, rcond=None)
    err = 100 * np.max(np.abs(knot_curve(knots, vfit, cm) - gm) / gm)
    if np.any(knots <= 0):
        raise FitError(f"{what} fit: a knot came out zero or negative")
    if err > max_err_pct:
        raise FitError(f"{what} fit: the smooth curve misses a point by {err:.1f} % (at most {max_err_pct})")
    return knots, err


def _cross_down(f, y, level):
    """Frequency where y first falls through level (log-frequency interpolation)."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    i = below[0]
    lf0, lf1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = y[i - 1], y[i]
    return math.exp(lf0 + (level - y0) / (y1 - y0) * (lf1 - lf0))


def pad_pole(f, ratio):
    """The pad network's pole 1 / (2 pi R_iso C_pad) (Hz): where |v(pad)/v(out)| falls to
    1/sqrt(2) of its low-frequency value."""
    f = np.asarray(f, float)
    ratio = np.asarray(ratio, float)
    if len(f) < 3 or f.shape != ratio.shape or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise FitError("pad pole: frequencies missing or not rising")
    if not (0.9 < ratio[0] < 1.1):
        raise FitError(f"pad pole: |v(pad)/v(out)| starts at {ratio[0]:.3g}, not near 1")
    fz = _cross_down(f, ratio / ratio[0], 1 / math.sqrt(2))
    if fz is None:
        raise FitError("pad pole: |v(pad)/v(out)| never falls 3 dB inside the sweep")
    return fz


def fit_loop(f, t, fz):
    """The loop gain T(f) (complex) of the extracted core in unity gain, as the model sees it:
        T(f) = a0 (1 + j f/fz) (1 - j f/zr) / ((1 + j f/p1) (1 + j f/p2))
    fz: the pad network's zero (its pole seen from out, pad_pole()); zr the Miller
    capacitors' feedforward zero, in the right half-plane when positive. a0 is |T| at the
    lowest frequency; p1 makes |T| at fu/10 the measured one (a0 p1, gbw, is then the
    mid-band gain-bandwidth of the integrator, gm / (2 pi Cc)); p2 and zr make the model's T
    at the unity-gain frequency fu equal to the measured one, magnitude and phase (solved in
    turn with p1 until they agree). Returns a dict: a0, p1, p2, zr, fu, gbw, pm_deg (measured
    phase margin), p1_3db (where |T| is 3 dB down, for comparison).
    Raises FitError if T is not a falling loop gain with one unity crossing inside the sweep,
    or if no second pole above fu/20 (and below 100 fu) fits."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) < 10 or f.shape != t.shape or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise FitError("loop fit: frequencies missing or not rising")
    if not np.all(np.isfinite(t)):
        raise FitError("loop fit: a loop gain is not finite")
    mag = np.abs(t)
    a0 = mag[0]
    if not a0 > 10:
        raise FitError(f"loop fit: DC loop gain {a0:.3g}, not a feedback amplifier's")
    if t[0].real <= 0:
        raise FitError("loop fit: the loop gain is negative at DC (positive feedback)")
    if abs(np.angle(t[0])) > math.radians(10):
        raise FitError("loop fit: the lowest frequency is past the first pole")
    fu = _cross_down(f, mag, 1.0)
    if fu is None:
        raise FitError("loop fit: |T| never falls through 1 inside the sweep")
    if np.sum((mag[:-1] >= 1) & (mag[1:] < 1)) != 1:
        raise FitError("loop fit: |T| crosses 1 more than once")
    p1_3db = _cross_down(f, mag, a0 / math.sqrt(2))
    gbw = midband_gbw(f, t, fu)
    if not gbw < a0 * fu / 20:
        raise FitError("loop fit: the first pole is not far below the unity-gain frequency")
    # T at fu and at fm = fu/10 (log-frequency interpolation of real and imaginary parts)
    lf = np.log(f)

    def t_at(fx):
        return complex(np.interp(math.log(fx), lf, t.real), np.interp(math.log(fx), lf, t.imag))

    tu, fm = t_at(fu), fu / 10
    tm = abs(t_at(fm))
    ph = np.unwrap(np.angle(t))
    pm_deg = 180 + math.degrees(float(np.interp(math.log(fu), lf, ph)))
    p1, x, y = gbw / a0, None, None
    for _ in range(30):
        # q = (1 - j fu/zr) / (1 + j fu/p2) = a + j b: with x = fu/p2, y = fu/zr,
        # a - b x = 1 and b + a x = -y
        q = tu * (1 + 1j * fu / p1) / (a0 * (1 + 1j * fu / fz))
        a, b = q.real, q.imag
        if b >= 0:
            raise FitError("loop fit: no phase lag at fu beyond the first pole's")
        x = (a - 1) / b
        if not (0.01 < x < 20):
            raise FitError(f"loop fit: the second pole would be {fu / x if x > 0 else float('nan'):.4g} Hz "
                           f"(fu {fu:.4g} Hz): outside fu/20 to 100 fu")
        y = -(b + a * x)
        # p1 so that |T(fm)| is the measured one with this p2 and zr
        k = a0 * abs((1 + 1j * fm / fz) * (1 - 1j * y * fm / fu) / (1 + 1j * x * fm / fu)) / tm
        if k <= 1:
            raise FitError("loop fit: DC gain too low for the mid-band gain")
        p1_new = fm / math.sqrt(k * k - 1)
        done = abs(p1_new - p1) < 1e-10 * p1
        p1 = p1_new
        if done:
            break
    p2 = fu / x
    zr = fu / y if abs(y) > 1e-6 else math.inf
    gbw = a0 * p1
    return dict(a0=a0, p1=p1, p2=p2, zr=zr, fu=fu, gbw=gbw, pm_deg=pm_deg, p1_3db=p1_3db)


def midband_gbw(f, t, fu):
    """|T(f)| f at fu/10 (log interpolation of |T|): the gain-bandwidth of the loop's integrator
    part, gm / (2 pi Cc) for a Miller amplifier."""
    f = np.asarray(f, float)
    mag = np.abs(np.asarray(t, complex))
    fm = fu / 10
    if not (f[0] < fm < f[-1]):
        raise FitError("mid-band gain-bandwidth: fu/10 outside the sweep")
    return fm * math.exp(float(np.interp(math.log(fm), np.log(f), np.log(mag))))


def slew_edges(t, vin, vout, min_step=0.3):
    """Each step of the source vin and the output's slew rate on it (V/s, signed).

    A step is where vin moves by more than min_step (V) within 20 ns. The output's levels are
    its values just before the step and just before the next one (settled); the slew rate is
    0.4 of the difference over the time from 30 % to 70 % of it. Returns a list of dicts:
    t (step time), v0, v1 (the output's levels), sr (V/s). Raises FitError for a step whose
    output never reaches 70 %."""
    t = np.asarray(t, float)
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if len(t) < 10 or t.shape != vin.shape or t.shape != vout.shape or np.any(np.diff(t) < 0):
        raise FitError("slew: waveform missing or time not rising")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise FitError("slew: a value is not finite")
    # step starts: vin's change over the next 20 ns exceeds min_step, first sample of each
    tn = np.interp(t + 20e-9, t, vin)
    moving = np.abs(tn - vin) > min_step
    starts = [i for i in range(len(t)) if moving[i] and (i == 0 or not moving[i - 1])]
    if not starts:
        raise FitError("slew: no step in the source")
    ends = starts[1:] + [len(t) - 1]
    edges = []
    for i0, i1 in zip(starts, ends):
        v0 = vout[max(i0 - 1, 0)]
        v1 = vout[i1 - 1]
        dv = v1 - v0
        if abs(dv) < 0.5 * min_step:
            raise FitError(f"slew: the output did not follow the step at {t[i0] * 1e6:.3f} us")
        seg_t, seg_v = t[i0:i1], (vout[i0:i1] - v0) / dv
        tx = []
        for lvl in (0.3, 0.7):
            k = np.nonzero(seg_v >= lvl)[0]
            if len(k) == 0 or k[0] == 0:
                raise FitError(f"slew: the output never crossed {int(lvl * 100)} % after {t[i0] * 1e6:.3f} us")
            j = k[0]
            tx.append(seg_t[j - 1] + (lvl - seg_v[j - 1]) / (seg_v[j] - seg_v[j - 1]) * (seg_t[j] - seg_t[j - 1]))
        if tx[1] <= tx[0]:
            raise FitError(f"slew: 70 % before 30 % after {t[i0] * 1e6:.3f} us")
        edges.append(dict(t=t[i0], v0=v0, v1=v1, sr=0.4 * dv / (tx[1] - tx[0])))
    return edges


# the order of benches/model_slew.sp's steps: mid-rail rise and fall, a move to 1.25 V, top
# rail rise and fall, a move to 0.55 V, bottom rail fall and rise, to 0 V, to vdd
SLEW_STEPS = ("mid_rise", "mid_fall", "move", "top_rise", "top_fall", "move", "bot_fall",
              "bot_rise", "to_vss", "to_vdd")


def slew_summary(edges):
    """From slew_edges() of benches/model_slew.sp (its ten steps in SLEW_STEPS' order): sr_mid,
    the slower of the two mid-rail edges; sr_rail, the slowest of the four rail edges; sr_max,
    the fastest of all ten (V/s, magnitudes). Raises FitError for another count of steps or an
    edge of the wrong sign."""
    if len(edges) != len(SLEW_STEPS):
        raise FitError(f"slew: {len(edges)} steps found, {len(SLEW_STEPS)} expected")
    for e, name in zip(edges, SLEW_STEPS):
        want = -1 if ("fall" in name or name == "to_vss") else 1
        if name != "move" and e["sr"] * want <= 0:
            raise FitError(f"slew: step {name} at {e['t'] * 1e6:.3f} us moved the wrong way")
    sr = {name: abs(e["sr"]) for e, name in zip(edges, SLEW_STEPS) if name != "move"}
    return dict(sr_mid=min(sr["mid_rise"], sr["mid_fall"]),
                sr_rail=min(sr["top_rise"], sr["top_fall"], sr["bot_fall"], sr["bot_rise"]),
                sr_max=max(abs(e["sr"]) for e in edges))


def swing(t, vout, t_end):
    """The output's level just before t_end (its last sample before)."""
    t = np.asarray(t, float)
    k = np.nonzero(t < t_end)[0]
    if len(k) == 0:
        raise FitError(f"swing: no sample before {t_end * 1e6:.3f} us")
    return float(np.asarray(vout, float)[k[-1]])


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """The figures names from "name = number" lines of an ngspice log (the last of each).
    Raises FitError if one is missing or not a finite number."""
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        if n not in found:
            raise FitError(f"figure {n} missing from the log")
        try:
            v = float(found[n])
        except ValueError:
            raise FitError(f"figure {n} is not a number: {found[n]!r}")
        if not math.isfinite(v):
            raise FitError(f"figure {n} is not finite")
        out[n] = v
    return out


def flatness(cm, y, lo=0.4, hi=1.4):
    """(max/min of y over all points, max/min over lo <= cm <= hi, cm at the min, cm at the max).
    Raises FitError for unequal lengths, fewer than 3 points in the window, a non-finite or a
    non-positive y."""
    cm = np.asarray(cm, float)
    y = np.asarray(y, float)
    if cm.shape != y.shape or len(cm) < 3:
        raise FitError("flatness: points missing")
    if not (np.all(np.isfinite(cm)) and np.all(np.isfinite(y))) or np.any(y <= 0):
        raise FitError("flatness: a value is not finite or not positive")
    w = (cm >= lo - 1e-9) & (cm <= hi + 1e-9)
    if np.sum(w) < 3:
        raise FitError(f"flatness: fewer than 3 points from {lo} to {hi} V")
    return (y.max() / y.min(), y[w].max() / y[w].min(), float(cm[np.argmin(y)]),
            float(cm[np.argmax(y)]))


def err_pct(model, transistors):
    """100 |model - transistors| / transistors; transistors must be positive."""
    if not (transistors > 0 and math.isfinite(transistors) and math.isfinite(model)):
        raise FitError(f"error against a transistor figure of {transistors!r}")
    return 100 * abs(model - transistors) / transistors


def bw_errors(runs):
    """runs: (vcm, f3db_transistors, f3db_model) for each common mode. Returns (worst err_pct,
    [err_pct of each run in order])."""
    if not runs:
        raise FitError("no bandwidth runs")
    errs = [err_pct(fm, ft) for _, ft, fm in runs]
    return max(errs), errs
