#!/usr/bin/env python3
"""Total harmonic distortion of a periodic waveform written by ngspice's wrdata.

    python3 measure/thd.py FILE --f0 100e3 --periods 4 [--harmonics 9]

FILE comes from, after a transient run,

    linearize v(pad)
    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(pad)

that is a line of column names (time v(pad)), then one row of two numbers (time in s,
voltage in V) for each point of an even time grid. A relative FILE is looked for in
$SIGNOFF_DIR when that is set (signoff starts a bench's post script in the project's
root, and the deck writes in its run folder), else in the working folder.

The last --periods whole periods of f0 are taken (the start-up comes before), the mean is
removed, and the one-sided spectrum gives the peak amplitude A_k at k*f0. Printed:

    thd_dbc  = 10*log10(sum_{k=2..H} A_k^2 / A_1^2)   harmonics at or above Nyquist left out
    fund_vpk = A_1                                      peak volts, not rms
    hK_dbc   = 20*log10(A_K / A_1)                      K = 2..H

each as "name = number". A power of zero reads as FLOOR_DB, never -inf. Any fault in the
record (missing, empty, garbled, non-numeric or non-finite values, too short, uneven step,
a window that is not a whole number of steps, no fundamental) exits 1 with a message on
stderr and prints no figure.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

FLOOR_DB = -300.0          # a ratio of zero prints as this, so that every figure is finite
STEP_SPREAD = 1e-3         # largest relative step deviation accepted (linearize gives an even grid)
WRDATA_DIGITS = 9          # wrdata prints %.8e: a printed time is exact to 5e-9 of itself
COHERENCE = 1e-2           # the window must be a whole number of steps to this fraction of a step
FUND_MIN_VPK = 1e-6        # below this there is no fundamental to refer the harmonics to


class ThdError(ValueError):
    """A record that cannot give a THD figure."""


@dataclass
class ThdResult:
    thd_dbc: float
    fund_vpk: float
    harmonics_dbc: dict = field(default_factory=dict)   # order k -> dBc, for each k below Nyquist
    skipped: list = field(default_factory=list)         # orders at or above Nyquist

    def lines(self):
        out = ["thd_dbc = %.4f" % self.thd_dbc, "fund_vpk = %.6g" % self.fund_vpk]
        out += ["h%d_dbc = %.4f" % (k, db) for k, db in sorted(self.harmonics_dbc.items())]
        return out


def _db(ratio, per):
    """per*log10(ratio), with FLOOR_DB for a ratio of zero or below the floor."""
    if ratio <= 0.0:
        return FLOOR_DB
    return max(per * math.log10(ratio), FLOOR_DB)


def read_wrdata(path):
    """Reads a two-column wrdata file (header line, then time and value rows).

    Returns (t, v) as float arrays. Raises ThdError on a missing, empty or garbled file, on
    values that are not finite numbers, and on fewer than two rows.
    """
    try:
        with open(path, "r", encoding="ascii") as f:
            text = f.read()
    except FileNotFoundError:
        raise ThdError("%s: no such file" % path)
    except (OSError, UnicodeDecodeError) as e:
        raise ThdError("%s: cannot read: %s" % (path, e))

    lines = text.splitlines()
    if not lines or not text.strip():
        raise ThdError("%s: empty file" % path)

    header = lines[0].split()
    if len(header) != 2:
        raise ThdError("%s:1: expected a header of two column names (time v(...)), read %r"
                       % (path, lines[0].strip()))
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise ThdError("%s:1: the first line holds numbers, not column names "
                       "(write it with 'set wr_vecnames')" % path)

    rows = []
    for n, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue            # a blank line; a second record after it fails the step check
        if len(tokens) != 2:
            raise ThdError("%s:%d: expected two numbers (time, value), read %r"
                           % (path, n, line.strip()))
        try:
            t, v = float(tokens[0]), float(tokens[1])
        except ValueError:
            raise ThdError("%s:%d: not a number in %r" % (path, n, line.strip()))
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ThdError("%s:%d: value not finite in %r" % (path, n, line.strip()))
        rows.append((t, v))

    if len(rows) < 2:
        raise ThdError("%s: %d data row(s), a record needs many" % (path, len(rows)))
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1]


def _even_step(t):
    """The step of an even grid t; ThdError if the grid is uneven or not increasing."""
    d = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if not step > 0.0:
        raise ThdError("time does not increase")
    # STEP_SPREAD of the step, plus what the printed digits of the times can account for
    allowed = STEP_SPREAD * step + 2.0 * 10.0 ** (1 - WRDATA_DIGITS) * np.max(np.abs(t))
    worst = np.max(np.abs(d - step))
    if worst > allowed:
        raise ThdError("uneven time step: steps from %.4g to %.4g s about %.4g s "
                       "(relative spread %.3g; run 'linearize' before wrdata)"
                       % (np.min(d), np.max(d), step, worst / step))
    return step


def thd(t, v, f0, periods=4, harmonics=9):
    """THD of the last `periods` whole periods of f0 in the evenly sampled record (t, v).

    Returns a ThdResult. Raises ThdError on an uneven step, a record shorter than `periods`
    periods, a window that is not a whole number of steps, or no fundamental.
    """
    if not (f0 > 0.0 and math.isfinite(f0)):
        raise ThdError("f0 must be a positive frequency, got %r" % f0)
    if int(periods) != periods or periods < 1:
        raise ThdError("periods must be a whole number from 1, got %r" % periods)
    if int(harmonics) != harmonics or harmonics < 2:
        raise ThdError("harmonics must be a whole number from 2, got %r" % harmonics)
    periods, harmonics = int(periods), int(harmonics)

    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ThdError("time and value must be two rows of equal length, from 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ThdError("record holds NaN or infinite values")

    step = _even_step(t)
    exact = periods / (f0 * step)          # samples in the window
    n = int(round(exact))
    if abs(exact - n) > COHERENCE:
        raise ThdError("%d periods of %.6g Hz are %.4f steps of %.6g s, not a whole number: "
                       "choose a step that divides the period" % (periods, f0, exact, step))
    if len(t) < n:
        raise ThdError("record is %.6g s, %.3f periods of %.6g Hz; %d whole periods needed"
                       % (t[-1] - t[0] + step, len(t) * step * f0, f0, periods))
    if 2 * periods >= n:
        raise ThdError("step %.4g s puts f0 = %.6g Hz at or above Nyquist" % (step, f0))

    x = v[-n:]                             # the last whole periods; the start-up is before them
    x = x - np.mean(x)
    # A whole number of periods on an even grid: f0 and its harmonics fall exactly on the bins
    # periods*k, so the window is rectangular (no leakage to weigh against) and the one-sided
    # peak amplitude at bin b (0 < b < n/2) is 2|X[b]|/n.
    spec = np.fft.rfft(x)
    amp = lambda b: 2.0 * abs(spec[b]) / n

    a1 = amp(periods)
    orders = [k for k in range(2, harmonics + 1) if 2 * k * periods < n]
    skipped = [k for k in range(2, harmonics + 1) if 2 * k * periods >= n]
    if not orders:
        raise ThdError("step %.4g s leaves no harmonic of %.6g Hz below Nyquist" % (step, f0))
    ak = {k: amp(k * periods) for k in orders}

    largest = max(ak.values())
    if a1 < FUND_MIN_VPK or a1 <= largest:
        raise ThdError("no fundamental at %.6g Hz: %.3g V peak, largest harmonic %.3g V peak"
                       % (f0, a1, largest))

    power = sum(a * a for a in ak.values())
    return ThdResult(thd_dbc=_db(power / (a1 * a1), 10.0),
                     fund_vpk=a1,
                     harmonics_dbc={k: _db(a / a1, 20.0) for k, a in ak.items()},
                     skipped=skipped)


def _resolve(path):
    """A relative path is taken in $SIGNOFF_DIR when set (a post script's run folder)."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        return os.path.join(run_dir, path)
    return path


def main(argv=None):
    p = argparse.ArgumentParser(description="THD of the last whole periods of a wrdata record.")
    p.add_argument("file", help="wrdata file: header line, then time and value rows")
    p.add_argument("--f0", type=float, required=True, help="fundamental frequency, Hz")
    p.add_argument("--periods", type=int, default=4, help="whole periods at the record's end")
    p.add_argument("--harmonics", type=int, default=9, help="highest harmonic order counted")
    a = p.parse_args(argv)
    try:
        t, v = read_wrdata(_resolve(a.file))
        r = thd(t, v, a.f0, a.periods, a.harmonics)
    except ThdError as e:
        print("thd.py: error: %s" % e, file=sys.stderr)
        return 1
    if r.skipped:
        print("thd.py: note: harmonics %s at or above Nyquist, left out"
              % ", ".join(map(str, r.skipped)), file=sys.stderr)
    print("\n".join(r.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
