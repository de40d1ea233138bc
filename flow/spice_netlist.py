#!/usr/bin/env python3
"""Types the flow's routed netlist of salvo_ctrl into the kit's sky130_fd_sc_hd SPICE cells.

    python3 flow/spice_netlist.py ROUTED_PG.v KIT_CELLS.spice -o salvo_ctrl.sp

ROUTED_PG.v is the routed design written with its supply pins and its physical cells
(flow/write_pg_netlist.tcl from the flow's 6_final.odb); KIT_CELLS.spice is the kit's
libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. Each instance becomes an X line with its
pins in the order of the kit's .subckt line; VPWR and VPB go to vdd, VGND and VNB to vss. Cells
whose kit subcircuit holds no device (well taps, fill) are left out and counted in the header;
cells with devices (decaps among them) are kept. The subcircuit's ports are, in this order,
    clk rst_n pd sel1 sel0 bias_ok en_amp en_mux hold s1 s0 vdd vss
Exits non-zero on anything it can't type: an unknown cell, a pin missing from the kit's cell, an
unconnected input, a supply pin on another net, a net name that collides once made SPICE-safe.
"""
import argparse
import re
import sys
from collections import Counter

PORTS = ["clk", "rst_n", "pd", "sel1", "sel0", "bias_ok",
         "en_amp", "en_mux", "hold", "s1", "s0", "vdd", "vss"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# the design's supply nets as OpenROAD names them (the platform's global connections)
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    """{cell: (pins, has_devices)} from the kit's SPICE library."""
    cells = {}
    name = None
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            head = t[0].lower()
            if head == ".subckt":
                name = t[1]
                cells[name] = [t[2:], False]
            elif head == ".ends":
                name = None
            elif name is not None and head[0] in "xmrcdq":
                cells[name][1] = True
    return {k: (v[0], v[1]) for k, v in cells.items()}


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# an identifier: escaped (\ up to white space) or plain, with an optional bit select
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*\d+\s*\])?"


def norm(ident):
    """One spelling for a net: escaped names lose the backslash, bit selects lose spaces."""
    ident = ident.strip()
    if ident.startswith("\\"):
        ident = ident[1:]
    return re.sub(r"\s+", "", ident)


def parse_verilog(text, top="salvo_ctrl"):
    """Ports (name -> width) and instances [(cell, name, {pin: net or None})] of module top."""
    text = strip_comments(text)
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise NetlistError(f"no module {top}")
    body = m.group(1)
    # statements end with ';' (escaped names end at white space, so no ';' hides in a name
    # that the flow writes)
    stmts = [s.strip() for s in body.split(";")]
    ports = {}
    instances = []
    aliases = []
    header = stmts[0]
    for s in stmts[1:]:
        if not s:
            continue
        kw = s.split()[0]
        if kw in ("input", "output", "inout"):
            mm = re.match(r"(input|output|inout)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", s, re.S)
            if not mm:
                raise NetlistError(f"unparsed declaration: {s!r}")
            width = abs(int(mm.group(3)) - int(mm.group(4))) + 1 if mm.group(2) else 1
            for n in mm.group(5).split(","):
                ports[norm(n)] = (mm.group(1), width)
        elif kw == "wire":
            continue
        elif kw == "assign":
            mm = re.match(r"assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")\s*$", s, re.S)
            if not mm:
                raise NetlistError(f"unparsed assign: {s!r}")
            aliases.append((norm(mm.group(1)), norm(mm.group(2))))
        else:
            mm = re.match(r"(\S+)\s+(" + IDENT + r")\s*\((.*)\)\s*$", s, re.S)
            if not mm:
                raise NetlistError(f"unparsed statement: {s!r}")
            cell, inst, conns = mm.group(1), norm(mm.group(2)), mm.group(3)
            pins = {}
            for cm in re.finditer(r"\.(\w+)\s*\(\s*(" + IDENT + r")?\s*\)", conns):
                pins[cm.group(1)] = norm(cm.group(2)) if cm.group(2) else None
            rest = re.sub(r"\.(\w+)\s*\(\s*(" + IDENT + r")?\s*\)", "", conns)
            if rest.replace(",", "").strip():
                raise NetlistError(f"unparsed connection in {inst}: {rest.strip()!r}")
            instances.append((cell, inst, pins))
    if not instances:
        raise NetlistError("no instance in the netlist")
    return header, ports, instances, aliases


KIT_PREFIX = "sky130_fd_sc_hd__"


