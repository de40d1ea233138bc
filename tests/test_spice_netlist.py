"""Tests of flow/spice_netlist.py (the routed netlist typed into the kit's SPICE cells)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import spice_netlist as sn  # noqa: E402


def body(text):
    lines = [l for l in text.splitlines() if not l.startswith("*")]
    return lines


def test_pins_in_kit_order_supplies_and_left_out():
    kit = sn.read_kit_cells(CASES / "kit_cells.spice")
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"] == (["VGND", "VPWR"], False)
    assert kit["sky130_fd_sc_hd__inv_1"][1] is True
    out = sn.type_netlist((CASES / "ctrl_pg.v").read_text(), kit, ["* note"])
    assert body(out) == [
        ".subckt salvo_ctrl clk rst_n pd sel1 sel0 bias_ok en_amp en_mux hold s1 s0 vdd vss",
        # instances by name; inv_1: A VGND VNB VPB VPWR Y in the kit's order, supplies mapped
        "X_1_ n_cnt_0 vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1",
        # an output left open keeps a node of its own; net1 is pd through the assign
        "X_2_ pd vss vss vdd vdd nc__2__y sky130_fd_sc_hd__inv_1",
        # the flop: CLK D RESET_B VGND VNB VPB VPWR Q; the escaped name made SPICE-safe
        "Xcnt_0__dff_pn0_ clk sel1 rst_n vss vss vdd vdd n_cnt_0 sky130_fd_sc_hd__dfrtp_1",
        ".ends salvo_ctrl",
    ]
    assert "* Left out, no device in the kit's subcircuit (well taps, fill): 1 tapvpwrvgnd_1" in out


def test_unknown_cell_fails():
    kit = sn.read_kit_cells(CASES / "kit_cells.spice")
    del kit["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(sn.NetlistError, match="not in the kit"):
        sn.type_netlist((CASES / "ctrl_pg.v").read_text(), kit, [])


def test_open_input_fails():
    kit = sn.read_kit_cells(CASES / "kit_cells.spice")
    text = (CASES / "ctrl_pg.v").read_text().replace(".A(net1)", ".A()")
    with pytest.raises(sn.NetlistError, match="input A is not connected"):
        sn.type_netlist(text, kit, [])


def test_supply_on_a_signal_fails():
    kit = sn.read_kit_cells(CASES / "kit_cells.spice")
    text = (CASES / "ctrl_pg.v").read_text().replace(".VPWR(VDD));\n sky130_fd_sc_hd__inv_1 _2_",
                                                     ".VPWR(net1));\n sky130_fd_sc_hd__inv_1 _2_")
    with pytest.raises(sn.NetlistError, match="supply pin VPWR"):
        sn.type_netlist(text, kit, [])


def test_missing_port_fails():
    kit = sn.read_kit_cells(CASES / "kit_cells.spice")
    text = (CASES / "ctrl_pg.v").read_text().replace(" input bias_ok;\n", "")
    with pytest.raises(sn.NetlistError, match="bias_ok"):
        sn.type_netlist(text, kit, [])


def test_script_missing_input_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "spice_netlist.py"), tmp_path / "none.v",
                        CASES / "kit_cells.spice", "-o", tmp_path / "out.sp"], capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.sp").exists()
