"""Records on the model, too long for CI: doc/model_records.md (make model-records).

    python measure/model_records.py --records build/model_records --corners tt,ss_cold,... \
        --made-by "make model-records" --out doc/model_records.md

For each corner, make model-records first runs the model bench (signoff sim ... model --corner C
--out build/model_records/runs/fit.C, recorded as build/model_records/fit.C.{cmd,out,err,rc}):
its run folder holds the corner's header, the configured netlist, the fitted card and the
compiled model. This script then runs, with that corner's model in the core's place:

  gm flatness   benches/model_gm_fine.sp: the model's gain-bandwidth gm / (2 pi cc) at 361
                common modes, 30 mV to VDD - 30 mV (5 mV steps at 1.8 V; at the rails
                themselves the model's output leaves its swing and the follower opens),
                against the 49 points of the transistors' gm run; max over min over that
                range and over 0.4 to 1.4 V
  THD           benches/model_thd.sp in the port (mux, bias and pad network as transistors,
                10 pF) at 0.9 V: against amplitude at 100 kHz and against frequency at 0.5 V
                peak; measure/thd.py's coherent FFT of the last four periods

and writes the document. Every figure says that it is from the model and names its run. A run
that fails is written as failed with its reason, and the script then exits 1.
"""
import argparse
import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402
import model_fit as mf  # noqa: E402
import thd as thdmod  # noqa: E402

AMPS = (0.1, 0.25, 0.5, 0.7, 0.8)        # V peak at 100 kHz, around 0.9 V (0.1 to 1.7 V at most)
FREQS = (10e3, 30e3, 100e3, 300e3, 1e6)  # Hz at 0.5 V peak


def fit_record(records, corner):
    """The model bench's run at this corner: its record line and its run folder."""
    rc_path = os.path.join(records, f"fit.{corner}.rc")
    try:
        with open(rc_path) as f:
            status, secs, when = f.read().split()
    except (OSError, ValueError):
        raise mb.BenchError(f"{rc_path}: no record of the model bench's run")
    folder = os.path.abspath(os.path.join(records, "runs", f"fit.{corner}", "spec", "model", corner))
    return dict(status=int(status), secs=int(secs), when=when, folder=folder)


def corner_runs(records, corner):
    rec = fit_record(records, corner)
    if rec["status"] != 0:
        raise mb.BenchError(f"the model bench failed at {corner} (exit {rec['status']})")
    d = rec["folder"]
    with open(os.path.join(d, "model_fit.json")) as f:
        fit = json.load(f)
    header, netlist = os.path.join(d, "header.spice"), os.path.join(d, "cells.spice")
    pre = [f".include {os.path.join(mb.ROOT, 'model/salvo_core_model.sp')}",
           f".include {fit['card']}", ".control", f"pre_osdi {fit['osdi']}", ".endc"]
    port_model = os.path.join(d, "salvo_port_model.sp")
    out = os.path.abspath(os.path.join(records, "runs", f"model.{corner}"))
    res = dict(corner=corner, fit=fit, fit_rec=rec, thd_amp={}, thd_freq={})

    t0 = time.time()
    mb.run_ngspice(os.path.join(out, "gm_fine"),
                   mb.compose("benches/model_gm_fine.sp", header, netlist, pre=pre))
    g = mf.read_table(os.path.join(out, "gm_fine", "gbw_cm.txt"), 2)
    cm, gbw = g[:, 0], g[:, 1]
    if len(cm) != 361 or np.any(gbw <= 0):
        raise mb.BenchError(f"{corner}: gain-bandwidth run gave {len(cm)} points or a zero")
    ratio, ratio_mid, cm_min, cm_max = mf.flatness(cm, gbw, 0.4, 1.4)
    cc = float(fit["figures"]["cc_pf"]) * 1e-12
    res["gm"] = dict(ratio=ratio, ratio_mid=ratio_mid,
                     gm_min_us=1e6 * 2 * math.pi * cc * gbw.min(),
                     gm_max_us=1e6 * 2 * math.pi * cc * gbw.max(),
                     cm_at_max=cm_max, cm_at_min=cm_min,
                     secs=time.time() - t0)

    def thd_run(name, amp, f0):
        t1 = time.time()
        folder = os.path.join(out, name)
        mb.run_ngspice(folder, mb.compose("benches/model_thd.sp", header, netlist,
                                          params={"vcm": 0.9, "amp": amp, "f0": f0},
                                          replace={"salvo_port.sp": port_model}, pre=pre))
        t, v = thdmod.read_wrdata(os.path.join(folder, "thd_pad.txt"))
        r = thdmod.thd(t, v, f0, 4)
        return dict(thd_dbc=r.thd_dbc, h2=r.harmonics_dbc.get(2), h3=r.harmonics_dbc.get(3),
                    fund_vpk=r.fund_vpk, secs=time.time() - t1, run=folder)

    for a in AMPS:
        res["thd_amp"][a] = thd_run(f"thd_a{a:g}_f100k", a, 100e3)
    for f0 in FREQS:
        if f0 == 100e3 and 0.5 in res["thd_amp"]:
            res["thd_freq"][f0] = res["thd_amp"][0.5]
        else:
            res["thd_freq"][f0] = thd_run(f"thd_a0.5_f{f0:g}", 0.5, f0)
    return res