def wrap(text, width=100):
    """A comment as lines of at most width characters, each starting with '* '."""
    lines, line = [], ""
    for word in text[2:].split(" "):
        if line and len(line) + 1 + len(word) > width - 2:
            lines.append("* " + line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    lines.append("* " + line)
    return lines


def spice_name(net):
    s = re.sub(r"\[(\d+)\]", r"_\1", net)
    s = re.sub(r"[^A-Za-z0-9_]", "_", s)
    return s.lower()


def port_bits(ports):
    """Verilog port bits -> subcircuit port names (sel[1] -> sel1, VDD -> vdd)."""
    bits = {}
    for name, (_, width) in ports.items():
        if name in SUPPLY_NETS:
            bits[name] = SUPPLY_NETS[name]
        elif width == 1:
            bits[name] = name
        else:
            for i in range(width):
                bits[f"{name}[{i}]"] = f"{name}{i}"
    return bits


def type_netlist(vtext, kit, generator_note):
    _, ports, instances, aliases = parse_verilog(vtext)
    bits = port_bits(ports)
    missing = [p for p in PORTS if p not in bits.values()]
    extra = [b for b, p in bits.items() if p not in PORTS]
    if missing or extra:
        raise NetlistError(f"ports differ from the subcircuit's: missing {missing}, extra {extra}")

    # nets joined by assign statements take one name (a port's name if one is a port)
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra != rb:
            if ra in bits:
                alias[rb] = ra
            else:
                alias[ra] = rb

    names = {}

    def node(net):
        net = find(net)
        if net in bits:
            return bits[net]
        n = "n_" + spice_name(net)
        if names.setdefault(n, net) != net:
            raise NetlistError(f"nets {names[n]!r} and {net!r} both become {n}")
        return n

    lines = []
    left_out = Counter()
    kept = Counter()
    inames = {}
    for cell, inst, pins in sorted(instances, key=lambda x: x[1]):
        if cell not in kit:
            raise NetlistError(f"{inst}: cell {cell} is not in the kit's SPICE library")
        kpins, has_devices = kit[cell]
        if not has_devices:
            left_out[cell] += 1
            continue
        kept[cell] += 1
        unknown = set(pins) - set(kpins)
        if unknown:
            raise NetlistError(f"{inst} ({cell}): pins {sorted(unknown)} not in the kit's cell")
        xname = "X" + spice_name(inst)
        if inames.setdefault(xname.lower(), inst) != inst:
            raise NetlistError(f"instances {inames[xname.lower()]!r} and {inst!r} both become {xname}")
        nodes = []
        for p in kpins:
            if p in SUPPLY:
                net = pins.get(p)
                if net is not None and SUPPLY_NETS.get(find(net)) != SUPPLY[p]:
                    raise NetlistError(f"{inst}: supply pin {p} on net {net}")
                nodes.append(SUPPLY[p])
            elif pins.get(p) is None:
                # an output left open by the flow keeps a node of its own; an open input is an error
                if re.fullmatch(r"(X|Y|Q|Q_N|COUT|SUM|HI|LO|GCLK)", p):
                    nodes.append("nc_" + spice_name(inst) + "_" + p.lower())
                else:
                    raise NetlistError(f"{inst} ({cell}): input {p} is not connected")
            else:
                nodes.append(node(pins[p]))
        lines.append(f"{xname} {' '.join(nodes)} {cell}")

    out = []
    out += generator_note
    out += wrap("* Cells kept (with devices): "
                + ", ".join(f"{n} {c.replace(KIT_PREFIX, '')}" for c, n in sorted(kept.items())))
    out += wrap("* Left out, no device in the kit's subcircuit (well taps, fill): "
                + (", ".join(f"{n} {c.replace(KIT_PREFIX, '')}" for c, n in sorted(left_out.items()))
                   or "none"))
    out.append(".subckt salvo_ctrl " + " ".join(PORTS))
    out += lines
    out.append(".ends salvo_ctrl")
    return "\n".join(out) + "\n"


NOTE = [
    "* salvo_ctrl: the control logic (rtl/salvo_ctrl.sv) as transistors, the kit's sky130_fd_sc_hd",
    "* cells placed and routed by the stock OpenROAD flow (flow/run.sh, flow/config.mk).",
    "* Generated by flow/spice_netlist.py from the flow's routed netlist: do not edit. `make",
    "* ctrl_netlist` writes it again; the flow bench counts the lines where this copy differs from",
    "* the netlist of its own flow run (row flow_netlist).",
    "* The cells are the kit's subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),",
    "* which signoff supplies to a deck that holds this netlist (a plain ngspice deck includes that",
    "* file); their pins in that file's order, VPWR and VPB on vdd, VGND and VNB on vss. No wire",
    "* capacitance: the routed wires are not in this netlist.",
]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("kit_spice")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        kit = read_kit_cells(a.kit_spice)
        if not kit:
            raise NetlistError(f"no .subckt in {a.kit_spice}")
        with open(a.verilog) as f:
            text = type_netlist(f.read(), kit, NOTE)
    except (OSError, NetlistError) as e:
        print(f"spice_netlist.py: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
