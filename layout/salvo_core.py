"""salvo_core layout: builds build/gds/salvo_core.gds from cells/salvo_core.sp's three stages.

Run with $PYTHON_EXE (klayout.db); `make layout`. Magic's kit device generators draw each
transistor, resistor and MIM array (a Tcl file written to build/gds and run in batch); this script
places them at fixed coordinates and draws straight straps:

  channel P   horizontal metal4 tracks, one per net                       (top)
  row P       pfets: the P pair's well with its own substrate ring, the P side's resistors,
              the vdd well, XMF1's and XMA1's wells
  row N       nfets and the other poly resistors; four isolated p-wells over deep n-well
  channel N   horizontal metal4 tracks, one per net                       (bottom)
  MIM arrays CM1, CM2 on the right, between the two channels; a substrate ring around all.

Each device has its fingers strapped on metal2 (drains above it, sources below it), its gates on
metal1 bars (joined at its left), its guard ring (the generator's tap ring, the body) on the right;
each terminal rises on its own metal3 stub to its net's track. A net with pins in both channels
is joined by a metal3 riser at the left edge. Sizes are the named constants below; each names the
schematic device that it draws.
"""
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
TOP = "salvo_core"

# ---- sizes: (finger width, length, fingers) of each drawn unit, and the schematic device it draws
# salvo_input XMN1, XMN2 (lvt 8/1): each two halves of 4/1, cross-coupled quad with dummies
N_PAIR = (4.0, 1.0, 1)
# salvo_input XMRN (lvt 24/1), in the pair's isolated p-well
N_RN = (8.0, 1.0, 3)
# salvo_input XMTN (80/1)
N_TN = (10.0, 1.0, 8)
# salvo_input XMM0..XMM3 (30/1 units): each unit two halves of 15/1, one row 1 2 3 0 0 3 2 1
N_MIR = (7.5, 1.0, 2)
# salvo_input XMM0, the diode (31.2/1: each output 0.96 of its input), two halves of 15.6/1
N_MIR0 = (7.8, 1.0, 2)
# salvo_input XMW (6.4/1)
N_W = (6.4, 1.0, 1)
# salvo_input XMP1, XMP2 (340/0.18): each two halves of 170/0.18, cross-coupled quad with dummies
P_PAIR = (10.0, 0.18, 17)
# salvo_input XMRP (340/0.16), in the pair's well
P_RP = (10.0, 0.16, 34)
# salvo_input XMTP (270/1)
P_TP = (10.0, 1.0, 27)
# salvo_input XMQ0..XMQ3 (60/1 units): each unit two halves of 30/1, one row 1 2 3 0 0 3 2 1
P_MIR = (10.0, 1.0, 3)
# salvo_input XMQ0, the diode (57/1: each output 1.05 of its input), two halves of 28.5/1
P_MIR0 = (9.5, 1.0, 3)
# salvo_sum XMP1, XMP2 (140/0.7): each four units of 35/0.7, interdigitated A B A B B A B A
P_SUM = (8.75, 0.7, 4)
# salvo_sum XMPC1, XMPC2 (120/0.7): each four units of 30/0.7, interdigitated
P_SUMC = (7.5, 0.7, 4)
# salvo_sum XMN1, XMN2 (lvt 24/1): each four units of 6/1, interdigitated
N_SUM = (6.0, 1.0, 1)
# salvo_sum XMNC1, XMNC2 (lvt 120/1, 16 fingers): each four units of 30/1, interdigitated
N_SUMC = (7.5, 1.0, 4)
# salvo_sum XMF1 (lvt pfet 90/0.35), XMF2 (lvt 100/0.5)
P_F1 = (13.0, 0.35, 8)
N_F2 = (11.5, 0.5, 10)
# salvo_sum XMLL (lvt 6/0.5), XMSL1 and XMSR1..4 (lvt 2.2/4)
N_LL = (6.0, 0.5, 1)
N_SINK = (2.2, 4.0, 1)
# salvo_sum XMA1 (lvt pfet 42/0.35), XMA2 (lvt 15/0.5)
P_A1 = (16.0, 0.35, 3)
N_A2 = (5.75, 0.5, 3)
# salvo_sum XMLR (lvt 240/0.5), XMKT and XMKB (lvt 2/0.5)
N_LR = (10.0, 0.5, 24)
N_K = (2.0, 0.5, 1)
# salvo_output XMOP (600/0.5, 60 fingers), XMON (lvt 120/0.5, 12 fingers)
P_OP = (10.0, 0.5, 60)
N_ON = (10.0, 0.5, 12)
# salvo_output enable gates and off switches
N_HB, P_HB = (0.42, 0.15, 1), (0.84, 0.15, 1)       # XG7, XG8 (hb = NOT hold)
N_ND, P_ND = (1.0, 0.15, 1), (1.0, 0.15, 1)         # XG1 XG2 XG9 XG5, XG3 XG4 XG10
P_ON = (2.0, 0.15, 1)                               # XG6
N_SWN, P_SWP = (2.0, 0.15, 1), (4.0, 0.15, 1)       # XMSWN, XMSWP
# dummies: one finger of their row's unit, the P pair's four (wide enough to stack)
P_PAIR_DUMMY_NF = 4
# poly resistors (kit PCell l): XRN1 XRN2 1p41 l=3.5; XRD1 XRD2 0p69 l=1.8; XRW 0p35 l=180 drawn
# as a snake of 12 segments (Magic extracts the snake's l, bends included, within 0.1 % of 180);
# XRL XRT XRB 5p73 l=0.51 (Magic's P+poly.1a refuses l 0.5); XRG 5p73 l=1; XRZ1 XRZ2 1p41 l=1
R_N, R_D, R_S, R_G, R_Z = 3.5, 1.8, 0.51, 1.0, 1.0
R_W = (15.23, 12)
# salvo_output CM1, CM2 (cap_mim_m3_1 32 x 32 um): each four 16 x 16 units, 2 x 2
C_UNIT = 16.0

