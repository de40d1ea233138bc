"""salvo_core layout: builds build/gds/salvo_core.gds from cells/salvo_core.sp's three stages.

Run with $PYTHON_EXE (klayout.db); `make layout`. Magic's kit device generators draw each unit
(transistors with their own ring turned off, poly resistors, the MIM arrays; a Tcl file written to
build/gds and run in batch); this script places them and draws straight straps. Drawn by signal
flow, in two bands (lower, upper) left to right, and the output block on the right:

  input block    lower: the P tail and the PMOS 1:3 mirror row, the P quad with Mrp in its own
                 well (its resistors above the tail); upper: the N tail with the NMOS 1:3 mirror
                 row, the N pair's resistors, the N pair's four units in one row A B B A with
                 Mrn in its isolated p-well
  summing block  lower: the bottom mirror row under its cascode row, above them the FCS pfet, the
                 class-AB pfet, the FCS and class-AB nfets with the sense resistors, the clamp
                 XMKB; upper: the top cascode row under the top mirror row (one n-well, an n tap
                 bar between the rows)
  output block   the output nfet under the output pfet, face to face on one wide out strap; the
                 enable gates and the nulling resistors beside the nfet, the follower XMLR over
                 the pfet and over XMLR one row of the clamp XMKT, the follower sinks and the
                 follower XMLL (XMKT and XMLL in isolated p-wells); the Miller arrays on the
                 right (CM2 by the nfet, CM1 by the pfet)

So each pair sits beside the summing rows its drains fold into. The N pair and the top mirror
sit as low over the lower band as their spacing allows, and the top mirror reaches over the
output block's left edge, where XMLR and its row start right of it. inp and inm come in at the
left edge in the gap between the bands (under the N mirror and the N pair's resistors), the bias
lines leave at the top edge; out, son and vdd are ports on the output devices' wide straps
(doc/straps.md, written here). A substrate wall runs between the lower band's summing rows and
the output block, up to the top mirror, part of the outer substrate ring.

Each matched group is one ring (a p tap ring in the substrate, an n tap ring in an n-well, a p
tap ring in an isolated p-well over deep n-well inside its n-well ring at vdd), with its units
abutted at the diffusion spacing in rows and dummy units at the rows' ends, tied to the ring.
Every ring is strapped all round in metal1 and tied to its net at four points or more. Each row's
fingers rise on metal2 to metal3 tracks beside the row (drains on one side, sources and gates on
the other); a net's tracks are joined by metal4 spines, each at the first x of a window named
below where it meets no other net's metal, and by metal3 straps in the gaps. Every size is a
named constant below, naming the schematic device it draws, and every coordinate follows from
the generated devices' extents, so a changed size re-flows the drawing.
"""
import math
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
TOP = "salvo_core"

# ---- sizes: (finger width, length, fingers) of each drawn unit, and the schematic device it draws
# salvo_input XMN1A XMN1B XMN2A XMN2B (lvt): the N pair's four units, one row A B B A
N_PAIR = (8.0, 2.0, 1)
# salvo_input XMRN (lvt), in the pair's isolated p-well
N_RN = (8.0, 1.0, 3)
# salvo_input XMTN, the N tail
N_TN = (10.0, 1.0, 8)
# salvo_input XMM1..XMM3: each drawn as two halves, one row 1 2 3 0 0 3 2 1
N_MIR = (7.5, 1.0, 2)
# salvo_input XMM0, the diode: two halves
N_MIR0 = (7.8, 1.0, 2)
# salvo_input XMW, the well-bias sink
N_W = (6.4, 1.0, 1)
# salvo_input XMP1A XMP1B XMP2A XMP2B: the P pair's four quad units
P_PAIR = (10.0, 0.18, 17)
# salvo_input XMRP, in the pair's well: one row over the quad
P_RP = (10.0, 0.16, 34)
# salvo_input XMTP, the P tail: two halves
P_TP = (10.0, 1.0, 27)
P_TP_HALVES = (14, 13)
# salvo_input XMQ1..XMQ3: each two halves, one row 1 2 3 0 0 3 2 1
P_MIR = (10.0, 1.0, 3)
# salvo_input XMQ0, the diode: two halves
P_MIR0 = (9.5, 1.0, 3)
# salvo_sum XMP1A..D, XMP2A..D: the top mirror's eight units, interdigitated A B A B B A B A
P_SUM = (15.0, 0.85, 4)
# salvo_sum XMPC1A..D, XMPC2A..D: the top cascodes' eight units
P_SUMC = (7.5, 0.7, 4)
# salvo_sum XMN1A..D, XMN2A..D (lvt): the bottom mirror's eight units
N_SUM = (8.0, 2.0, 1)
# salvo_sum XMNC1A..D, XMNC2A..D (lvt): the bottom cascodes' eight units
N_SUMC = (7.5, 1.0, 4)
# salvo_sum XMF1 (lvt pfet, own well at isr), XMF2 (lvt): the floating current source
P_F1 = (13.625, 0.35, 8)
N_F2 = (12.0, 0.5, 10)
# salvo_sum XMLL (lvt, own isolated p-well), XMSL1 and XMSR1..4 (lvt sinks)
N_LL = (6.0, 0.5, 1)
N_SINK = (2.2, 4.0, 1)
# salvo_sum XMA1 (lvt pfet, own well at irt2), XMA2 (lvt): the class-AB control
P_A1 = (16.0, 0.35, 3)
N_A2 = (5.75, 0.5, 3)
# salvo_sum XMLR (lvt, own isolated p-well): drawn as two halves; XMKT (own isolated p-well), XMKB
N_LR = (10.0, 0.5, 12)
N_K = (2.0, 0.5, 1)
# salvo_output XMOP: one row of 60 fingers; XMON (lvt): one row
P_OP = (10.0, 0.5, 60)
N_ON = (10.0, 0.5, 12)
# salvo_output enable gates and off switches
N_HB, P_HB = (0.42, 0.15, 1), (0.84, 0.15, 1)       # XG7, XG8 (hb = NOT hold)
N_ND, P_ND = (1.0, 0.15, 1), (1.0, 0.15, 1)         # XG1 XG2 XG9 XG5, XG3 XG4 XG10
P_ON = (2.0, 0.15, 1)                               # XG6
N_SWN, P_SWP = (2.0, 0.15, 1), (4.0, 0.15, 1)       # XMSWN, XMSWP
# dummy fingers at each row's ends (the P pair's wide enough to give its edge gates a neighbour)
DUMMY_NF, P_PAIR_DUMMY_NF = 1, 2
# poly resistors (kit PCell l, and the body width's model where it is a choice): XRN1 XRN2 and
# XRD1 XRD2 5p73 (the widest body: its contact resistance, which mismatches by a fixed share in
# the kit's model, is the least part of the value); XRW 0p35 l=180 drawn as a snake
# of R_W segments (Magic extracts the snake's l, bends included, within 0.1 % of 180); XRL XRT
# XRB 5p73 l=0.51 (Magic's P+poly.1a refuses l 0.5); XRG 5p73; XRZ1 XRZ2 1p41
R_N, R_D, R_S, R_G, R_Z = 17.57, 17, 0.51, 1.0, 1.0
R_N_MODEL, R_D_MODEL = "5p73", "5p73"
R_W = (15.23, 12)
# salvo_output XCM1A..D, XCM2A..D (cap_mim_m3_1): each array 2 x 2 units of C_UNIT x C_UNIT um
C_UNIT = 16.0
C_ARRAY = (2, 2)

# ---- currents for the straps (mA): a pad shorted to a rail draws about 1.8 V / 0.2 kOhm through
# R_iso, and the kit's tech LEF gives the densities (mA/um of width, mA a via; Tj 90 C)
I_SHORT = 9.0
J_M12, J_M34 = 2.8, 6.8
I_MCON, I_VIA1, I_VIA23 = 0.36, 0.29, 0.48

# ---- layout grid (um)
DIFF_GAP = 0.27         # between abutted units' diffusions (difftap.3)
RES_GAP = 0.48          # between abutted resistors' poly (the generator's own array pitch)
TRACK_W, TRACK_SP = 0.4, 0.3     # metal3 tracks
M2_W = 0.26             # a finger's metal2 riser
ROW_CLEAR = 0.45        # a row's outermost shape to its nearest track's edge
RING_T = 0.5            # tap ring width
RING_IN = 0.9           # ring's inner edge to the nearest unit's cell edge, left and right
RING_TRACK = 0.45       # ring to the nearest track's edge
GROUP_GAP = 0.7         # between two groups' outlines (tap rings, n-wells)
NW_ENC = 0.3            # n-well beyond an n tap ring
NW_GAP = 1.4            # between n-wells of different nets
DNW_ENC = 2.4           # deep n-well edge beyond its p-well's ring
NWR_OUT, NWR_W = 0.5, 1.8        # n-well ring around a deep n-well: outside, width
DNW_GAP = 7.0           # between deep n-wells (dnwell.3: 6.3)
DNW_NW_GAP = 4.6        # deep n-well to another n-well (4.5)
SPINE_W = 0.4           # metal4 spines
IN_GAP = 3.2            # between the bands: room for inp and inm
WALL_GAP = 1.2          # the substrate wall to the groups beside it
SUB_RING = 1.0          # a forward-biased well's substrate ring, beyond its n-well
OUTER = 0.35            # the stacks to the vdd rails along the bottom and top edges
TOP_GAP = 0.7           # above the stacks: the gp strap, under the top vdd rail

NFET, NLVT, PFET, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), nsdm=(93, 44),
              psdm=(94, 20), poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
              m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
              m4=(71, 20), m3lbl=(70, 5), m4lbl=(71, 5), lvtn=(125, 44), hvtp=(78, 44),
              rpm=(86, 20), npc=(95, 20))
SPACE = dict(m2=0.14, m3=0.3, m4=0.3)
# the enable logic's nets keep BESIDE (um) of metal3 and metal4 from gp, gn and the Miller nodes
DIGITAL = ("en", "ok", "hold", "hb", "nd", "on", "x1", "x2")
QUIET = ("gp", "gn", "irt2", "zp", "zn")
BESIDE = 2.0
FILL = {"mos": ("nsdm", "psdm", "lvtn", "hvtp"), "res": ("psdm", "rpm", "npc")}


def sn(v):
    return round(round(v / 0.005) * 0.005, 3)


