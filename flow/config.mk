# salvo_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# flow/run.sh passes this file as DESIGN_CONFIG with its work folder under build/flow; paths
# are from the project's root (SALVO_ROOT, set by flow/run.sh).
export DESIGN_NAME     = salvo_ctrl
export DESIGN_NICKNAME = salvo_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SALVO_ROOT)/rtl/salvo_ctrl.sv
export SDC_FILE      = $(SALVO_ROOT)/flow/constraint.sdc
# the RTL is SystemVerilog: yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Two timing corners, repaired together: the kit's slowest and fastest Liberty of the hd cells
# that bracket the port's 1.71 to 1.89 V, -40 to 85 C (ss at 1.60 V, -40 C is slower than at
# 100 C; ff at 1.95 V, -40 C is the fastest), each with the 5 % derate of constraint.sdc.
# Synthesis maps with the platform's typical Liberty.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired toward 0.1 ns of margin (the fast corner binds), so that the slack stays
# positive once the routed parasitics replace the estimates; setup has ample room at 20 ns
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# a small fixed floorplan: 14 flops, about 30 gates and the flow's clock and hold buffers fill
# about half of the 40 x 40 um core; the die leaves room for the pins and spans at least one
# met4 and met5 strap of the platform's grid (pitch about 27 um)
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.06 5.44 45.08 44.88
export PLACE_DENSITY = 0.5

# the flow's equivalence check and its GUI images are not used
export EQUIVALENCE_CHECK = 0

# after the final report: each corner's worst setup and hold slack (6_corners.rpt)
export POST_FINAL_REPORT_TCL = $(SALVO_ROOT)/flow/corner_report.tcl

# hold repair must not use sky130_fd_sc_hd__dlygate4sd3_1: its pfet_01v8_hvt at W 0.42 um,
# L 0.5 um has unphysical parameters at the kit's ss corner (Pclm not positive: ngspice's model
# check stops on it, and with the check off, as under signoff, one such cell drew 52 nA static
# at ss_cold; doc/failures.md, 63); the kit's other delay cells and buffers pass the check at
# every corner
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