# ---- layout grid (um)
TRACK_W, TRACK_PITCH, RAIL_W = 0.4, 0.7, 1.2     # metal4 tracks; vdd and vss wider
STUB_W, RISER_PITCH = 0.4, 0.7                   # metal3 stubs and risers
GROUP_GAP = 2.5                                  # between wells of different nets
DNW_IN = 2.4                                     # deep n-well edge to the devices' rings
DNW_GAP = 7.0                                    # between deep n-wells (dnwell.3: 6.3)
ROW_GAP = 7.0                                    # row N top to row P bottom (nwell to dnwell 4.5)
STACK_GAP = 2.2                                  # between the two rows of a quad
CAP_SPAN = 42.0                                  # a MIM array with its straps, channel to channel
OUTER_RING = 2.0                                 # the core's substrate ring, outside everything

NFET, NLVT, PFET, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20),
              licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
              m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
              m4lbl=(71, 5), diff=(65, 20))


def sn(v):
    return round(round(v / 0.005) * 0.005, 3)


# ---------------------------------------------------------------------------- the netlist drawn
def mos(name, model, size, d, g, s, b):
    return dict(kind="mos", name=name, model=model, w=size[0], l=size[1], nf=size[2],
                nets=dict(d=d, g=g, s=s, b=b))


def dummy(model, size, b, nf=1):
    return mos("dummy", model, (size[0], size[1], nf), b, b, b, b)


def res(name, model, l, a, z, snake=None):
    return dict(kind="res", name=name, model=model, l=l, snake=snake, nets=dict(a=a, z=z, b="vss"))