# ---------------------------------------------------------------------------- the netlist drawn
def mos(name, model, size, d, g, s, b, nf=None):
    return dict(kind="mos", name=name, model=model, w=size[0], l=size[1],
                nf=nf or size[2], nets=dict(d=d, g=g, s=s, b=b), dummy=False)


def dummy(model, size, b, nf=DUMMY_NF):
    u = mos("dummy", model, size, b, b, b, b, nf)
    u["dummy"] = True
    return u


def res(name, model, l, a, z, snake=None):
    return dict(kind="res", name=name, model=model, l=l, snake=snake,
                nets=dict(a=a, z=z, b="vss"), dummy=False)


def res_dummy(model, l):
    u = res("dummy", model, l, "vss", "vss")
    u["dummy"] = True
    return u


def with_dummies(units, nf=DUMMY_NF):
    """A row's units with a dummy of the first unit's size at each end."""
    u = units[0]
    return [dummy(u["model"], (u["w"], u["l"]), u["nets"]["b"], nf)] + units + \
        [dummy(u["model"], (u["w"], u["l"]), u["nets"]["b"], nf)]


class Row:
    """Units abutted left to right. orient "up": drains (resistors' z) on the upper side, sources,
    gates (resistors' a) on the lower side; "down" the other way. lo, hi: nets of the tracks on
    each side, nearest the row first (the rest follow in the order met, left to right)."""

    def __init__(self, units, orient="up", lo=(), hi=(), wide=None, vias=None, share=False):
        self.units, self.orient, self.order = units, orient, {"lo": list(lo), "hi": list(hi)}
        self.share = share              # outermost upper track shared with the next row
        self.wide = wide or {}          # net: track width
        self.vias = vias or {}          # net: (via1, via2) a finger, metal2 width


class Group:
    """Rows in one ring. well: sub (p tap ring), nw (n-well, n tap ring), nwsub (nw with a
    substrate ring outside), dnw (isolated p-well: p tap ring, deep n-well, n-well ring at vdd)."""

    def __init__(self, name, well, body, rows):
        self.name, self.well, self.body, self.rows = name, well, body, rows
        self.ring_net = body            # the net whose tracks are tied to the ring
        self.taps = False               # a tap bar between each two rows (latch-up: LU.3)


# ---------------------------------------------------------------------------- Magic devices
def side_of(orient, term):
    """lo or hi: where a row's terminal goes."""
    up = orient == "up"
    return {"s": "lo" if up else "hi", "g": "lo" if up else "hi",
            "d": "hi" if up else "lo", "a": "lo" if up else "hi", "z": "hi" if up else "lo"}[term]


def cell_key(u, orient):
    if u["kind"] == "mos":
        gs = side_of(orient, "g")
        if u["dummy"]:
            gs = "hi" if gs == "lo" else "lo"
        return f"D_{u['model']}_w{u['w']}_l{u['l']}_nf{u['nf']}_{gs}".replace(".", "p")
    if u["snake"]:
        return f"D_res_{u['model']}_snake{u['snake'][0]}x{u['snake'][1]}".replace(".", "p")
    return f"D_res_{u['model']}_l{u['l']}".replace(".", "p")