def fk(f0):
    return f"{f0 / 1e3:g} kHz" if f0 < 1e6 else f"{f0 / 1e6:g} MHz"


def write_doc(path, made_by, corners, results, failures):
    L = ["<!-- Generated by measure/model_records.py (" + made_by + "); do not edit by hand. -->",
         "# Records on the model",
         "",
         f"Generated by `{made_by}` (measure/model_records.py). Every figure here is **from the "
         "model** (model/salvo_buf.va, fitted at each corner by the model bench), not from the "
         "transistors, except where a line says it is the transistors' (the model bench's own "
         "runs on the stages' schematics and the extracted core). Runs are named by their folder "
         "under build/model_records/runs/ (not committed).",
         ""]
    L += ["## The fit at each corner (the model bench)", "",
          "Run: `signoff sim -j 1 signoff/salvo.toml model --corner C --out "
          "build/model_records/runs/fit.C`. bw_err: 100 |f3db model - f3db transistors| / f3db "
          "transistors, benches/ac.sp, worst of 0.2, 0.9 and 1.6 V (row model_bandwidth, at most "
          "15 %); f3db transistors: the extracted core with the mux, bias and pad network as "
          "schematics.", "",
          "| corner | run time | bw_err % | f3db tr / model at 0.9 V (MHz) | gm mid (uS) | cc (pF) | a0 (dB) | p1 (Hz) | p2 (MHz) | zr (MHz) | R_iso (Ohm) | ro (Ohm) | islew mid / max (uA) | slew mid tr / model (V/us) | slew rail tr / model (V/us) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        r = results.get(c)
        if not r:
            L.append(f"| {c} | failed | | | | | | | | | | | | | |")
            continue
        x = r["fit"]["figures"]
        L.append(f"| {c} | {r['fit_rec']['secs']} s | {x['bw_err_pct']:.1f} | "
                 f"{x['f3db_tr_0p9_mhz']:.2f} / {x['f3db_model_0p9_mhz']:.2f} | {x['gm_mid_us']:.0f} | "
                 f"{x['cc_pf']:.2f} | {x['a0_db']:.1f} | {x['p1_hz']:.0f} | {x['p2_hz'] / 1e6:.1f} | "
                 f"{x['zr_hz'] / 1e6:.1f} | "
                 f"{x['riso_ohm']:.0f} | {x['ro_ohm']:.0f} | {x['islew_mid_ua']:.0f} / {x['islew_ua']:.0f} | "
                 f"{x['sr_mid_vus']:.1f} / {x['sr_mid_model_vus']:.1f} | "
                 f"{x['sr_rail_vus']:.1f} / {x['sr_rail_model_vus']:.1f} |")
    L += ["", "## gm flatness on a fine grid (model)", "",
          "Run: benches/model_gm_fine.sp in build/model_records/runs/model.C/gm_fine: the "
          "model's gain-bandwidth at 361 common modes, 30 mV to VDD - 30 mV (at the rails the "
          "model's output leaves its swing and the follower opens); gm = 2 pi cc times it. The "
          "transistors' figure beside it is the smooth curve's through the 49 points of the "
          "model bench's gm run (schematic), printed by that bench as model.gm_ratio.", "",
          "| corner | gm max/min, 30 mV to VDD - 30 mV (model) | over 0.4 to 1.4 V (model) | gm min / max (uS, model) | at CM (V) | the gm run's curve, 0 V to VDD |",
          "|---|---|---|---|---|---|"]
    for c in corners:
        r = results.get(c)
        if not r:
            L.append(f"| {c} | failed | | | | |")
            continue
        g = r["gm"]
        L.append(f"| {c} | {g['ratio']:.3f} | {g['ratio_mid']:.3f} | {g['gm_min_us']:.0f} / "
                 f"{g['gm_max_us']:.0f} | {g['cm_at_min']:.3f} / {g['cm_at_max']:.3f} | "
                 f"{r['fit']['figures']['gm_ratio']:.3f} |")
    L += ["", "## THD against amplitude, 100 kHz, 0.9 V (model)", "",
          "Run: benches/model_thd.sp in build/model_records/runs/model.C/thd_aA_f100k: the port "
          "with the model in the core's place, 10 pF; measure/thd.py, harmonics 2 to 9 of the "
          "last four periods. Amplitudes are the source's peak volts (0.5 V: the thd row's "
          "1.0 Vpp).", "",
          "| corner | " + " | ".join(f"{a:g} V peak" for a in AMPS) + " |",
          "|---|" + "---|" * len(AMPS)]
    for c in corners:
        r = results.get(c)
        cells = [f"{r['thd_amp'][a]['thd_dbc']:.1f} dBc" if r else "failed" for a in AMPS]
        L.append(f"| {c} | " + " | ".join(cells) + " |")
    L += ["", "## THD against frequency, 0.5 V peak, 0.9 V (model)", "",
          "Run: benches/model_thd.sp in build/model_records/runs/model.C/thd_a0.5_fF (100 kHz: "
          "the amplitude sweep's run).", "",
          "| corner | " + " | ".join(fk(f) for f in FREQS) + " |",
          "|---|" + "---|" * len(FREQS)]
    for c in corners:
        r = results.get(c)
        cells = [f"{r['thd_freq'][f]['thd_dbc']:.1f} dBc" if r else "failed" for f in FREQS]
        L.append(f"| {c} | " + " | ".join(cells) + " |")
    L += ["", "## What the model leaves out", "",
          "The model has no noise, no offset or mismatch, no supply current and no enable, "
          "hold or bias_ok; its input stage is gm(vcm) with a tanh slew limit at the pairs' "
          "current, its loop two poles and the Miller feedforward zero, fitted to the extracted "
          "core's loop gain at 0.9 V only (at 0.2 and 1.6 V it follows gm(vcm)). The thd row "
          "itself ""is judged on transistors (benches/thd.sp).", ""]
    if failures:
        L += ["## Failed runs", ""] + [f"- {c}: {e}" for c, e in failures] + [""]
    with open(path, "w") as f:
        f.write("\n".join(L))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--records", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--made-by", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    corners = a.corners.split(",")
    results, failures = {}, []
    for c in corners:
        try:
            results[c] = corner_runs(a.records, c)
            print(f"{c}: done")
        except (mb.BenchError, mf.FitError, thdmod.ThdError, OSError, KeyError) as e:
            failures.append((c, str(e)))
            print(f"{c}: failed: {e}", file=sys.stderr)
    write_doc(a.out, a.made_by, corners, results, failures)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