def groups():
    """Rows of groups: (well, body, devices). well: sub (p substrate), nw (n-well), dnw (isolated
    p-well over deep n-well), ring = substrate guard ring around the group."""
    # -- row N, input stage
    mir_n = [dummy(NFET, N_MIR, "vss")]
    for u in "1230":
        mir_n.append(mos(f"XMM{u}A", NFET, N_MIR0 if u == "0" else N_MIR, "xn" if u == "0" else "sn", "xn", "vss", "vss"))
    for u in "0321":
        mir_n.append(mos(f"XMM{u}B", NFET, N_MIR0 if u == "0" else N_MIR, "xn" if u == "0" else "sn", "xn", "vss", "vss"))
    mir_n.append(dummy(NFET, N_MIR, "vss"))
    # the N pair and XMRN: body at sn (the degenerated tail), so the pair's threshold does not
    # move with common mode; hence the isolated p-well
    # cross-coupled quad: columns (near the channel, far from it) A B / B A, dummy columns
    npair = [(dummy(NLVT, N_PAIR, "sn"), dummy(NLVT, N_PAIR, "sn")),
             (mos("XMN1A", NLVT, N_PAIR, "dn1", "inp", "n1", "sn"),
              mos("XMN2A", NLVT, N_PAIR, "dn2", "inm", "n2", "sn")),
             (mos("XMN2B", NLVT, N_PAIR, "dn2", "inm", "n2", "sn"),
              mos("XMN1B", NLVT, N_PAIR, "dn1", "inp", "n1", "sn")),
             (dummy(NLVT, N_PAIR, "sn"), dummy(NLVT, N_PAIR, "sn")),
             mos("XMRN", NLVT, N_RN, "xp", "vrn", "sn", "sn")]
    nsum = [dummy(NLVT, N_SUM, "vss")]
    for u in "ABABBABA":
        nsum.append(mos("XMN" + ("1" if u == "A" else "2"), NLVT, N_SUM,
                        "dp2" if u == "A" else "dp1", "bl", "vss", "vss"))
    nsum.append(dummy(NLVT, N_SUM, "vss"))
    nsumc = [dummy(NLVT, N_SUMC, "vss")]
    for u in "ABABBABA":
        nsumc.append(mos("XMNC" + ("1" if u == "A" else "2"), NLVT, N_SUMC,
                         "bl" if u == "A" else "irb2", "vcn", "dp2" if u == "A" else "dp1", "vss"))
    nsumc.append(dummy(NLVT, N_SUMC, "vss"))
    row_n = [
        ("sub", "vss", [mos("XMTN", NFET, N_TN, "sn", "vbn", "vss", "vss"),
                        mos("XMW", NFET, N_W, "bp", "vbn", "vss", "vss")] + mir_n +
         [res("dummy", "1p41", R_N, "vss", "vss"), res("XRN1", "1p41", R_N, "n1", "sn"),
          res("XRN2", "1p41", R_N, "n2", "sn"), res("dummy", "1p41", R_N, "vss", "vss")]),
        ("dnw", "sn", npair),
        ("sub", "vss", nsum + nsumc + [
            mos("XMF2", NLVT, N_F2, "isr", "van", "bl", "vss"),
            mos("XMSL1", NLVT, N_SINK, "xl", "vcn", "vss", "vss")] +
         [mos(f"XMSR{i}", NLVT, N_SINK, "gp", "vcn", "vss", "vss") for i in range(1, 5)] + [
            mos("XMA2", NLVT, N_A2, "irt2", "van", "irb1", "vss"),
            mos("XMKB", NLVT, N_K, "dp1", "dp1", "vss", "vss"),
            res("XRB", "5p73", R_S, "irb1", "irb2"), res("XRG", "5p73", R_G, "irb1", "gn")]),
        # the lvt followers, body at source so that the level shifts carry no body effect:
        # each its own isolated p-well (xl, gp)
        ("dnw", "xl", [mos("XMLL", NLVT, N_LL, "vdd", "isr", "xl", "xl")]),
        ("sub", "vss", [mos("XMON", NLVT, N_ON, "out", "gn", "son", "vss")]),
        ("dnw", "gp", [mos("XMLR", NLVT, N_LR, "vdd", "irt2", "gp", "gp")]),
        ("sub", "vss", [res("XRZ1", "1p41", R_Z, "out", "zp"),
                        res("XRZ2", "1p41", R_Z, "out", "zn"),
                        mos("XG7", NFET, N_HB, "hb", "hold", "vss", "vss"),
                        mos("XG1", NFET, N_ND, "nd", "en", "x1", "vss"),
                        mos("XG2", NFET, N_ND, "x1", "ok", "x2", "vss"),
                        mos("XG9", NFET, N_ND, "x2", "hb", "vss", "vss"),
                        mos("XG5", NFET, N_ND, "on", "nd", "vss", "vss"),
                        mos("XMSWN", NFET, N_SWN, "gn", "nd", "vss", "vss")]),
        # the top clamp, body at its source dn1 so that it turns on at one lvt threshold below
        # vdd: its own isolated p-well
        ("dnw", "dn1", [mos("XMKT", NLVT, N_K, "vdd", "vdd", "dn1", "dn1")]),
    ]
    # -- row P
    pdum = (dummy(PFET, P_PAIR, "bp", P_PAIR_DUMMY_NF), dummy(PFET, P_PAIR, "bp", P_PAIR_DUMMY_NF))
    ppair = [pdum,
             (mos("XMP1A", PFET, P_PAIR, "dp1", "inp", "s1", "bp"),
              mos("XMP2A", PFET, P_PAIR, "dp2", "inm", "s2", "bp")),
             (mos("XMP2B", PFET, P_PAIR, "dp2", "inm", "s2", "bp"),
              mos("XMP1B", PFET, P_PAIR, "dp1", "inp", "s1", "bp")),
             pdum,
             mos("XMRP", PFET, P_RP, "xn", "vrp", "tp", "bp")]
    mir_p = [dummy(PFET, P_MIR, "vdd")]
    for u in "1230":
        mir_p.append(mos(f"XMQ{u}A", PFET, P_MIR0 if u == "0" else P_MIR, "xp" if u == "0" else "tp", "xp", "vdd", "vdd"))
    for u in "0321":
        mir_p.append(mos(f"XMQ{u}B", PFET, P_MIR0 if u == "0" else P_MIR, "xp" if u == "0" else "tp", "xp", "vdd", "vdd"))
    mir_p.append(dummy(PFET, P_MIR, "vdd"))
    psum = [dummy(PFET, P_SUM, "vdd")]
    for u in "ABABBABA":
        psum.append(mos("XMP" + ("1" if u == "A" else "2"), PFET, P_SUM,
                        "dn2" if u == "A" else "dn1", "xl", "vdd", "vdd"))
    psum.append(dummy(PFET, P_SUM, "vdd"))
    psumc = [dummy(PFET, P_SUMC, "vdd")]
    for u in "ABABBABA":
        psumc.append(mos("XMPC" + ("1" if u == "A" else "2"), PFET, P_SUMC,
                         "isl" if u == "A" else "irt1", "vcp", "dn2" if u == "A" else "dn1", "vdd"))
    psumc.append(dummy(PFET, P_SUMC, "vdd"))
    row_p = [
        # the P pair and XMRP in their own forward-biased well at bp, a substrate ring around it
        ("nw_ring", "bp", ppair),
        # the P pair's source resistors and the well-bias resistor; the top sense resistors
        ("sub", "vss", [res("dummy", "0p69", R_D, "vss", "vss"),
                        res("XRD1", "0p69", R_D, "tp", "s1"), res("XRD2", "0p69", R_D, "tp", "s2"),
                        res("dummy", "0p69", R_D, "vss", "vss"),
                        res("XRW", "0p35", 180, "tp", "bp", snake=R_W),
                        res("XRL", "5p73", R_S, "isl", "isr"),
                        res("XRT", "5p73", R_S, "irt1", "irt2")]),
        ("nw", "vdd", [mos("XMTP", PFET, P_TP, "tp", "vbp", "vdd", "vdd")] + mir_p + psum + psumc),
        ("nw", "isr", [mos("XMF1", PLVT, P_F1, "bl", "vap", "isr", "isr")]),
        ("nw", "irt2", [mos("XMA1", PLVT, P_A1, "irb1", "vap", "irt2", "irt2")]),
        ("nw", "vdd", [mos("XMOP", PFET, P_OP, "out", "gp", "vdd", "vdd"),
                       mos("XG8", PFET, P_HB, "hb", "hold", "vdd", "vdd"),
                       mos("XG3", PFET, P_ND, "nd", "en", "vdd", "vdd"),
                       mos("XG4", PFET, P_ND, "nd", "ok", "vdd", "vdd"),
                       mos("XG10", PFET, P_ND, "nd", "hb", "vdd", "vdd"),
                       mos("XG6", PFET, P_ON, "on", "nd", "vdd", "vdd"),
                       mos("XMSWP", PFET, P_SWP, "gp", "on", "vdd", "vdd")]),
    ]
    caps = [("XCM1", "zp", "irt2"), ("XCM2", "zn", "gn")]
    return row_n, row_p, caps


