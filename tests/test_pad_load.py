"""benches/pad_load.sp against the kit's sky130_ef_io__analog_esd_pad.

salvo_tb_esd_pad must be the kit cell's netlist with two changes: the metal5 strap R0 is left
out (the bench ties P_PAD to P_CORE), and each diode's area and pj are scaled by 1e-12 and 1e-6
(.option scale=1e-6, squared for an area, which ngspice does not apply to a diode). The diode
cards must be the kit's device library's, included by each configuration's [spice] include from
$PDK_ROOT. The kit's file is read from $PDK_ROOT (default /opt/pdk, as .ci/run); a
missing file fails.
"""

import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_io/spice" \
    / "sky130_ef_io__analog.spice"


def subckt(text, name):
    """Ports and elements of subcircuit `name`: (ports, {element: (nodes, model, params)})."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    ports, elems, inside = None, {}, False
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif inside and tok[0].lower().startswith(".ends"):
            return ports, elems
        elif inside:
            params = dict(t.split("=") for t in tok if "=" in t)
            plain = [t for t in tok[1:] if "=" not in t]
            elems[tok[0]] = (plain[:-1], plain[-1], {k: float(v) for k, v in params.items()})
    raise ValueError("no subcircuit %s" % name)


def test_transcription_matches_kit():
    assert KIT.is_file(), "missing kit file %s" % KIT
    kports, kel = subckt(KIT.read_text(), "sky130_ef_io__analog_esd_pad")
    text = (ROOT / "benches" / "pad_load.sp").read_text()
    ports, el = subckt(text, "salvo_tb_esd_pad")
    assert ports == kports
    # the strap R0 is left out; the ten diodes are the kit's, D elements on the same cards
    assert kel["R0"][1] == "sky130_fd_pr__res_generic_m5"
    del kel["R0"]
    assert sorted(el) == sorted(kel) and len(el) == 10
    for name, (nodes, model, params) in kel.items():
        onodes, omodel, oparams = el[name]
        assert onodes == nodes and omodel == model, name
        assert set(oparams) == set(params) == {"area", "pj"}
        assert oparams["area"] == pytest.approx(params["area"] * 1e-12, rel=1e-9), name
        assert oparams["pj"] == pytest.approx(params["pj"] * 1e-6, rel=1e-9), name
    # the cards come from the kit's device library, the files exist there, and every
    # configuration that runs a bench with the pad load includes them by $PDK_ROOT
    for model in sorted({m for _, m, _ in el.values()}):
        card = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/spice" \
            / (model + ".model.spice")
        assert card.is_file(), card
        for conf in ("signoff/salvo.toml", "signoff/salvo_core.toml"):
            with open(ROOT / conf, "rb") as f:
                inc = tomllib.load(f)["spice"]["include"]
            assert "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/%s.model.spice" % model in inc, conf


def test_parser_sees_a_wrong_scale():
    # the check must catch an area scaled by 1e-6 in place of 1e-12 (a garbled transcription)
    text = (ROOT / "benches" / "pad_load.sp").read_text().replace(
        "D3 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50",
        "D3 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=5e7")
    _, el = subckt(text, "salvo_tb_esd_pad")
    _, kel = subckt(KIT.read_text(), "sky130_ef_io__analog_esd_pad")
    assert el["D3"][2]["area"] == 5e7
    assert el["D3"][2]["area"] != pytest.approx(kel["D3"][2]["area"] * 1e-12)
    with pytest.raises(ValueError):
        subckt(text, "nokit_pad")
