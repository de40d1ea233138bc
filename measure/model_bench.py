"""The model bench: fits model/salvo_buf.va at one corner and compares it with the transistors.

Run by signoff as the command bench "model" (signoff/salvo.toml), from the project's root, with
SIGNOFF_HEADER (the corner's models, temperature and vdd), SIGNOFF_NETLIST (the configured
blocks: salvo_mux, salvo_bias, salvo_pad and the extracted salvo_core), SIGNOFF_DIR (this run's
folder) and SIGNOFF_VDD set. Each ngspice run has its own folder under SIGNOFF_DIR with its deck
(run.sp) and log (run.log); one ngspice at a time, one thread each.

  1. gm run (benches/model_gm.sp): gm and the pairs' current (the slew current) against common
     mode from the three stages' schematics
  2. loop run (benches/model_loop.sp): the extracted core's loop gain T(f) at 0.9 V, and the pad
     network's pole; fit_loop gives a0, p1 (and with gm, cc), p2 and the feedforward zero zr
  3. slew run (benches/model_slew.sp): steps on the extracted core in the port, the output's
     slew rates (compared with the model's on the same deck) and its swing at either rail
  4. the fit (measure/model_fit.py) and the model card $SIGNOFF_DIR/salvo_buf_fit.sp
  5. OpenVAF builds model/salvo_buf.va into $SIGNOFF_DIR/salvo_buf.osdi
  6. benches/ac.sp at common modes 0.2, 0.9 and 1.6 V, once with the extracted core and once
     with the model in its place (model/salvo_core_model.sp; mux, bias and pad network stay
     transistors): f3db of each

Printed figures (model.NAME in the configuration): bw_err_pct = 100 |f3db_model -
f3db_transistors| / f3db_transistors, the worst of the three common modes (row
model_bandwidth), each common mode's f3db both ways, and each fitted parameter. Any failed run,
missing table or failed fit ends the bench with exit 1 and the reason on stderr.
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit as mf  # noqa: E402

ROOT = os.getcwd()
VCMS = (0.2, 0.9, 1.6)          # the ac bench's common modes (row bandwidth)
VCM_LOOP = 0.9                  # the loop run's common mode (the loop bench's middle one)
CL = 10e-12                     # the pad load of every bench
NGSPICE_S = 900                 # a run's time limit (s)
# the ngspice settings of signoff's own runs, so that the transistor figures are the same
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# blocks that SIGNOFF_NETLIST supplies: a deck's own include of them is dropped
SUPPLIED = ("salvo_core.sp", "salvo_mux.sp", "salvo_bias.sp", "salvo_pad.sp")


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (the bench runs under signoff)")
    return v


def compose(deck, header, netlist, replace=None, params=None, pre=()):
    """A runnable deck from a bench deck: its title, the corner's header, the configured netlist,
    then the deck less its includes of the supplied blocks, with $ROOT resolved. replace maps an
    include's file name to another path; params sets .param lines; pre adds lines after the
    netlist (the model's card and its osdi)."""
    with open(os.path.join(ROOT, deck)) as f:
        lines = f.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"] + list(pre)
    for line in lines[1:]:
        s = line.replace("$ROOT", ROOT)
        m = re.match(r"^\.include\s+(\S+)", s, re.I)
        if m:
            name = os.path.basename(m.group(1))
            if name in SUPPLIED:
                continue
            if replace and name in replace:
                s = f".include {replace[name]}"
        if params:
            m = re.match(r"^\.param\s+(\w+)\s*=", s, re.I)
            if m and m.group(1) in params:
                s = f".param {m.group(1)}={params[m.group(1)]}"
        out.append(s)
    return "\n".join(out) + "\n"


def run_ngspice(folder, text):
    """Runs one deck in its own folder; returns the log's text. A non-zero exit, a time-out or an
    error line in the log is a failed run."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    log = os.path.join(folder, "run.log")
    try:
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=f,
                               stderr=subprocess.STDOUT, timeout=NGSPICE_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: ngspice timed out after {NGSPICE_S} s")
    with open(log) as f:
        text = f.read()
    if r.returncode != 0:
        raise BenchError(f"{folder}: ngspice exit {r.returncode} (see run.log)")
    bad = [ln for ln in text.splitlines()
           if re.match(r"^\s*(error|fatal)\b", ln, re.I) or "simulation(s) aborted" in ln
           or re.search(r"\bmeas\w*\b.*\bfailed\b", ln, re.I) or "timestep too small" in ln]
    if bad:
        raise BenchError(f"{folder}: {bad[0].strip()[:120]}")
    return text


def fmt(x):
    return f"{x:.6g}"


def tag(vcm):
    return f"{vcm:.1f}".replace(".", "p")


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    fig = {}

    # 1. gm and the pairs' current against common mode (schematics of the three stages)
    run_ngspice(os.path.join(work, "gm"), compose("benches/model_gm.sp", header, netlist))
    g = mf.read_table(os.path.join(work, "gm", "gm_cm.txt"), 3)
    vfit = g[-1, 0]
    if abs(vfit - vdd) > 1e-3:
        raise BenchError(f"gm run: the sweep ends at {vfit} V, the corner's vdd is {vdd} V")
    knots, gm_err = mf.fit_knots(g[:, 0], g[:, 1], vfit, "gm")
    iknots, it_err = mf.fit_knots(g[:, 0], g[:, 2], vfit, "pair current")
    vf = np.linspace(0, vfit, 1001)
    fine = mf.knot_curve(knots, vfit, vf)
    ifine = mf.knot_curve(iknots, vfit, vf)
    fig["gm_mid_us"] = 1e6 * mf.knot_curve(knots, vfit, 0.5 * vfit)[0]
    fig["gm_min_us"] = 1e6 * fine.min()
    fig["gm_max_us"] = 1e6 * fine.max()
    fig["gm_ratio"] = fine.max() / fine.min()
    fig["gm_fit_err_pct"] = gm_err
    # the slew current: the pairs' current, largest at the rails (printed: the largest, and mid-rail)
    fig["islew_ua"] = 1e6 * ifine.max()
    fig["islew_mid_ua"] = 1e6 * mf.knot_curve(iknots, vfit, 0.5 * vfit)[0]
    fig["islew_fit_err_pct"] = it_err

    # 2. loop gain of the extracted core, and the pad network's pole
    run_ngspice(os.path.join(work, "loop"),
                compose("benches/model_loop.sp", header, netlist, params={"vcm": VCM_LOOP}))
    lt = mf.read_table(os.path.join(work, "loop", "loop_t.txt"), 4)
    fz = mf.pad_pole(lt[:, 0], lt[:, 3])
    lp = mf.fit_loop(lt[:, 0], lt[:, 1] + 1j * lt[:, 2], fz)
    riso = 1 / (2 * math.pi * fz * CL)
    ro = 1 / (2 * math.pi * lp["p2"] * CL) - riso
    if ro <= 0:
        raise BenchError(f"fit: second pole {lp['p2']:.4g} Hz lies above the pad network's own "
                         f"{fz:.4g} Hz: no output resistance makes it")
    gm_loop = mf.knot_curve(knots, vfit, VCM_LOOP)[0]
    cc = gm_loop / (2 * math.pi * lp["gbw"])
    fig.update(a0_db=20 * math.log10(lp["a0"]), p1_hz=lp["p1"], p1_3db_hz=lp["p1_3db"] or 0.0,
               fu_mhz=lp["fu"] / 1e6, gbw_mhz=lp["gbw"] / 1e6, p2_hz=lp["p2"], zr_hz=lp["zr"],
               pm_tr_deg=lp["pm_deg"], cc_pf=cc * 1e12, riso_ohm=riso, ro_ohm=ro)

    # 3. slew rates and swing of the extracted core
    run_ngspice(os.path.join(work, "slew"), compose("benches/model_slew.sp", header, netlist))
    s = mf.read_table(os.path.join(work, "slew", "slew.txt"), 3)
    ss = mf.slew_summary(mf.slew_edges(s[:, 0], s[:, 1], s[:, 2]))
    fig.update(sr_mid_vus=ss["sr_mid"] / 1e6, sr_rail_vus=ss["sr_rail"] / 1e6)
    vlo = mf.swing(s[:, 0], s[:, 2], 14.5e-6)
    vhi = vdd - mf.swing(s[:, 0], s[:, 2], 16e-6)
    if not (0 <= vlo < 0.3 and 0 <= vhi < 0.3):
        raise BenchError(f"slew run: output swing {vlo:.3f} V above vss, {vhi:.3f} V below vdd")
    fig.update(vlo_mv=vlo * 1e3, vhi_mv=vhi * 1e3)

    # 4. the model card
    card = os.path.join(work, "salvo_buf_fit.sp")
    prm = [f"gm{k:02d}={fmt(v)}" for k, v in enumerate(knots)]
    prm += [f"it{k:02d}={fmt(v)}" for k, v in enumerate(iknots)]
    prm += [f"vfit={fmt(vfit)}", f"cc={fmt(cc)}", f"a0={fmt(lp['a0'])}", f"p2={fmt(lp['p2'])}",
            f"zr={fmt(lp['zr'] if math.isfinite(lp['zr']) else 1e15)}",
            f"cl={fmt(CL)}", f"riso={fmt(riso)}",
            f"vlo={fmt(max(vlo, 1e-4))}", f"vhi={fmt(max(vhi, 1e-4))}"]
    with open(card, "w") as f:
        f.write(f"* salvo_buf_fit: model/salvo_buf.va fitted at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write("* (written by measure/model_bench.py from this corner's transistor runs)\n")
        f.write(".model salvo_buf_fit salvo_buf\n")
        for i in range(0, len(prm), 6):
            f.write("+ " + " ".join(prm[i:i + 6]) + "\n")

    # 5. the model from source
    osdi = os.path.join(work, "salvo_buf.osdi")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model/salvo_buf.va"), "-o", osdi],
                       capture_output=True, text=True, timeout=300)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed: " + (r.stdout + r.stderr)[-800:])

    # 6. closed-loop bandwidth, transistors and model, the same deck (benches/ac.sp)
    port_model = os.path.join(work, "salvo_port_model.sp")
    with open(os.path.join(ROOT, "cells/salvo_port.sp")) as f:
        port = f.read()
    port_m = re.sub(r"(\n\+[^\n]*\s)salvo_core(\s*\n)", r"\1salvo_core_model\2", port)
    if port_m == port:
        raise BenchError("cells/salvo_port.sp: the core's instance (xcore ... salvo_core) not found")
    with open(port_model, "w") as f:
        f.write("* salvo_port with the model in the core's place: cells/salvo_port.sp, its xcore\n"
                "* instance changed to salvo_core_model (written by measure/model_bench.py)\n" + port_m)
    pre_model = [f".include {os.path.join(ROOT, 'model/salvo_core_model.sp')}", f".include {card}",
                 ".control", f"pre_osdi {osdi}", ".endc"]
    runs = []
    for vcm in VCMS:
        t = tag(vcm)
        ftr = mf.parse_figures(run_ngspice(
            os.path.join(work, f"ac_tr_{t}"),
            compose("benches/ac.sp", header, netlist, params={"vcm": vcm})), ["f3db_mhz"])["f3db_mhz"]
        fmo = mf.parse_figures(run_ngspice(
            os.path.join(work, f"ac_model_{t}"),
            compose("benches/ac.sp", header, netlist, params={"vcm": vcm},
                    replace={"salvo_port.sp": port_model}, pre=pre_model)), ["f3db_mhz"])["f3db_mhz"]
        fig[f"f3db_tr_{t}_mhz"] = ftr
        fig[f"f3db_model_{t}_mhz"] = fmo
        runs.append((vcm, ftr, fmo))
    worst, errs = mf.bw_errors(runs)
    for (vcm, _, _), e in zip(runs, errs):
        fig[f"bw_err_{tag(vcm)}_pct"] = e
    fig["bw_err_pct"] = worst

    # the model's own slew rates on the slew run's steps, for comparison with the transistors'
    run_ngspice(os.path.join(work, "slew_model"),
                compose("benches/model_slew.sp", header, netlist,
                        replace={"salvo_port.sp": port_model}, pre=pre_model))
    sm = mf.read_table(os.path.join(work, "slew_model", "slew.txt"), 3)
    ssm = mf.slew_summary(mf.slew_edges(sm[:, 0], sm[:, 1], sm[:, 2]))
    fig.update(sr_mid_model_vus=ssm["sr_mid"] / 1e6, sr_rail_model_vus=ssm["sr_rail"] / 1e6)

    with open(os.path.join(work, "model_fit.json"), "w") as f:
        json.dump(dict(corner=os.environ.get("SIGNOFF_CORNER"), vdd=vdd, knots=list(knots),
                       iknots=list(iknots),
                       figures=fig, card=card, osdi=osdi), f, indent=1)
    for k, v in fig.items():
        print(f"{k} = {fmt(v)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mf.FitError, OSError, subprocess.SubprocessError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