# ---------------------------------------------------------------------------- Magic devices
def cell_key(d):
    if d["kind"] == "mos":
        return f"D_{d['model']}_w{d['w']}_l{d['l']}_nf{d['nf']}".replace(".", "p")
    if d["snake"]:
        return f"D_res_{d['model']}_snake{d['snake'][0]}x{d['snake'][1]}".replace(".", "p")
    return f"D_res_{d['model']}_l{d['l']}".replace(".", "p")


def magic_devices(devs):
    """Writes and runs the Tcl that draws each distinct device with the kit's generator."""
    tcl = ["drc off", "proc gen {name dev params} {", "  load $name -force", "  box 0 0 0 0",
           "  set p [sky130::${dev}_defaults]", "  foreach {k v} $params { dict set p $k $v }",
           "  magic::gencell sky130::$dev I {*}$p", "}"]
    seen = []
    for d in devs:
        key = cell_key(d)
        if key in seen:
            continue
        seen.append(key)
        if d["kind"] == "mos":
            prm = f"w {d['w']} l {d['l']} nf {d['nf']} topc 1 botc 1 guard 1 viagr 100"
            tcl.append(f"gen {key} sky130_fd_pr__{d['model']} {{{prm}}}")
        elif d["kind"] == "res":
            if d["snake"]:
                prm = f"l {d['snake'][0]} nx {d['snake'][1]} snake 1 viagr 100"
            else:
                prm = f"l {d['l']} viagr 100"
            tcl.append(f"gen {key} sky130_fd_pr__res_high_po_{d['model']} {{{prm}}}")
    tcl.append(f"gen D_mim sky130_fd_pr__cap_mim_m3_1 {{w {C_UNIT} l {C_UNIT} nx 2 ny 2}}")
    seen.append("D_mim")
    tcl += ["load devlib -force"]
    for i, key in enumerate(seen):
        tcl += [f"box {i * 80}um 0 {i * 80}um 0", f"getcell {key}"]
    tcl += [f"gds write {OUT}/salvo_core_devices.gds", "quit -noprompt"]
    path = os.path.join(OUT, "salvo_core_devices.tcl")
    with open(path, "w") as f:
        f.write("\n".join(tcl) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, path],
                       cwd=OUT, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(f"{OUT}/salvo_core_devices.gds"):
        sys.exit("magic failed:\n" + r.stdout[-3000:] + r.stderr[-3000:])