def magic_devices(keys):
    """Writes and runs the Tcl that draws each distinct unit with the kit's generator."""
    tcl = ["drc off", "proc gen {name dev params} {", "  load $name -force", "  box 0 0 0 0",
           "  set p [sky130::${dev}_defaults]", "  foreach {k v} $params { dict set p $k $v }",
           "  magic::gencell sky130::$dev I {*}$p", "}"]
    for key, u in keys.items():
        if key == "D_mim":
            tcl.append(f"gen D_mim sky130_fd_pr__cap_mim_m3_1 {{w {C_UNIT} l {C_UNIT} "
                       f"nx {C_ARRAY[0]} ny {C_ARRAY[1]}}}")
        elif u["kind"] == "mos":
            top = 1 if key.endswith("_hi") else 0
            prm = f"w {u['w']} l {u['l']} nf {u['nf']} guard 0 topc {top} botc {1 - top}"
            tcl.append(f"gen {key} sky130_fd_pr__{u['model']} {{{prm}}}")
        elif u["snake"]:
            prm = f"l {u['snake'][0]} nx {u['snake'][1]} snake 1 guard 0"
            tcl.append(f"gen {key} sky130_fd_pr__res_high_po_{u['model']} {{{prm}}}")
        else:
            tcl.append(f"gen {key} sky130_fd_pr__res_high_po_{u['model']} {{l {u['l']} guard 0}}")
    tcl += ["load devlib -force"]
    for i, key in enumerate(keys):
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
        self.lay = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.geo = {}
        self.tagged = {"m2": [], "m3": [], "m4": []}    # (net, box) for the net check
        self.buses = []          # metal3 tracks and straps: dict(net, y, x0, x1, w)
        self.length = {}         # net: metal3 and metal4 strap length (um), centre lines
        self.straps_len = {}     # strap (tag): its metal3 and metal4 length (um)
        self.cur_stack = None    # the stack being drawn: its tracks carry its name
        self.bars = {}           # group: the lower y of each tap bar between its rows

    # -- primitives
    def rect(self, k, x0, y0, x1, y1, net=None):
        b = db.DBox(sn(min(x0, x1)), sn(min(y0, y1)), sn(max(x0, x1)), sn(max(y0, y1)))
        self.top.shapes(self.lay[k]).insert(b)
        if net is not None and k in self.tagged:
            self.tagged[k].append((net, b))
        return b

    def via1(self, x, y, net=None, horiz=False):
        """via1 with its pads: horiz puts the metal1 pad's long side along x (on a gate bar)."""
        self.rect("via1", x - .075, y - .075, x + .075, y + .075)
        if horiz:
            self.rect("m1", x - .16, y - .13, x + .16, y + .13)
        else:
            self.rect("m1", x - .13, y - .16, x + .13, y + .16)
        self.rect("m2", x - .13, y - .16, x + .13, y + .16, net)

    def via2(self, x, y, net=None):
        self.rect("via2", x - .1, y - .1, x + .1, y + .1)
        self.rect("m2", x - .14, y - .185, x + .14, y + .185, net)
        self.rect("m3", x - .2, y - .2, x + .2, y + .2, net)

    def via3(self, x, y, net=None):
        self.rect("via3", x - .1, y - .1, x + .1, y + .1)
        self.rect("m3", x - .2, y - .2, x + .2, y + .2, net)
        self.rect("m4", x - .2, y - .2, x + .2, y + .2, net)

    def shapes(self, cell, key):
        return [p.bbox().to_dtype(self.ly.dbu) for p in
                db.Region(cell.begin_shapes_rec(self.lay[key])).merged().each()]

    def place(self, key, dx, dy):
        self.top.insert(db.DCellInstArray(self.ly.cell(key).cell_index(),
                                          db.DTrans(db.DVector(sn(dx), sn(dy)))))

    def analyse(self, key):
        """Where the generator put a unit's diffusion, strips, gate pads or terminals."""
        if key in self.geo:
            return self.geo[key]
        cell = self.ly.cell(key)
        g = {"bbox": cell.dbbox()}
        m1 = self.shapes(cell, "m1")
        diff = self.shapes(cell, "diff")
        if diff:
            d = diff[0]
            g["diff"] = d
            g["strips"] = sorted([b for b in m1 if b.bottom >= d.bottom - .01 and
                                  b.top <= d.top + .01], key=lambda b: b.left)
            g["pads"] = {"hi": [b for b in m1 if b.bottom >= d.top],
                         "lo": [b for b in m1 if b.top <= d.bottom]}
            g["body"] = d
        else:
            poly = self.shapes(cell, "poly")
            body = poly[0]
            for p in poly[1:]:
                body = body + p
            g["body"] = body
            if m1:
                g["heads"] = sorted(m1, key=lambda b: b.bottom)
            else:                                   # the snake: li terminals at its bottom
                li = [b for b in self.shapes(cell, "li") if b.width() < 1.0 and b.height() < 3]
                g["terms"] = sorted(li, key=lambda b: b.left)
        self.geo[key] = g
        return g

    def track(self, net, y, x0, x1, w=TRACK_W):
        b = dict(net=net, y=sn(y), x0=sn(x0), x1=sn(x1), w=w, stack=self.cur_stack)
        self.rect("m3", x0, y - w / 2, x1, y + w / 2, net)
        self.buses.append(b)
        self.length[net] = self.length.get(net, 0) + (x1 - x0)
        return b

    def extend(self, b, x):
        """A track drawn on to reach x."""
        if x - .2 < b["x0"]:
            self.rect("m3", x - .2, b["y"] - b["w"] / 2, b["x0"], b["y"] + b["w"] / 2, b["net"])
            self.length[b["net"]] += b["x0"] - (x - .2)
            b["x0"] = sn(x - .2)
        if x + .2 > b["x1"]:
            self.rect("m3", b["x1"], b["y"] - b["w"] / 2, x + .2, b["y"] + b["w"] / 2, b["net"])
            self.length[b["net"]] += x + .2 - b["x1"]
            b["x1"] = sn(x + .2)

    def via3s(self, x, y, net, n, wx):
        """n via3 in an array centred at (x, y) within a spine of width wx."""
        cols = max(1, int((wx - 0.2) / 0.4) + 1) if n > 1 else 1
        rows = math.ceil(n / cols)
        for i in range(cols):
            for j in range(rows):
                xx = x + (i - (cols - 1) / 2) * 0.4
                yy = y + (j - (rows - 1) / 2) * 0.4
                self.via3(sn(xx), sn(yy), net)

    def others(self, net, layer):
        r = db.Region()
        for n, b in self.tagged[layer]:
            if n != net:
                r.insert(b.to_itype(self.ly.dbu))
        return r

    def free(self, reg, box, space):
        probe = db.Region(box.enlarged(space - 0.005, space - 0.005).to_itype(self.ly.dbu))
        return (probe & reg).is_empty()

    def find_x(self, net, bs, xa, xb, w=SPINE_W, y_to=None, step=0.35):
        """The first x from xa towards xb where a spine joining tracks bs (each drawn on to x)
        meets no other net's metal3 or metal4."""
        m3, m4 = self.others(net, "m3"), self.others(net, "m4")
        ys = [b["y"] for b in bs] + ([y_to] if y_to is not None else [])
        n = int(abs(xb - xa) / step) + 1
        for i in range(n):
            x = sn(xa + (i * step if xb >= xa else -i * step))
            if not self.free(m4, db.DBox(x - w / 2, min(ys) - .2, x + w / 2, max(ys) + .2),
                             SPACE["m4"]):
                continue
            ok = True
            for b in bs:
                # the track's new part and the via's pad
                e = db.DBox(min(x - .2, b["x1"]), b["y"] - b["w"] / 2,
                            max(x + .2, b["x0"]), b["y"] + b["w"] / 2)
                if not self.free(m3, e, SPACE["m3"]):
                    ok = False
                    break
            if ok:
                return x
        sys.exit(f"no room for a spine of {net} between x {xa:.2f} and {xb:.2f}")

    def spine(self, net, x, bs, w=SPINE_W, n3=1, y_to=None):
        """A metal4 spine at x joining the tracks bs, each drawn on to x if short of it; y_to
        draws the spine on to that y (a port at an edge)."""
        if len(bs) < 1 or (len(bs) < 2 and y_to is None):
            sys.exit(f"spine {net} at {x:.2f}: {len(bs)} tracks")
        done = []
        for b in sorted(bs, key=lambda b: -b["w"]):
            self.extend(b, x)
            near = [y for y in done if abs(b["y"] - y) <= 0.45]
            if not near:
                self.via3s(x, b["y"], net, n3, w)
                done.append(b["y"])
            else:
                # one via3 serves both tracks: metal3 joins them at the spine, else the two
                # sit closer than their spacing and this one is left open
                y = near[0]
                self.rect("m3", x - .2, min(y, b["y"]) - .2, x + .2, max(y, b["y"]) + .2, net)
        ys = [b["y"] for b in bs] + ([y_to] if y_to is not None else [])
        y0, y1 = min(ys) - .2, max(ys) + .2
        self.rect("m4", x - w / 2, y0, x + w / 2, y1, net)
        self.length[net] = self.length.get(net, 0) + (y1 - y0)
        return y0, y1

    # -- rings
    def ring(self, box, ptype, net, nwell=False, width=RING_T):
        """A tap ring whose outer edge is box, strapped all round in metal1, contacts on every
        side (kept 0.8 um from the corners)."""
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        imp = "psdm" if ptype else "nsdm"
        t = width
        sides = ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
                 (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1))
        for b in sides:
            self.rect("tap", *b)
            self.rect("li", *b)
            self.rect("m1", *b)
            self.rect(imp, b[0] - .125, b[1] - .125, b[2] + .125, b[3] + .125)
        if nwell:
            self.rect("nwell", x0 - NW_ENC, y0 - NW_ENC, x1 + NW_ENC, y1 + NW_ENC)
        xs = [sn(x0 + t / 2), sn(x1 - t / 2)]
        ys = [sn(y0 + t / 2), sn(y1 - t / 2)]
        n = int((x1 - x0 - 1.6) / 0.5) + 1
        for i in range(n):
            xx = sn(x0 + 0.8 + i * 0.5)
            for yy in ys:
                for k in ("licon", "mcon"):
                    self.rect(k, xx - .085, yy - .085, xx + .085, yy + .085)
        n = int((y1 - y0 - 1.6) / 0.5) + 1
        for i in range(n):
            yy = sn(y0 + 0.8 + i * 0.5)
            for xx in xs:
                for k in ("licon", "mcon"):
                    self.rect(k, xx - .085, yy - .085, xx + .085, yy + .085)
        return xs, ys

    def tie(self, x, y, net):
        """A ring's metal1 up to a track: via1 and via2 stacked."""
        self.via1(x, y, net)
        self.via2(x, y, net)

    # -- rows
    def place_row(self, row, x0, ylo):
        """Places a row's units from x0 with their gate side's edge at ylo (orient up) or their
        band's top at ylo + height (down). Returns the pins: (side, net, x, y, via1, via2, m2w)."""
        pins, boxes, fill = [], [], {}
        x = x0
        height = self.row_height(row)
        for k, u in enumerate(row.units):
            key = cell_key(u, row.orient)
            g = self.analyse(key)
            body = g["body"]
            ox = x - body.left
            oy = ylo - body.bottom if row.orient == "up" or u["kind"] == "res" \
                else ylo + height - body.top
            ox, oy = sn(ox), sn(oy)
            self.place(key, ox, oy)
            v = db.DVector(ox, oy)
            boxes.append(g["bbox"].moved(v))
            end = "left" if k == 0 else "right" if k == len(row.units) - 1 else None
            if u["kind"] == "mos":
                pins += self.mos_pins(u, g, v, row, end)
            else:
                pins += self.res_pins(u, g, v, row, end)
            x = body.moved(v).right + (DIFF_GAP if u["kind"] == "mos" else RES_GAP)
            for k in FILL[u["kind"]]:
                for s in self.shapes(self.ly.cell(key), k):
                    fill.setdefault(k, []).append(s.moved(v))
        # implants, the resistors' marker and the lvt layer drawn over the whole row, so that
        # the abutted units' layers merge
        for k, bs in fill.items():
            if len(bs) > 1:
                u = bs[0]
                for b in bs[1:]:
                    u = u + b
                self.rect(k, u.left, u.bottom, u.right, u.top)
        return pins, boxes

    def row_height(self, row):
        return max(self.analyse(cell_key(u, row.orient))["body"].height() for u in row.units)

    def row_width(self, row):
        w = 0
        for u in row.units:
            w += self.analyse(cell_key(u, row.orient))["body"].width()
            w += DIFF_GAP if u["kind"] == "mos" else RES_GAP
        return w - (DIFF_GAP if row.units[-1]["kind"] == "mos" else RES_GAP)

    def mos_pins(self, u, g, v, row, end):
        d = g["diff"].moved(v)
        strips = [s.moved(v) for s in g["strips"]]
        nets = u["nets"]
        pins = []
        pads = {s: [p.moved(v) for p in g["pads"][s]] for s in ("lo", "hi")}
        if u["dummy"]:
            # gate, drain, source and body together: pads barred, each strip bridged to the
            # bars, the bars drawn on to the ring beside the row's end
            for s in ("lo", "hi"):
                if not pads[s]:
                    continue
                y0, y1 = min(p.bottom for p in pads[s]), max(p.top for p in pads[s])
                xa, xb = min(p.left for p in pads[s]), max(p.right for p in pads[s])
                xa, xb = min(xa, strips[0].left), max(xb, strips[-1].right)
                if end == "left":
                    xa = self.ring_x[0]
                else:
                    xb = self.ring_x[1]
                self.rect("m1", xa, y0, xb, y1)
                for st in strips:
                    if s == "hi":
                        self.rect("m1", st.left, st.top - .1, st.right, y0 + .1)
                    else:
                        self.rect("m1", st.left, y1 - .1, st.right, st.bottom + .1)
            return pins
        for i, st in enumerate(strips):
            term = "s" if i % 2 == 0 else "d"
            net = nets[term]
            n1, n2, m2w = row.vias.get(net, (1, 1, M2_W))
            side = side_of(row.orient, term)
            x = sn(st.center().x)
            # via1 from its track's end of the strip; more than one spread along the strip,
            # so that the strip's metal1 carries only its share between two vias
            pitch = max(0.32, (st.height() - 0.72) / max(n1 - 1, 1))
            if n1 > 1 and (n1 - 1) * pitch > st.height() - 0.72 + 1e-6:
                sys.exit(f"{u['name']}: {n1} via1 do not fit on a {st.height():.2f} um strip")
            ys = []
            for j in range(n1):
                y = st.top - .16 - j * pitch if side == "hi" else st.bottom + .16 + j * pitch
                self.via1(x, sn(y), net)
                ys.append(sn(y))
            pins.append((side, net, x, ys, n2, m2w))
        for s in ("lo", "hi"):
            if not pads[s]:
                continue
            # the gate bar on this side, a via at each strip whose riser goes the other way
            y0, y1 = min(p.bottom for p in pads[s]), max(p.top for p in pads[s])
            xs = [sn(st.center().x) for i, st in enumerate(strips)
                  if side_of(row.orient, "s" if i % 2 == 0 else "d") != s]
            xa = min([p.left for p in pads[s]] + [x - .16 for x in xs])
            xb = max([p.right for p in pads[s]] + [x + .16 for x in xs])
            self.rect("m1", xa, y0, xb, y1)
            yc = sn((y0 + y1) / 2)
            for x in xs:
                self.via1(x, yc, nets["g"], horiz=True)
                pins.append((s, nets["g"], x, [yc], 1, M2_W))
        return pins

    def res_pins(self, u, g, v, row, end):
        nets = u["nets"]
        pins = []
        if "terms" in g:                            # the snake: both ends at its bottom
            for t, term in zip(g["terms"], ("a", "z")):
                t = t.moved(v)
                tx = sn(t.center().x)
                self.rect("m1", t.left, t.bottom, t.right, t.top)
                for yy in (t.bottom + 0.3, t.center().y, t.top - 0.3):
                    self.rect("mcon", tx - .085, yy - .085, tx + .085, yy + .085)
                ty = sn(t.bottom + 0.3)
                self.via1(tx, ty, nets[term])
                pins.append(("lo", nets[term], tx, [ty], 1, M2_W))
            return pins
        heads = [h.moved(v) for h in g["heads"]]
        ends = ("a", "z") if row.orient == "up" else ("z", "a")
        for h, term in ((heads[0], ends[0]), (heads[-1], ends[1])):
            if u["dummy"]:
                xa = self.ring_x[0] if end == "left" else h.left
                xb = self.ring_x[1] if end != "left" else h.right
                self.rect("m1", xa, h.bottom, xb, h.top)
                continue
            side = "lo" if h is heads[0] else "hi"
            n = max(1, int((h.width() - 0.2) / 0.6))
            for j in range(n):
                x = sn(h.center().x + (j - (n - 1) / 2) * 0.6)
                y = sn(h.bottom + .2) if side == "lo" else sn(h.top - .2)
                self.via1(x, y, nets[term])
                pins.append((side, nets[term], x, [y], 1, M2_W))
        return pins

    # -- groups and stacks
    def stack(self, groups, x0, y0, name=None):
        """Draws groups bottom to top from (x0, y0), the outline's lower left corner, each
        centred. A row's outermost upper track is shared with the next row's outermost lower
        track where the row says so (the output stage's out strap): drawn once, between the
        two rings if the rows are in different groups. Returns the outline and the rings."""
        self.cur_stack = name
        rw = {id(r): self.row_width(r) for g in groups for r in g.rows}
        inner = {g.name: max(rw[id(r)] for r in g.rows) + 2 * RING_IN + 2 * RING_T
                 for g in groups}
        width = max(inner[g.name] + 2 * self.margin(g) for g in groups)
        cx = x0 + width / 2
        sides = {}
        for g in groups:
            for ri, r in enumerate(g.rows):
                s = self.side_nets(r)
                if ri == 0 and g.body not in s["lo"]:
                    s["lo"].append(g.body)
                if ri == len(g.rows) - 1 and g.body not in s["hi"]:
                    s["hi"].append(g.body)
                sides[id(r)] = s
        tracks = {}             # (net, y) -> dict(w, xs, ring)
        rings = {}
        y = y0
        shared = None           # (net, y) placed by the row below
        prev = None
        for g in groups:
            m = self.margin(g)
            if prev is None or shared is not None:
                y += m
            else:
                y += self.group_gap(prev, g) + m
            ring_y0 = y
            half_w = inner[g.name] / 2 - RING_T / 2
            self.ring_x = (sn(cx - half_w), sn(cx + half_w))
            y += RING_T + RING_TRACK
            for ri, r in enumerate(g.rows):
                if ri > 0 and g.taps:
                    # a tap bar across the ring between two rows, part of the ring
                    y += RING_TRACK - TRACK_SP
                    self.bars.setdefault(g.name, []).append(sn(y))
                    y += RING_T + RING_TRACK
                s = sides[id(r)]
                ty, hty = {}, {}
                lo = list(reversed(s["lo"]))
                half = {}           # a shared track: this row's vias on its own half
                if shared is not None and lo and lo[0] == shared[0]:
                    ty[shared[0]] = shared[1]
                    half[("lo", shared[0])] = 1
                    lo = lo[1:]
                for net in lo:
                    w = r.wide.get(net, TRACK_W)
                    ty[net] = sn(y + w / 2)
                    y += w + TRACK_SP
                y += ROW_CLEAR - TRACK_SP + self.ext(r, "lo")
                ylo = sn(y)
                pins, boxes = self.place_row(r, sn(cx - rw[id(r)] / 2), ylo)
                y = ylo + self.row_height(r) + self.ext(r, "hi") + ROW_CLEAR
                hi = list(s["hi"])
                share = r.share
                last = ri == len(g.rows) - 1
                inner_hi = hi[:-1] if share else hi
                for net in inner_hi:
                    w = r.wide.get(net, TRACK_W)
                    hty[net] = sn(y + w / 2)
                    y += w + TRACK_SP
                shared = None
                if share:
                    net = hi[-1]
                    w = r.wide.get(net, TRACK_W)
                    if last:            # between this ring and the next group's
                        y += RING_TRACK - TRACK_SP
                        rings[g.name] = db.DBox(sn(cx - inner[g.name] / 2), sn(ring_y0),
                                                sn(cx + inner[g.name] / 2), sn(y + RING_T))
                        y += RING_T + m + RING_TRACK
                    hty[net] = sn(y + w / 2)
                    y += w + TRACK_SP
                    shared = (net, hty[net])
                    half[("hi", net)] = -1
                    if last:
                        y += RING_TRACK - TRACK_SP
                for side, net, x, ys, n2, m2w in pins:
                    tyy = ty[net] if side == "lo" else hty[net]
                    # the via2 array within the track's width: rows across it, columns along
                    tw = r.wide.get(net, TRACK_W)
                    hs = half.get((side, net), 0) if tw >= 1.0 else 0
                    room = tw if not hs else tw / 2 - 0.09
                    rows_ = max(1, min(n2, int((room - 0.4) / 0.4 + 1e-6) + 1))
                    cols = math.ceil(n2 / rows_)
                    arr = (rows_ - 1) * 0.2 + 0.03
                    if hs:              # the array's centre on this row's half of the track
                        tyy = sn(tyy + hs * (0.09 + arr + 0.17))
                        t0 = ty[net] if side == "lo" else hty[net]
                        if hs * (tyy - t0) + arr + 0.2 > tw / 2:
                            sys.exit(f"{net}: the shared track is too narrow for its vias")
                    lo_y, hi_y = min(ys + [tyy - arr]), max(ys + [tyy + arr])
                    self.rect("m2", x - m2w / 2, lo_y - .16, x + m2w / 2, hi_y + .16, net)
                    if cols > 1 or rows_ > 1:   # one metal2 pad over the whole via2 array
                        ax, ay = (cols - 1) * 0.2 + 0.14, (rows_ - 1) * 0.2 + 0.185
                        self.rect("m2", x - ax, tyy - ay, x + ax, tyy + ay, net)
                    for i in range(cols):
                        for j in range(rows_):
                            self.via2(sn(x + (i - (cols - 1) / 2) * 0.4),
                                      sn(tyy + (j - (rows_ - 1) / 2) * 0.4), net)
                    t = tracks.setdefault((net, tyy), dict(w=r.wide.get(net, TRACK_W), xs=[],
                                                           group=g))
                    t["xs"].append(x)
                for tr in (ty, hty):
                    for net, yy in tr.items():
                        tracks.setdefault((net, yy), dict(w=r.wide.get(net, TRACK_W), xs=[],
                                                          group=g))
            if g.name not in rings:
                y += RING_TRACK - TRACK_SP
                rings[g.name] = db.DBox(sn(cx - inner[g.name] / 2), sn(ring_y0),
                                        sn(cx + inner[g.name] / 2), sn(y + RING_T))
                y = rings[g.name].top + m
            prev = g
        for g in groups:
            self.draw_group(g, rings[g.name])
        for (net, yy), t in tracks.items():
            g = t["group"]
            rb = rings[g.name]
            if net == g.ring_net and rb.bottom < yy < rb.top:
                xs = [sn(rb.left + RING_T / 2), sn(rb.right - RING_T / 2)]
                self.track(net, yy, xs[0] - .2, xs[1] + .2, t["w"])
                for x in xs:
                    self.tie(x, yy, net)
            elif t["xs"]:
                self.track(net, yy, min(t["xs"]) - .2, max(t["xs"]) + .2, t["w"])
        self.cur_stack = None
        return db.DBox(x0, y0, x0 + width, y), rings

    def stack_width(self, groups):
        return max(max(self.row_width(r) for r in g.rows) + 2 * RING_IN + 2 * RING_T +
                   2 * self.margin(g) for g in groups)

    def side_nets(self, r):
        """Each side's track nets: the row's order first, then as met left to right."""
        out = {"lo": list(r.order["lo"]), "hi": list(r.order["hi"])}
        for u in r.units:
            if u["dummy"]:
                continue
            if u["kind"] == "mos":
                terms = ("s", "g", "d")
            elif u["snake"]:
                terms = ("a", "z")
            else:
                terms = ("a", "z")
            for t in terms:
                side = "lo" if (u["kind"] == "res" and u["snake"]) else side_of(r.orient, t)
                if u["kind"] == "mos" and t == "g":
                    g = self.analyse(cell_key(u, r.orient))
                    sides = [s for s in ("lo", "hi") if g["pads"][s]]
                else:
                    sides = [side]
                for s in sides:
                    if u["nets"][t] not in out[s]:
                        out[s].append(u["nets"][t])
        return out

    def ext(self, r, side):
        """How far a row's shapes reach beyond its band on one side."""
        e = 0.0
        h = self.row_height(r)
        for u in r.units:
            g = self.analyse(cell_key(u, r.orient))
            b, body = g["bbox"], g["body"]
            if r.orient == "up" or u["kind"] == "res":
                lo, hi = body.bottom - b.bottom, b.top - body.bottom - h
            else:
                lo, hi = body.top - h - b.bottom, b.top - body.top
            e = max(e, lo if side == "lo" else hi)
        return max(e, 0.0)

    def margin(self, g):
        """From a group's ring to its outline (wells, deep n-well ring)."""
        if g.well == "nw":
            return NW_ENC
        if g.well == "nwsub":
            return NW_ENC + SUB_RING + RING_T
        if g.well == "dnw":
            return DNW_ENC + NWR_OUT
        return 0.0

    def group_gap(self, a, b):
        """Outline to outline between two groups."""
        if a.well == "dnw" and b.well == "dnw":
            return DNW_GAP - 2 * NWR_OUT
        if "dnw" in (a.well, b.well):
            other = b if a.well == "dnw" else a
            if other.well == "nwsub":       # its n-well inside its substrate ring
                return DNW_NW_GAP - NWR_OUT - SUB_RING - RING_T
            return DNW_NW_GAP - NWR_OUT if other.well == "nw" else GROUP_GAP
        if a.well == "nw" and b.well == "nw" and a.body != b.body:
            return NW_GAP
        return GROUP_GAP

    def draw_group(self, g, rbox):
        ptype = g.well in ("sub", "dnw")
        self.ring(rbox, ptype, g.body, nwell=g.well in ("nw", "nwsub"))
        for y in self.bars.get(g.name, []):
            self.tap_bar(rbox.left, rbox.right, y, ptype)
        if g.well == "nwsub":
            sb = rbox.enlarged(NW_ENC + SUB_RING + RING_T, NW_ENC + SUB_RING + RING_T)
            sxs, sys_ = self.ring(sb, True, "vss")
            for y in sys_:
                self.ring_bar(sxs, y, "vss")
        if g.well == "dnw":
            dn = rbox.enlarged(DNW_ENC, DNW_ENC)
            self.rect("dnwell", dn.left, dn.bottom, dn.right, dn.top)
            nb = dn.enlarged(NWR_OUT, NWR_OUT)
            for b in ((nb.left, nb.bottom, nb.right, nb.bottom + NWR_W),
                      (nb.left, nb.top - NWR_W, nb.right, nb.top),
                      (nb.left, nb.bottom, nb.left + NWR_W, nb.top),
                      (nb.right - NWR_W, nb.bottom, nb.right, nb.top)):
                self.rect("nwell", *b)
            m = (NWR_W - RING_T) / 2
            nxs, nys = self.ring(nb.enlarged(-m, -m), False, "vdd")
            for y in nys:
                self.ring_bar(nxs, y, "vdd")

    def tap_bar(self, x0, x1, y, ptype):
        """A horizontal tap strip from one side of a ring to the other (lower edge at y),
        strapped in metal1, contacts along it."""
        t = RING_T
        b = (x0, y, x1, y + t)
        for k in ("tap", "li", "m1"):
            self.rect(k, *b)
        imp = "psdm" if ptype else "nsdm"
        self.rect(imp, b[0] - .125, b[1] - .125, b[2] + .125, b[3] + .125)
        n = int((x1 - x0 - 1.6) / 0.5) + 1
        for i in range(n):
            xx = sn(x0 + 0.8 + i * 0.5)
            for k in ("licon", "mcon"):
                self.rect(k, xx - .085, y + t / 2 - .085, xx + .085, y + t / 2 + .085)

    def wall(self, x, y0, y1):
        """A vertical substrate tap strip from y0 to y1 (the outer ring's sides), strapped in
        metal1 along its length."""
        t = RING_T
        b = (x - t / 2, y0, x + t / 2, y1)
        for k in ("tap", "li", "m1"):
            self.rect(k, *b)
        self.rect("psdm", b[0] - .125, b[1], b[2] + .125, b[3] + .125)
        n = int((y1 - y0 - 2 * (t + 0.8)) / 0.5) + 1
        for i in range(n):
            yy = sn(y0 + t + 0.8 + i * 0.5)
            for k in ("licon", "mcon"):
                self.rect(k, x - .085, yy - .085, x + .085, yy + .085)

    def ring_bar(self, xs, y, net, w=TRACK_W):
        """A metal3 bar over a ring's horizontal side, tied down every few um."""
        self.track(net, y, xs[0] - .2, xs[1] + .2, w)
        n = max(2, int((xs[1] - xs[0]) / 4.0) + 1)
        for i in range(n):
            self.tie(sn(xs[0] + 0.6 + i * (xs[1] - xs[0] - 1.2) / (n - 1)), y, net)

    # -- the Miller arrays
    def mim(self, x0, y0, top_net, bot_net):
        """One MIM array with its lower left corner (straps included) at (x0, y0): metal4 bars
        join the top plates above it and the bottom plates below it; each bar ends on a metal3
        stub on the left, a track for the spines. Returns the outline."""
        cell = self.ly.cell("D_mim")
        m4 = self.shapes(cell, "m4")
        top4 = [b for b in m4 if b.width() > 5]
        bot4 = [b for b in m4 if b.width() <= 5]
        bb = cell.dbbox()
        ox, oy = sn(x0 + 1.5 - bb.left), sn(y0 + 1.2 - bb.bottom)
        self.place("D_mim", ox, oy)
        v = db.DVector(ox, oy)
        b = bb.moved(v)
        ytop, ybot = sn(b.top + 0.8), sn(b.bottom - 0.8)
        for t in top4:
            t = t.moved(v)
            self.rect("m4", t.left, t.top - 0.5, t.right, ytop + 0.4, top_net)
        for t in bot4:
            t = t.moved(v)
            self.rect("m4", t.left, ybot - 0.4, t.right, t.bottom + 0.5, bot_net)
        for y, net in ((ytop, top_net), (ybot, bot_net)):
            self.rect("m4", b.left - 1.3, y - 0.4, b.right, y + 0.4, net)
            self.via3(sn(b.left - 1.0), y, net)
            self.track(net, y, b.left - 1.5, b.left - 0.8)
        return db.DBox(x0, y0, b.right + 0.5, ytop + 0.6)

    # -- the net check: no two nets' metal2, metal3 or metal4 closer than their spacing, and
    # no digital net's strap within BESIDE of gp, gn or the Miller nodes
    def check(self):
        bad = []
        for k in ("m3", "m4"):
            reg = {}
            for n, b in self.tagged[k]:
                reg.setdefault(n, db.Region()).insert(b.to_itype(self.ly.dbu))
            for d in DIGITAL:
                for s in QUIET:
                    if d in reg and s in reg and reg[d].separation_check(
                            reg[s], int(BESIDE / self.ly.dbu)).count():
                        bad.append(f"{k}: {d} within {BESIDE} um of {s}")
        for k, items in self.tagged.items():
            per = {}
            for net, b in items:
                per.setdefault(net, db.Region()).insert(
                    db.Box(b.to_itype(self.ly.dbu)))
            nets = sorted(per)
            grown = {n: per[n].merged().sized(int(SPACE[k] / 2 / self.ly.dbu - 1))
                     for n in nets}
            bbs = {n: grown[n].bbox() for n in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    if not bbs[a].overlaps(bbs[b]):
                        continue
                    x = grown[a] & grown[b]
                    if not x.is_empty():
                        bb = x.bbox().to_dtype(self.ly.dbu)
                        bad.append(f"{k}: {a} and {b} at {bb}")
        return bad


# ---------------------------------------------------------------------------- the floorplan
def interdigitate(pattern, a, b):
    """Units named by a pattern of A and B: a, b = (name prefix, model, size, d, g, s, b)."""
    out, count = [], {"A": 0, "B": 0}
    for c in pattern:
        p = a if c == "A" else b
        out.append(mos(p[0] + "ABCDEFGH"[count[c]], *p[1:]))
        count[c] += 1
    return out


def groups():
    """The groups, each a list of rows, by block."""
    g = {}
    # -- input block
    g["npair"] = Group("npair", "dnw", "sn", [
        Row([mos("XMRN", NLVT, N_RN, "xp", "vrn", "sn", "sn")], "up", lo=["sn", "vrn"]),
        Row(with_dummies([mos("XMN1A", NLVT, N_PAIR, "dn1", "inp", "n1", "sn"),
                          mos("XMN2A", NLVT, N_PAIR, "dn2", "inm", "n2", "sn"),
                          mos("XMN2B", NLVT, N_PAIR, "dn2", "inm", "n2", "sn"),
                          mos("XMN1B", NLVT, N_PAIR, "dn1", "inp", "n1", "sn")]), "up",
            lo=["inp", "inm", "n1", "n2"], hi=["dn1", "dn2"])])
    g["rn"] = Group("rn", "sub", "vss", [
        Row([res_dummy(R_N_MODEL, R_N), res("XRN1", R_N_MODEL, R_N, "n1", "sn"),
             res("XRN2", R_N_MODEL, R_N, "n2", "sn"), res_dummy(R_N_MODEL, R_N)], "up")])
    mir_n = [mos(f"XMM{u}{h}", NFET, N_MIR0 if u == "0" else N_MIR, "xn" if u == "0" else "sn",
                 "xn", "vss", "vss") for u, h in zip("12300321", "AAAABBBB")]
    g["nmir"] = Group("nmir", "sub", "vss", [
        Row(with_dummies(mir_n), "up", lo=["xn", "vss"], hi=["xn", "sn"]),
        Row([mos("XMW", NFET, N_W, "bp", "vbn", "vss", "vss"),
             mos("XMTN", NFET, N_TN, "sn", "vbn", "vss", "vss")], "up",
            lo=["vbn", "vss"], hi=["sn", "bp"])])
    mir_p = [mos(f"XMQ{u}{h}", PFET, P_MIR0 if u == "0" else P_MIR, "xp" if u == "0" else "tp",
                 "xp", "vdd", "vdd") for u, h in zip("12300321", "AAAABBBB")]
    g["pmir"] = Group("pmir", "nw", "vdd", [
        Row([mos("XMTP" + h, PFET, P_TP, "tp", "vbp", "vdd", "vdd", nf=n)
             for h, n in zip("AB", P_TP_HALVES)], "down", lo=["tp"], hi=["vbp", "vdd"]),
        Row(with_dummies(mir_p), "down", lo=["tp", "xp"], hi=["xp", "vdd"])])
    g["ppair"] = Group("ppair", "nwsub", "bp", [
        Row(with_dummies([mos("XMP1A", PFET, P_PAIR, "dp1", "inp", "s1", "bp"),
                          mos("XMP2A", PFET, P_PAIR, "dp2", "inm", "s2", "bp")], P_PAIR_DUMMY_NF),
            "up", lo=["inp", "inm", "s1", "s2"], hi=["inp", "inm", "dp1", "dp2"]),
        Row(with_dummies([mos("XMP2B", PFET, P_PAIR, "dp2", "inm", "s2", "bp"),
                          mos("XMP1B", PFET, P_PAIR, "dp1", "inp", "s1", "bp")], P_PAIR_DUMMY_NF),
            "down", lo=["inp", "inm", "dp2", "dp1"], hi=["inp", "inm", "s1", "s2"]),
        Row([mos("XMRP", PFET, P_RP, "xn", "vrp", "tp", "bp")], "down", lo=["xn"],
            hi=["vrp", "tp"])])
    g["rw"] = Group("rw", "sub", "vss", [
        Row([res("XRW", "0p35", 180, "tp", "bp", snake=R_W)], "up")])
    g["rd"] = Group("rd", "sub", "vss", [
        Row([res_dummy(R_D_MODEL, R_D), res("XRD1", R_D_MODEL, R_D, "tp", "s1"),
             res("XRD2", R_D_MODEL, R_D, "tp", "s2"), res_dummy(R_D_MODEL, R_D)], "up")])
    # -- summing block
    g["nsum"] = Group("nsum", "sub", "vss", [
        Row(with_dummies(interdigitate("ABABBABA", ("XMN1", NLVT, N_SUM, "dp2", "bl", "vss", "vss"),
                                       ("XMN2", NLVT, N_SUM, "dp1", "bl", "vss", "vss"))), "up",
            lo=["bl", "vss"], hi=["dp1", "dp2"]),
        Row(with_dummies(interdigitate("ABABBABA",
                                       ("XMNC1", NLVT, N_SUMC, "bl", "vcn", "dp2", "vss"),
                                       ("XMNC2", NLVT, N_SUMC, "irb2", "vcn", "dp1", "vss"))),
            "up", lo=["vcn", "dp2", "dp1"], hi=["bl", "irb2"])])
    # the bottom clamp on dp1, beside the bottom summing rows
    g["kb"] = Group("kb", "sub", "vss", [
        Row([mos("XMKB", NLVT, N_K, "dp1", "dp1", "vss", "vss")], "up", hi=["dp1"])])
    # the follower sinks (gates at vcn, copies of the vcn diode), above the top mirror
    g["sk"] = Group("sk", "sub", "vss", [
        Row([mos(f"XMSR{i}", NLVT, N_SINK, "gp", "vcn", "vss", "vss") for i in range(1, 5)] +
            [mos("XMSL1", NLVT, N_SINK, "xl", "vcn", "vss", "vss")], "down",
            lo=["xl", "gp"], hi=["vcn", "vss"])])
    # the top mirror's 15 um fingers: a tap bar between its rows keeps its diffusion within
    # 15 um of an n tap (latch-up)
    g["psum"] = Group("psum", "nw", "vdd", [
        Row(with_dummies(interdigitate("ABABBABA",
                                       ("XMPC1", PFET, P_SUMC, "isl", "vcp", "dn2", "vdd"),
                                       ("XMPC2", PFET, P_SUMC, "irt1", "vcp", "dn1", "vdd"))),
            "down", lo=["isl", "irt1"], hi=["vcp", "dn1", "dn2"]),
        Row(with_dummies(interdigitate("ABABBABA", ("XMP1", PFET, P_SUM, "dn2", "xl", "vdd", "vdd"),
                                       ("XMP2", PFET, P_SUM, "dn1", "xl", "vdd", "vdd"))), "down",
            lo=["dn2", "dn1"], hi=["xl", "vdd"])])
    g["psum"].taps = True
    g["midn"] = Group("midn", "sub", "vss", [
        Row([mos("XMF2", NLVT, N_F2, "isr", "van", "bl", "vss"),
             mos("XMA2", NLVT, N_A2, "irt2", "van", "irb1", "vss")], "up",
            lo=["van", "bl", "irb1", "vss"], hi=["isr", "irt2"]),
        Row([res("XRL", "5p73", R_S, "isl", "isr"), res("XRT", "5p73", R_S, "irt1", "irt2"),
             res("XRB", "5p73", R_S, "irb1", "irb2"), res("XRG", "5p73", R_G, "irb1", "gn")],
            "up")])
    g["f1"] = Group("f1", "nw", "isr", [
        Row([mos("XMF1", PLVT, P_F1, "bl", "vap", "isr", "isr")], "down", lo=["bl"],
            hi=["vap", "isr"])])
    g["a1"] = Group("a1", "nw", "irt2", [
        Row([mos("XMA1", PLVT, P_A1, "irb1", "vap", "irt2", "irt2")], "down", lo=["irb1"],
            hi=["vap", "irt2"])])
    g["ll"] = Group("ll", "dnw", "xl", [
        Row([mos("XMLL", NLVT, N_LL, "vdd", "isr", "xl", "xl")], "up", lo=["isr", "xl"],
            hi=["vdd"])])
    g["kt"] = Group("kt", "dnw", "dn1", [
        Row([mos("XMKT", NLVT, N_K, "vdd", "vdd", "dn1", "dn1")], "up", lo=["vdd", "dn1"],
            hi=["vdd"])])
    g["lr"] = Group("lr", "dnw", "gp", [
        Row([mos("XMLR" + h, NLVT, N_LR, "vdd", "irt2", "gp", "gp") for h in "AB"], "up",
            lo=["irt2", "gp"], hi=["vdd"])])
    # -- output block: the output devices face to face on the out strap
    # a strip between two fingers carries two fingers' share of the shorted pad's current
    on_cur, op_cur = 2 * I_SHORT / N_ON[2], 2 * I_SHORT / P_OP[2]
    wide = strap_w(I_SHORT, J_M34)
    # the out strap holds both devices' via2 arrays, each on its own half
    w_out = max(wide, 2 * (math.ceil(finger_vias(on_cur)[1] / 2) * 0.4 + 0.09) + 0.1)
    g["on"] = Group("on", "sub", "vss", [
        Row([mos("XMSWN", NFET, N_SWN, "gn", "nd", "vss", "vss")], "up", lo=["nd", "vss"],
            hi=["gn"], share=True),
        Row([mos("XMON", NLVT, N_ON, "out", "gn", "son", "vss")], "up", lo=["son", "gn"],
            hi=["out"], share=True, wide={"out": w_out, "son": wide},
            vias={"out": finger_vias(on_cur), "son": finger_vias(on_cur)})])
    g["op"] = Group("op", "nw", "vdd", [
        Row([mos("XMOP", PFET, P_OP, "out", "gp", "vdd", "vdd")], "down", lo=["out"],
            hi=["vdd", "gp"], share=True,
            wide={"out": w_out, "vdd": wide},
            vias={"out": finger_vias(op_cur), "vdd": finger_vias(op_cur)}),
        Row([mos("XMSWP", PFET, P_SWP, "gp", "on", "vdd", "vdd")], "down", lo=["gp"],
            hi=["on", "vdd"])])
    g["rz"] = Group("rz", "sub", "vss", [
        Row([res_dummy("1p41", R_Z), res("XRZ1", "1p41", R_Z, "out", "zp"),
             res("XRZ2", "1p41", R_Z, "out", "zn"), res_dummy("1p41", R_Z)], "up")])
    g["en_n"] = Group("en_n", "sub", "vss", [
        Row([mos("XG7", NFET, N_HB, "hb", "hold", "vss", "vss"),
             mos("XG1", NFET, N_ND, "nd", "en", "x1", "vss"),
             mos("XG2", NFET, N_ND, "x1", "ok", "x2", "vss"),
             mos("XG9", NFET, N_ND, "x2", "hb", "vss", "vss"),
             mos("XG5", NFET, N_ND, "on", "nd", "vss", "vss")], "up")])
    g["en_p"] = Group("en_p", "nw", "vdd", [
        Row([mos("XG8", PFET, P_HB, "hb", "hold", "vdd", "vdd"),
             mos("XG3", PFET, P_ND, "nd", "en", "vdd", "vdd"),
             mos("XG4", PFET, P_ND, "nd", "ok", "vdd", "vdd"),
             mos("XG10", PFET, P_ND, "nd", "hb", "vdd", "vdd"),
             mos("XG6", PFET, P_ON, "on", "nd", "vdd", "vdd")], "down")])
    return g


def strap_w(i, j):
    """A strap's width (um) for current i (mA) at density j (mA/um), on the 0.005 um grid."""
    return max(TRACK_W, math.ceil(i / j / 0.05) * 0.05)


def finger_vias(i):
    """via1 and via2 for a finger's current i (mA), and its metal2 riser's width."""
    return (math.ceil(i / I_VIA1), math.ceil(i / I_VIA23), max(M2_W, strap_w(i, J_M12)))


def all_keys(g):
    keys = {}
    for grp in g.values():
        for r in grp.rows:
            for u in r.units:
                keys.setdefault(cell_key(u, r.orient), u)
    keys["D_mim"] = None
    return keys


PORTS = ("inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2 "
         "son vdd vss").split()


def labels(dr, box, ports, rys):
    """Every port of salvo_core labelled on metal in the top cell: the bias lines at the top
    edge, inp and inm at the left edge, the others on their tracks."""
    def text(layer, net, x, y):
        dr.top.shapes(dr.lay[layer]).insert(db.DText(net, db.DTrans(db.DVector(sn(x), sn(y)))))
    top = max(b.top for b in box.values()) + 0.6
    done = set()
    for net, x in ports.items():
        text("m4lbl", net, x, top - 0.2)
        done.add(net)
    for net in ("inp", "inm"):
        b = min((b for b in dr.buses if b["net"] == net), key=lambda b: b["x0"])
        text("m3lbl", net, b["x0"] + 0.3, b["y"])
        done.add(net)
    # the wide straps: out between the output devices, son and vdd beside them
    for net, k in (("out", "out"), ("son", "out"), ("vdd", "out"), ("isl", "mn"), ("isr", "mn"),
                   ("irt1", "mn"), ("irt2", "mn"), ("irb1", "mn"), ("irb2", "mn"),
                   ("en", "en_n"), ("ok", "en_n"), ("hold", "en_n")):
        bx = box[k]
        bs = [b for b in dr.buses if b["net"] == net and bx.left <= (b["x0"] + b["x1"]) / 2
              <= bx.right and bx.bottom <= b["y"] <= bx.top]
        b = max(bs, key=lambda b: (b["w"], b["x1"] - b["x0"]))
        text("m3lbl", net, (b["x0"] + b["x1"]) / 2, b["y"])
        done.add(net)
    text("m3lbl", "vss", (box["out"].left + box["out"].right) / 2, rys[0])
    done.add("vss")
    missing = set(PORTS) - done
    if missing:
        sys.exit(f"ports without a label: {sorted(missing)}")


def route(dr, box):
    """The straps between groups, net by net: each a metal4 spine (at the first free x of its
    window) over the tracks it joins, metal3 straps in the gaps where a net leaves its band.
    The sensitive nets first: the folds, the inputs, the output stage, the Miller nodes."""
    def inside(b, bx):
        if bx.width() == 0 or bx.height() == 0:
            return False
        return (bx.left - .5 <= b["x1"] and b["x0"] <= bx.right + .5 and
                bx.bottom - .5 <= b["y"] <= bx.top + .5)

    def sel(net, names, pick=None):
        bs = [b for b in dr.buses if b["net"] == net and any(inside(b, box[n]) for n in names)]
        return [b for b in bs if pick is None or pick(b)]

    def join(net, names, xa, xb, extra=(), pick=None, y_to=None, w=SPINE_W, n3=1, tag=None):
        bs = sel(net, names, pick) + list(extra)
        x = dr.find_x(net, bs, xa, xb, w, y_to)
        before = dr.length.get(net, 0.0)
        dr.spine(net, x, bs, w, n3, y_to)
        if tag:
            dr.straps_len[tag] = dr.straps_len.get(tag, 0.0) + dr.length[net] - before
        return x

    def strap(net, y, x0, x1):
        return dr.track(net, y, x0, x1)

    def own(k):
        return lambda q: q["stack"] == k

    def top_of(net, k):
        """The uppermost track of net in group k."""
        return max(sel(net, [k], own(k)), key=lambda q: q["y"])

    top = max(b.top for b in box.values())
    y_top_port = top + 0.6
    B = box
    ports = {}
    # -- folds: the pairs' drains to the summing rows, one spine each in the gap between them
    # each pair's tracks drawn to the same extent in each group, so that the two folds of a
    # pair carry the same metal
    for pair, ks in ((("dn1", "dn2"), ("np", "ps")), (("dp1", "dp2"), ("pp", "ns"))):
        for k in ks:
            bs = sel(pair[0], [k]) + sel(pair[1], [k])
            xa, xb = min(b["x0"] for b in bs), max(b["x1"] for b in bs)
            for b in bs:
                dr.extend(b, xa + .2)
                dr.extend(b, xb - .2)
    # and then each drawn on past the other's spine, so that a group with more tracks of the
    # pair than the other does not give the nearer spine's net the longer strap
    for pair, ks, xa, xb in ((("dn1", "dn2"), ["np", "ps"], B["np"].right, B["ps"].left + 3.0),
                             (("dp1", "dp2"), ["pp", "ns"], B["pp"].right - 1.5,
                              B["ns"].left + 3.0)):
        xs = [join(net, ks, xa, xb, tag=net) for net in pair]
        for net in pair:
            before = dr.length[net]
            for b in sel(net, ks):
                dr.extend(b, min(xs))
                dr.extend(b, max(xs))
            dr.straps_len[net] += dr.length[net] - before
    # -- inputs: from the left edge in the gap between the bands, one spine to both pairs
    y_gap = max(B[k].top for k in ("pmir", "pp", "rw", "rd", "ns", "mn", "f1", "a1"))
    for i, net in enumerate(("inp", "inm")):
        s = strap(net, y_gap + 0.95 + 0.7 * i, 0.3, 0.3 + 1.0)
        join(net, ["pp", "np"], B["rn"].right + 0.35, B["np"].right, extra=[s])
    # -- output stage and Miller nodes
    join("out", ["out", "rz"], B["rz"].left, B["rz"].right)
    join("zp", ["rz", "cm1"], B["rz"].right, B["cm1"].left - 0.3)
    join("zn", ["rz", "cm2"], B["rz"].right, B["cm2"].left - 0.3)
    y_g = (B["out"].top + B["lr"].bottom) / 2
    sg = strap("gn", y_g, B["out"].left, B["out"].left + 1.0)
    join("gn", ["mn"], B["mn"].right, B["out"].left, extra=[sg])
    join("gn", ["out"], B["out"].left + 20.0, B["out"].right - 20.0, extra=[sg], pick=own("out"))
    join("gn", ["cm2"], B["cm2"].left - 0.4, B["rz"].right, extra=[sg])
    join("irt2", ["a1", "mn"], B["a1"].left, B["a1"].right, tag="irt2")
    join("irt2", ["mn", "lr"], B["mn"].right, B["lr"].left, tag="irt2")
    join("irt2", ["lr", "cm1"], B["cm1"].left - 0.4, B["lr"].right, tag="irt2")
    # gp: the sinks, XMLR under them, the output pfet and its off switch on one spine
    join("gp", ["sk", "lr", "out"], B["sk"].left + 1.0, min(B["sk"].right, B["lr"].right))
    # -- input block
    for net in ("n1", "n2"):
        join(net, ["rn", "np"], B["rn"].left, B["np"].left + 4.0)
    join("sn", ["nmir", "rn", "np"], B["nmir"].right - 4.0, B["np"].left + 4.0)
    join("xp", ["np", "pmir"], B["rd"].right - 0.5, B["np"].left + 4.0,
         pick=lambda b: not inside(b, B["rn"]))
    sx = strap("xn", y_gap + 0.95 + 0.7 * 2 + 0.7, B["nmir"].left + 1.0, B["nmir"].left + 2.0)
    join("xn", ["pp"], B["pp"].left + 1.0, B["pp"].right, extra=[sx])
    join("xn", ["nmir"], B["nmir"].left + 3.0, B["nmir"].right - 3.0, extra=[sx])
    join("tp", ["pmir", "rw", "rd", "pp"], B["rd"].left, B["pp"].left + 3.0)
    for net in ("s1", "s2"):
        join(net, ["rd", "pp"], B["rd"].right - 1.0, B["pp"].left + 4.0)
    join("bp", ["rw", "pp"], B["rw"].left, B["pp"].left + 3.0)
    join("bp", ["nmir"], B["nmir"].left + 1.0, B["rw"].left - 0.5, extra=[top_of("bp", "pp")])
    # -- summing block
    join("bl", ["ns", "mn"], B["mn"].left + 1.0, B["mn"].right)
    join("bl", ["f1"], B["f1"].left, B["f1"].right, extra=[top_of("bl", "ns")])
    join("irb2", ["ns", "mn"], B["mn"].left + 1.0, B["mn"].right)
    for net in ("isl", "irt1"):
        join(net, ["ps", "mn"], B["mn"].left + 1.0, B["ps"].right)
    join("isr", ["mn"], B["f1"].left, B["f1"].right, extra=[top_of("isr", "f1")])
    # isr and xl to the followers' row over XMLR on metal3 straps under it
    y_f = (B["lr"].top + B["kt"].bottom) / 2
    sisr = strap("isr", y_f - 0.35, B["ps"].right + 0.3, B["ps"].right + 1.3)
    sxl = strap("xl", y_f + 0.35, B["ps"].right + 0.3, B["ps"].right + 1.3)
    join("isr", [], B["ps"].right, B["kt"].left, extra=[sisr, top_of("isr", "mn")])
    join("isr", ["ll"], B["sk"].right, B["ll"].right, extra=[sisr])
    join("irb1", ["a1"], B["a1"].left, B["a1"].right, extra=[top_of("irb1", "mn")])
    join("irb1", ["mn"], B["mn"].left + 1.0, B["mn"].right)
    join("dp1", ["kb"], B["kb"].left, B["kb"].right, extra=[top_of("dp1", "ns")],
         tag="dp1 to the clamp XMKB")
    join("dn1", ["kt"], B["ps"].right, B["kt"].left, extra=[top_of("dn1", "ps")],
         tag="dn1 to the clamp XMKT")
    join("xl", ["ps"], B["ps"].right, B["kt"].left, extra=[sxl])
    join("xl", ["sk"], B["sk"].left + 1.0, B["sk"].right, extra=[sxl])
    join("xl", ["ll"], B["sk"].right, B["ll"].right, extra=[sxl])
    # -- enable gates
    for net in ("x1", "x2"):
        join(net, ["en_n"], B["en_n"].left, B["en_n"].right)
    y_en = max(B["en_n"].top, B["en_p"].top) + 0.9
    snd = strap("nd", y_en, B["en_n"].left + 1.0, B["en_n"].left + 2.0)
    join("nd", ["en_n", "en_p"], B["en_n"].left, B["en_p"].right, extra=[snd])
    join("nd", ["out"], B["en_p"].right, B["rz"].left, extra=[snd], pick=own("out"))
    for i, net in enumerate(("on", "hb", "en", "ok", "hold")):
        s = strap(net, y_en + 0.7 * (i + 1), B["en_n"].left + 1.0, B["en_n"].left + 2.0)
        for k in ("en_n", "en_p"):
            join(net, [k], B[k].left, B[k].right, extra=[s])
        if net == "on":
            join("on", ["out"], B["en_p"].right, B["rz"].left, extra=[s], pick=own("out"))
    # -- bias lines, all to the top edge
    ports["vcp"] = join("vcp", ["ps"], B["ps"].right - 1.0, B["ps"].left, y_to=y_top_port)
    svcn = strap("vcn", top + 0.2, B["sk"].left, B["sk"].left + 1.0)
    ports["vcn"] = join("vcn", ["ns"], B["ns"].right - 1.0, B["ns"].left, y_to=y_top_port,
                        extra=[svcn])
    join("vcn", ["sk"], B["sk"].left + 1.0, B["sk"].right, extra=[svcn])
    ports["van"] = join("van", ["mn"], B["mn"].right - 1.0, B["mn"].left, y_to=y_top_port)
    ports["vap"] = join("vap", ["f1", "a1"], B["f1"].left, B["a1"].right, y_to=y_top_port)
    ports["vbn"] = join("vbn", ["nmir"], B["nmir"].left + 1.0, B["nmir"].right, y_to=y_top_port)
    ports["vbp"] = join("vbp", ["pmir"], B["pmir"].left + 1.0, B["pmir"].right, y_to=y_top_port)
    ports["vrn"] = join("vrn", ["np"], B["np"].left + 1.0, B["np"].right, y_to=y_top_port)
    ports["vrp"] = join("vrp", ["pp"], B["pp"].left + 1.0, B["pp"].right, y_to=y_top_port)
    # -- supplies: a vdd rail and the outer substrate ring's vss bar along the bottom and the
    # top edges; each stack's vdd and vss tracks on one spine to the nearer pair
    rw = strap_w(I_SHORT, J_M34)
    e = OUTER + 1.5 * rw + TRACK_SP                # from the stacks to the ring's centre line
    x0, x1 = -e - RING_T / 2, max(b.right for b in box.values()) + e + RING_T / 2
    ring = db.DBox(sn(x0), sn(-e - RING_T / 2), sn(x1), sn(top + TOP_GAP + e + RING_T / 2))
    xs, ys = dr.ring(ring, True, "vss")
    for y in ys:
        dr.ring_bar(xs, y, "vss", rw)
    rails = {"lo": {"vss": [b for b in dr.buses if b["net"] == "vss" and b["y"] == ys[0]][0],
                    "vdd": dr.track("vdd", -OUTER - rw / 2, xs[0], xs[1], rw)},
             "hi": {"vss": [b for b in dr.buses if b["net"] == "vss" and b["y"] == ys[1]][0],
                    "vdd": dr.track("vdd", top + TOP_GAP + OUTER + rw / 2, xs[0], xs[1], rw)}}
    # a substrate wall between the summing block and the output block, part of the outer ring
    dr.wall(box["wall"].center().x, ring.bottom, min(ring.top, box["wall"].top))
    for net in ("vdd", "vss"):
        join(net, [], xs[0] + (1.0 if net == "vdd" else 0.0), xs[0] + 3.0,
             extra=[rails["lo"][net], rails["hi"][net]])
        join(net, [], xs[1] - (1.0 if net == "vdd" else 0.0), xs[1] - 3.0,
             extra=[rails["lo"][net], rails["hi"][net]])
    mid = top / 2
    for k, b in sorted(box.items()):
        if k.startswith("cm") or k == "wall":
            continue
        side = "lo" if b.center().y < mid else "hi"
        for net in ("vdd", "vss"):
            mine = [q for q in dr.buses if q["net"] == net and q["stack"] == k and
                    q not in rails["lo"].values() and q not in rails["hi"].values()]
            if not mine:
                continue
            if k == "out":
                for part in ([q for q in mine if q["y"] < b.top / 2],
                             [q for q in mine if q["y"] >= b.top / 2]):
                    if part:
                        join(net, [], b.left + 0.5, b.right, extra=part + [rails[side][net]])
                continue
            join(net, [], b.left + 0.5, b.right, extra=mine + [rails[side][net]])
    return ports, xs, ys


def straps_table(dr, g):
    """doc/straps.md: each strap that carries the output current of a pad shorted to a rail,
    sized here by the kit's densities."""
    rows = []
    for gname, dev, size, nets in (("op", "XMOP", P_OP, {"d": "out", "s": "vdd"}),
                                   ("on", "XMON", N_ON, {"d": "out", "s": "son"})):
        r = [r for r in g[gname].rows if r.units[0]["name"] == dev][0]
        u = r.units[0]
        cell = dr.ly.cell(cell_key(u, r.orient))
        strip = dr.analyse(cell_key(u, r.orient))["strips"][1]
        ncon = sum(1 for b in dr.shapes(cell, "mcon") if strip.contains(b.center()))
        i = 2 * I_SHORT / size[2]
        for t, net in nets.items():
            n1, n2, m2w = r.vias[net]
            what = "drain" if t == "d" else "source"
            rows += [(net, f"{dev} {what} strip: mcon (generator)", i, f"{ncon} mcon",
                      ncon * I_MCON),
                     (net, f"{dev} {what} strip: via1", i, f"{n1} via1", n1 * I_VIA1),
                     (net, f"{dev} {what} strip: metal2 riser", i, f"{m2w:.2f} um",
                      m2w * J_M12),
                     (net, f"{dev} {what} strip: via2", i, f"{n2} via2", n2 * I_VIA23)]
    for net, what, w in (("out", "out strap between the output devices (metal3)",
                          g["on"].rows[1].wide["out"]),
                         ("son", "son strap under XMON (metal3)", g["on"].rows[1].wide["son"]),
                         ("vdd", "vdd strap over XMOP (metal3)", g["op"].rows[0].wide["vdd"]),
                         ("vdd, vss", "rails along the bottom and top edges (metal3)",
                          strap_w(I_SHORT, J_M34))):
        rows.append((net, what, I_SHORT, f"{w:.2f} um", w * J_M34))
    bad = [r for r in rows if r[4] < r[2]]
    if bad:
        sys.exit(f"straps under their current: {bad}")
    out = ["# Straps for the output current", "",
           "Written by layout/salvo_core.py (`make layout`) from the drawn core's sizes; no "
           "simulation.", "A pad shorted to a rail draws about 1.8 V / 0.2 kOhm = "
           f"{I_SHORT:g} mA through R_iso; every strap on that path is sized for it by the "
           "kit's average current densities (tech LEF of sky130_fd_sc_hd, Tj 90 C): "
           f"{J_M12} mA/um on metal1 and metal2, {J_M34} mA/um on metal3 and metal4, "
           f"{I_MCON} mA a mcon, {I_VIA1} mA a via1, {I_VIA23} mA a via2 or via3. A strip "
           "between two fingers carries two fingers' share of the current; the via1 are "
           "spread along the strip, so its metal1 carries one via's share at most. out, son "
           "and vdd are ports on their straps (labelled there), so no via3 lies on the path.",
           "", "| net | strap | current (mA) | width or vias | limit (mA) |",
           "|---|---|---|---|---|"]
    out += [f"| {n} | {w} | {i:.2f} | {s} | {lim:.2f} |" for n, w, i, s, lim in rows]
    with open(os.path.join(ROOT, "doc", "straps.md"), "w") as f:
        f.write("\n".join(out) + "\n")


def main():
    os.makedirs(OUT, exist_ok=True)
    g = groups()
    magic_devices(all_keys(g))
    dr = Drawing()
    # two bands, left to right: the input block, the summing block; the output block right
    box = {}

    def gap(a, b):
        return max(dr.group_gap(g[p], g[q]) for p in a for q in b)

    def band(specs, y):
        x, prev = 0.0, None
        for nm, ks in specs:
            if prev:
                x += gap(prev, ks)
            box[nm], _ = dr.stack([g[k] for k in ks], x, y, nm)
            x, prev = box[nm].right, ks
    band([("pmir", ["pmir"]), ("pp", ["ppair"]), ("ns", ["nsum"])], 0.0)
    # the P pair's resistors above the P tail, beside the pair
    y = box["pmir"].top + GROUP_GAP
    x = box["pp"].left - gap(["ppair"], ["rd"]) - dr.stack_width([g["rd"]])
    box["rd"], _ = dr.stack([g["rd"]], x, y, "rd")
    box["rw"], _ = dr.stack([g["rw"]], x - GROUP_GAP - dr.stack_width([g["rw"]]), y, "rw")
    # above the bottom summing rows: the FCS pfet, the class-AB pfet, the FCS and class-AB
    # nfets with the sense resistors
    y = box["ns"].top + gap(["nsum"], ["f1"])
    box["f1"], _ = dr.stack([g["f1"]], box["ns"].left, y, "f1")
    box["a1"], _ = dr.stack([g["a1"]], box["f1"].right + gap(["f1"], ["a1"]), y, "a1")
    box["mn"], _ = dr.stack([g["midn"]], box["a1"].right + gap(["a1"], ["midn"]), y, "mn")
    box["kb"], _ = dr.stack([g["kb"]], box["mn"].right + GROUP_GAP, y, "kb")
    lower = {"pmir": "pmir", "pp": "ppair", "rd": "rd", "rw": "rw", "ns": "nsum", "f1": "f1",
             "a1": "a1", "mn": "midn", "kb": "kb"}

    def over(k, ks, x):
        """Places groups ks at x as low over the lower band as their spacing allows."""
        w, y = dr.stack_width([g[q] for q in ks]), 0.0
        for nm, q in lower.items():
            s = gap([q], ks)
            if box[nm].left - s < x + w and x < box[nm].right + s:
                y = max(y, box[nm].top + s)
        box[k], _ = dr.stack([g[q] for q in ks], x, y, k)
    # the gap between the bands carries inp and inm from the left edge under the N mirror and
    # the N pair's resistors; the N pair and the top mirror right of them sit as low as the
    # groups under them allow
    y_top = max(b.top for b in box.values()) + max(DNW_NW_GAP - NWR_OUT, IN_GAP)
    band([("nmir", ["nmir"]), ("rn", ["rn"])], y_top)
    over("np", ["npair"], box["rn"].right + gap(["rn"], ["npair"]))
    over("ps", ["psum"], box["np"].right + gap(["npair"], ["psum"]))
    # output block: the output devices, the enable gates and the nulling resistors beside the
    # output nfet, XMLR above, over the pfet and right of the top mirror; the Miller arrays on
    # the right; the clamp XMKT, the follower sinks and the follower XMLL in a row over XMLR
    x_l = max(box[k].right for k in lower)
    x_r = x_l + 2 * WALL_GAP + RING_T
    # the substrate wall runs up to the top mirror, which reaches over it
    y_w = min([box[k].bottom - GROUP_GAP for k in ("np", "ps") if box[k].right > x_l] +
              [math.inf])
    box["wall"] = db.DBox(x_l, 0, x_r, y_w)
    box["out"], rings = dr.stack([g["on"], g["op"]], x_r, 0, "out")
    y_c = rings["op"].bottom - NW_ENC - GROUP_GAP
    box["en_n"], _ = dr.stack([g["en_n"]], x_r, 0, "en_n")
    box["en_p"], _ = dr.stack([g["en_p"]], box["en_n"].right + GROUP_GAP, 0, "en_p")
    box["rz"], _ = dr.stack([g["rz"]], rings["on"].right + GROUP_GAP, 0, "rz")
    for k in ("en_n", "en_p", "rz"):
        if box[k].top > y_c:
            sys.exit(f"{k} does not fit beside the output nfet ({box[k].top:.2f} > {y_c:.2f})")
    if box["en_p"].right + GROUP_GAP > rings["on"].left:
        sys.exit("the enable gates do not fit beside the output nfet")
    x = max(x_r, box["ps"].right + gap(["psum"], ["lr"]))
    box["lr"], _ = dr.stack([g["lr"]], x, box["out"].top + DNW_NW_GAP - NWR_OUT, "lr")
    y = box["lr"].top + gap(["lr"], ["kt"])
    box["kt"], _ = dr.stack([g["kt"]], x, y, "kt")
    box["sk"], _ = dr.stack([g["sk"]], box["kt"].right + gap(["kt"], ["sk"]), y, "sk")
    box["ll"], _ = dr.stack([g["ll"]], box["sk"].right + gap(["sk"], ["ll"]), y, "ll")
    # the Miller arrays right of the output devices: CM2 by the nfet, CM1 above it by the pfet
    x_c = max(box["out"].right, box["lr"].right) + 1.0
    box["cm2"] = dr.mim(x_c, 0.0, "gn", "zn")
    box["cm1"] = dr.mim(x_c, box["cm2"].top + 0.6, "irt2", "zp")
    ports, rxs, rys = route(dr, box)
    labels(dr, box, ports, rys)
    bad = dr.check()
    if bad:
        sys.exit("nets too close:\n" + "\n".join(bad[:40]))
    straps_table(dr, g)
    box = dr.top.dbbox()
    opts = db.SaveLayoutOptions()
    opts.select_cell(dr.top.cell_index())
    dr.ly.write(os.path.join(OUT, f"{TOP}.gds"), opts)
    print(f"{TOP}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    print("straps between the blocks (metal3 and metal4, um): " + ", ".join(
        f"{k} {v:.1f}" for k, v in sorted(dr.straps_len.items())))
    print("whole nets (metal3 and metal4 tracks and straps, um): " + ", ".join(
        f"{n} {dr.length[n]:.1f}" for n in ("dn1", "dn2", "dp1", "dp2", "irt2", "gn", "gp")))


if __name__ == "__main__":
    main()