# ---------------------------------------------------------------------------- drawing
class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.read(os.path.join(OUT, "salvo_core_devices.gds"))
        self.top = self.ly.create_cell(TOP)
        self.cell = self.top                 # where rect() and place() draw
        self.extent = {"N": [], "P": []}     # outlines of the rows' columns and wells
        self.lay = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pins = {"P": [], "N": []}     # (net, x, [ys]) for each channel
        self.geo = {}

    def rect(self, k, x0, y0, x1, y1):
        self.cell.shapes(self.lay[k]).insert(db.DBox(sn(min(x0, x1)), sn(min(y0, y1)),
                                                    sn(max(x0, x1)), sn(max(y0, y1))))

    def via1(self, x, y):
        self.rect("via1", x - .075, y - .075, x + .075, y + .075)
        self.rect("m1", x - .13, y - .16, x + .13, y + .16)
        self.rect("m2", x - .13, y - .16, x + .13, y + .16)

    def via2(self, x, y):
        self.rect("via2", x - .1, y - .1, x + .1, y + .1)
        self.rect("m2", x - .185, y - .185, x + .185, y + .185)
        self.rect("m3", x - .2, y - .2, x + .2, y + .2)

    def via3(self, x, y):
        self.rect("via3", x - .1, y - .1, x + .1, y + .1)
        self.rect("m3", x - .2, y - .2, x + .2, y + .2)
        self.rect("m4", x - .2, y - .2, x + .2, y + .2)

    def mcon(self, x, y):
        self.rect("mcon", x - .085, y - .085, x + .085, y + .085)
        self.rect("m1", x - .145, y - .115, x + .145, y + .115)

    def shapes(self, cell, key):
        return [p.bbox().to_dtype(self.ly.dbu) for p in
                db.Region(cell.begin_shapes_rec(self.lay[key])).merged().each()]

    def analyse(self, key):
        """Where the generator put the device's strips, gate pads, ring and terminals."""
        if key in self.geo:
            return self.geo[key]
        cell = self.ly.cell(key)
        g = {"cell": cell}
        tap = self.shapes(cell, "tap")
        g["ring"] = tap[0] if tap else None
        m1 = self.shapes(cell, "m1")
        rx1 = g["ring"].right
        g["ringm1"] = [b for b in m1 if b.left > rx1 - 0.4][0]
        rest = [b for b in m1 if b.left <= rx1 - 0.4]
        diff = self.shapes(cell, "diff")
        if diff:                                   # a transistor
            dbox = diff[0]
            g["diff"] = dbox
            g["strips"] = sorted([b for b in rest if b.bottom >= dbox.bottom - .01 and
                                  b.top <= dbox.top + .01], key=lambda b: b.left)
            g["top"] = [b for b in rest if b.bottom >= dbox.top]
            g["bot"] = [b for b in rest if b.top <= dbox.bottom]
        else:                                      # a poly resistor: terminal pads
            if rest:
                g["terms"] = sorted(rest, key=lambda b: (b.bottom, b.left))
            else:                                  # the snake: li terminals only
                li = [b for b in self.shapes(cell, "li") if b.width() < 1.0 and b.height() < 3]
                g["terms"] = sorted(li, key=lambda b: b.left)
                g["li_terms"] = True
        self.geo[key] = g
        return g

    def place(self, key, dx, dy):
        cell = self.ly.cell(key)
        self.cell.insert(db.DCellInstArray(cell.cell_index(),
                                           db.DTrans(db.DVector(sn(dx), sn(dy)))))

    def column(self, entry, x, ybase, row):
        """One device, or a stack of two (near the channel, far from it) whose stubs interleave:
        the far one's gate and body stubs 0.8 um further out, its drain and source stubs 0.8 um
        further from the centre."""
        if isinstance(entry, dict):
            xn, r, w = self.device(entry, x + 1.1, ybase, row)
            return xn + 0.5, [r], [w] if w else []
        near, far = entry
        ring = self.analyse(cell_key(far))["ring"]
        if ring.width() < 2.6:
            sys.exit(f"{far['name']}: too narrow to stack (its stubs would meet the near one's)")
        xn, r1, w1 = self.device(near, x + 2.0, ybase, row, 0.1)
        yfar = r1.top + STACK_GAP if row == "N" else r1.bottom - STACK_GAP
        xf, r2, w2 = self.device(far, x + 2.0, yfar, row, 0.9, 0.8)
        return max(xn, xf) + 0.5, [r1, r2], [w for w in (w1, w2) if w]

    # -- one device (ring's left edge at rl); row N stubs run down, row P stubs up
    def device(self, d, rl, ybase, row, gb_off=0.0, ds_off=0.0):
        key = cell_key(d)
        g = self.analyse(key)
        ring = g["ring"]
        ox = sn(rl - ring.left)
        oy = sn(ybase - ring.bottom) if row == "N" else sn(ybase - ring.top)
        self.place(key, ox, oy)
        r = ring.moved(db.DVector(ox, oy))
        xg, xb = sn(r.left - 0.6 - gb_off), sn(r.right + 0.6 + gb_off)
        cy = sn(r.center().y)
        nets = d["nets"]
        pins = []
        # body: the ring's right metal1
        rm = g["ringm1"].moved(db.DVector(ox, oy))
        xr = sn(rm.center().x)
        self.via1(xr, cy)
        self.rect("m2", xr - .13, cy - .2, xb + .2, cy + .2)
        self.via2(xb, cy)
        pins.append((nets["b"], xb, [cy]))
        if d["kind"] == "mos":
            cx = sn(g["diff"].moved(db.DVector(ox, oy)).center().x)
            xd, xs = sn(cx - 0.4 - ds_off), sn(cx + 0.4 + ds_off)
            yu, yl = sn(r.top + 0.55), sn(r.bottom - 0.55)
            dx_, sx_ = [xd], [xs]
            for k, s in enumerate(g["strips"]):
                s = s.moved(db.DVector(ox, oy))
                # each finger's via at the end of its strip nearer its strap, so that drain and
                # source straps do not run side by side over the fingers
                sx = sn(s.center().x)
                if k % 2 == 1:                      # drains between gates, sources at the ends
                    sy = sn(s.top - 0.16)
                    self.via1(sx, sy)
                    self.rect("m2", sx - .13, sy, sx + .13, yu)
                    dx_.append(sx)
                else:
                    sy = sn(s.bottom + 0.16)
                    self.via1(sx, sy)
                    self.rect("m2", sx - .13, yl, sx + .13, sy)
                    sx_.append(sx)
            self.rect("m2", min(dx_) - .2, yu - .2, max(dx_) + .2, yu + .2)
            self.rect("m2", min(sx_) - .2, yl - .2, max(sx_) + .2, yl + .2)
            self.via2(xd, yu)
            self.via2(xs, yl)
            pins.append((nets["d"], xd, [yu]))
            pins.append((nets["s"], xs, [yl]))
            gys = []
            for side in ("top", "bot"):
                pads = [p.moved(db.DVector(ox, oy)) for p in g[side]]
                if not pads:
                    continue
                if side == "top":
                    y0 = min(p.bottom for p in pads)
                    y1 = y0 + 0.32
                else:
                    y1 = max(p.top for p in pads)
                    y0 = y1 - 0.32
                self.rect("m1", xg - .2, y0, max(p.right for p in pads), y1)
                gy = sn((y0 + y1) / 2)
                self.via1(xg, gy)
                self.via2(xg, gy)
                gys.append(gy)
            pins.append((nets["g"], xg, gys))
        else:
            terms = [t.moved(db.DVector(ox, oy)) for t in g["terms"]]
            cx = sn(r.center().x)
            if g.get("li_terms"):                   # snake: both ends at the bottom
                for t, net in zip(terms, (nets["a"], nets["z"])):
                    tx = sn(t.center().x)
                    self.rect("m1", t.left, t.bottom, t.right, t.top)
                    for yy in (t.bottom + 0.3, t.center().y, t.top - 0.3):
                        self.rect("mcon", tx - .085, yy - .085, tx + .085, yy + .085)
                    ty = sn(t.center().y)
                    self.via1(tx, ty)
                    self.via2(tx, ty)
                    pins.append((net, tx, [ty]))
            else:                                   # straight: a below, z above
                for t, net, tx in ((terms[0], nets["a"], sn(cx + 0.4)),
                                   (terms[-1], nets["z"], sn(cx - 0.4))):
                    ty = sn(t.center().y)
                    self.rect("m1", sn(t.center().x), ty - .16, tx, ty + .16)
                    self.via1(tx, ty)
                    self.via2(tx, ty)
                    pins.append((net, tx, [ty]))
        for p in pins:
            self.pins[row].append(p)
        well = None
        nw = self.shapes(g["cell"], "nwell")
        if nw:
            well = nw[0].moved(db.DVector(ox, oy))
        return xb, r, well

    def tap_ring(self, box, width, ptype, net, row, nwell=False):
        """A tap ring inside box (a substrate guard ring, or a deep n-well's n-well ring), tied
        on metal1 along the side facing the channel."""
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        imp = "psdm" if ptype else "nsdm"
        if nwell:
            for b in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                      (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
                self.rect("nwell", *b)
        t = 0.5
        m = (width - t) / 2
        tx0, ty0, tx1, ty1 = x0 + m, y0 + m, x1 - m, y1 - m
        for b in ((tx0, ty0, tx1, ty0 + t), (tx0, ty1 - t, tx1, ty1),
                  (tx0, ty0, tx0 + t, ty1), (tx1 - t, ty0, tx1, ty1)):
            self.rect("tap", *b)
            self.rect("li", *b)
            self.rect(imp, b[0] - .125, b[1] - .125, b[2] + .125, b[3] + .125)
        # licons around, mcons and metal1 on the side facing the channel
        n = int((tx1 - tx0 - 1.6) / 0.5) + 1
        yc = sn(ty0 + t / 2) if row == "N" else sn(ty1 - t / 2)
        yo = sn(ty1 - t / 2) if row == "N" else sn(ty0 + t / 2)
        for i in range(n):
            xx = sn(tx0 + 0.8 + i * 0.5)
            for yy in (yc, yo):
                self.rect("licon", xx - .085, yy - .085, xx + .085, yy + .085)
            self.rect("mcon", xx - .085, yc - .085, xx + .085, yc + .085)
        n = int((ty1 - ty0 - 1.6) / 0.5) + 1
        for i in range(n):
            yy = sn(ty0 + 0.8 + i * 0.5)
            for xx in (sn(tx0 + t / 2), sn(tx1 - t / 2)):
                self.rect("licon", xx - .085, yy - .085, xx + .085, yy + .085)
        self.rect("m1", tx0 + 0.3, yc - .16, tx1 - 0.3, yc + .16)
        xp = sn(tx1 - 0.6)
        self.via1(xp, yc)
        self.via2(xp, yc)
        self.pins[row].append((net, xp, [yc]))

    def row(self, groups, x, ybase, row):
        for well, body, devs in groups:
            if well == "dnw":
                x += DNW_GAP / 2
                x0 = x
                x += DNW_IN - 1.1 + 0.6
            elif well == "nw_ring":
                x += 2.0
                x0 = x
                x += 2.5
            else:
                x0 = x
            boxes, wells = [], []
            for d in devs:
                x, r, w = self.column(d, x, ybase, row)
                boxes += r
                wells += w
                cb = r[0] + r[-1]
                self.extent[row].append(cb.enlarged(0.0, 0.8))      # with its straps
            gb = boxes[0]
            for b in boxes[1:]:
                gb = gb + b
            if wells:
                wb = wells[0]
                for b in wells[1:]:
                    wb = wb + b
                self.rect("nwell", wb.left, wb.bottom, wb.right, wb.top)
                self.extent[row].append(wb)
            if well == "dnw":
                dn = gb.enlarged(DNW_IN, DNW_IN)
                self.rect("dnwell", dn.left, dn.bottom, dn.right, dn.top)
                # n-well ring: 0.5 outside the deep n-well, 1.3 inside, tied to vdd
                self.tap_ring(dn.enlarged(0.5, 0.5), 1.8, False, "vdd", row, nwell=True)
                self.extent[row].append(dn.enlarged(0.5, 0.5))
                x = max(x, dn.right + 0.5) + DNW_GAP / 2
            elif well == "nw_ring":
                # the forward-biased well alone, with its own substrate guard ring at vss
                gr = wb.enlarged(1.5, 1.5)
                self.tap_ring(gr.enlarged(0.6, 0.6), 0.6, True, "vss", row)
                self.extent[row].append(gr.enlarged(0.6, 0.6))
                x = max(x, gr.right + 0.6) + GROUP_GAP
            else:
                x += GROUP_GAP
        return x

    def caps(self, caps, x, yn, yp):
        g = self.ly.cell("D_mim")
        top4 = [b for b in self.shapes(g, "m4") if b.width() > 5]
        bot4 = [b for b in self.shapes(g, "m4") if b.width() <= 5]
        m3 = self.shapes(g, "m3")
        bb = m3[0]
        for b in m3[1:] + top4 + bot4:
            bb = bb + b
        for name, tnet, bnet in caps:
            ox = sn(x + 1.0 - bb.left)
            oy = sn((yn + yp) / 2 - bb.center().y)
            self.place("D_mim", ox, oy)
            v = db.DVector(ox, oy)
            b = bb.moved(v)
            ytop, ybot = sn(b.top + 1.0), sn(b.bottom - 1.0)
            for t in top4:
                t = t.moved(v)
                self.rect("m4", t.left, t.top - 0.5, t.right, ytop + 0.4)
            for t in bot4:
                t = t.moved(v)
                self.rect("m4", t.left, ybot - 0.4, t.right, t.bottom + 0.5)
            self.rect("m4", b.left, ytop - 0.4, b.right, ytop + 0.4)
            self.rect("m4", b.left, ybot - 0.4, b.right, ybot + 0.4)
            xc = sn(b.center().x)
            self.via3(xc, ytop)
            self.via3(xc, ybot)
            self.pins["P"].append((tnet, xc, [ytop]))
            self.pins["N"].append((bnet, xc, [ybot]))
            x = b.right + 3.0
        return x

    def risers(self, xleft, xright, caps):
        """A metal3 riser for each net with pins in both channels, left of the rows or right of
        them, whichever side is nearer its pins (the MIM arrays' pins count at the right).
        Returns the risers' x and where the MIM arrays start."""
        xs, chans = {}, {}
        for ch in ("N", "P"):
            for net, x, _ in self.pins[ch]:
                xs.setdefault(net, []).append(x)
                chans.setdefault(net, set()).add(ch)
        for _, tnet, bnet in caps:
            for net, ch in ((tnet, "P"), (bnet, "N")):
                xs.setdefault(net, []).append(xright + 20.0)
                chans.setdefault(net, set()).add(ch)
        cross = sorted(n for n in chans if len(chans[n]) == 2)
        left = [n for n in cross if min(xs[n]) - xleft <= xright - max(xs[n])]
        right = [n for n in cross if n not in left]
        riser = {n: sn(xleft - 1.0 - i * RISER_PITCH) for i, n in enumerate(left)}
        riser.update({n: sn(xright + 1.0 + i * RISER_PITCH) for i, n in enumerate(right)})
        return riser, xright + 1.0 + len(right) * RISER_PITCH + 1.0

    def channels(self, yn, yp, riser):
        """Tracks for each channel, stubs from pins to tracks, risers between channels."""
        tracks = {}
        for ch, y0, sgn in (("N", yn, -1), ("P", yp, 1)):
            nets = sorted({p[0] for p in self.pins[ch]},
                          key=lambda n: (n not in ("vdd", "vss"), n))
            y = y0 + sgn * 1.0
            tr = {}
            for n in nets:
                w = RAIL_W if n in ("vdd", "vss") else TRACK_W
                y += sgn * w / 2
                tr[n] = sn(y)
                y += sgn * (w / 2 + TRACK_PITCH - TRACK_W)
            tracks[ch] = tr
        ext = {}
        for ch in ("N", "P"):
            for net, x, ys in self.pins[ch]:
                ty = tracks[ch][net]
                lo, hi = min(ys + [ty]), max(ys + [ty])
                self.rect("m3", x - STUB_W / 2, lo, x + STUB_W / 2, hi)
                self.via3(x, ty)
                e = ext.setdefault((ch, net), [x, x])
                e[0], e[1] = min(e[0], x), max(e[1], x)
        for n, xr in riser.items():
            self.rect("m3", xr - STUB_W / 2, tracks["N"][n], xr + STUB_W / 2, tracks["P"][n])
            for ch in ("N", "P"):
                self.via3(xr, tracks[ch][n])
                e = ext[(ch, n)]
                e[0], e[1] = min(e[0], xr), max(e[1], xr)
        for (ch, n), (a, b) in ext.items():
            b = max(b, a + 1.0)                    # a one-pin track keeps the metal4 area rule
            ext[(ch, n)][1] = b
            w = RAIL_W if n in ("vdd", "vss") else TRACK_W
            y = tracks[ch][n]
            self.rect("m4", a - 0.2, y - w / 2, b + 0.2, y + w / 2)
        return tracks, ext

    def outer_ring(self, tracks, ext):
        """The core's substrate guard ring: a p tap ring around everything, tied to both vss
        tracks on its left side."""
        b = self.top.dbbox().enlarged(OUTER_RING, OUTER_RING)
        x0, y0, x1, y1 = sn(b.left), sn(b.bottom), sn(b.right), sn(b.top)
        t = 0.5
        for r in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1),
                  (x1 - t, y0, x1, y1)):
            self.rect("tap", *r)
            self.rect("li", *r)
            self.rect("psdm", r[0] - .125, r[1] - .125, r[2] + .125, r[3] + .125)
        xl = sn(x0 + t / 2)
        for i in range(int((x1 - x0 - 1.6) / 0.5) + 1):
            xx = sn(x0 + 0.8 + i * 0.5)
            for yy in (sn(y0 + t / 2), sn(y1 - t / 2)):
                self.rect("licon", xx - .085, yy - .085, xx + .085, yy + .085)
        for i in range(int((y1 - y0 - 1.6) / 0.5) + 1):
            yy = sn(y0 + 0.8 + i * 0.5)
            for xx in (xl, sn(x1 - t / 2)):
                self.rect("licon", xx - .085, yy - .085, xx + .085, yy + .085)
            self.rect("mcon", xl - .085, yy - .085, xl + .085, yy + .085)
        self.rect("m1", xl - .16, y0 + 0.6, xl + .16, y1 - 0.6)
        for ch in ("N", "P"):
            y = tracks[ch]["vss"]
            self.via1(xl, y)
            self.via2(xl, y)
            self.via3(xl, y)
            self.rect("m3", xl - .3, y - .3, xl + .3, y + .3)     # metal3 area (m3.6)
            self.rect("m4", xl - .2, y - RAIL_W / 2, ext[(ch, "vss")][0], y + RAIL_W / 2)

    def labels(self, tracks, ext, ports):
        for n in ports:
            ch = "N" if n in tracks["N"] else "P"
            a, b = ext[(ch, n)]
            self.top.shapes(self.lay["m4lbl"]).insert(
                db.DText(n, db.DTrans(db.DVector(sn((a + b) / 2), tracks[ch][n]))))


PORTS = ("inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2 "
         "son vdd vss").split()


def main():
    os.makedirs(OUT, exist_ok=True)
    row_n, row_p, caps = groups()
    devs = [d for rows in (row_n, row_p) for _, _, ds in rows for e in ds
            for d in ((e,) if isinstance(e, dict) else e)]
    magic_devices(devs)
    dr = Drawing()
    yn = 0.0                                    # row N: rings' bottoms
    xn = dr.row(row_n, 0.0, yn, "N")
    # row P: drawn in its own cell with the rings' tops at 0, then lowered onto row N as far as
    # ROW_GAP between their outlines (wells, deep n-well rings, straps) allows wherever they
    # face each other, and no lower than the MIM arrays between the channels need
    rowp = dr.ly.create_cell("salvo_core_row_p")
    dr.cell = rowp
    xp = dr.row(row_p, 0.0, 0.0, "P")
    dr.cell = dr.top
    yp = max(n.top + ROW_GAP - p.bottom for n in dr.extent["N"] for p in dr.extent["P"]
             if n.left < p.right + 1.0 and p.left < n.right + 1.0)
    yp = sn(max(yp, yn + CAP_SPAN - 7.0))
    dr.top.insert(db.DCellInstArray(rowp.cell_index(), db.DTrans(db.DVector(0, yp))))
    dr.pins["P"] = [(n, x, [y + yp for y in ys]) for n, x, ys in dr.pins["P"]]
    riser, xcap = dr.risers(-1.0, max(xn, xp), caps)
    dr.caps(caps, xcap, yn, yp)
    tracks, ext = dr.channels(yn - 3.2, yp + 3.8, riser)
    dr.outer_ring(tracks, ext)
    dr.labels(tracks, ext, PORTS)
    dr.ly.delete_cell(dr.ly.cell("devlib").cell_index())
    box = dr.top.dbbox()
    opts = db.SaveLayoutOptions()
    opts.select_cell(dr.top.cell_index())
    dr.ly.write(os.path.join(OUT, f"{TOP}.gds"), opts)
    print(f"{TOP}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
