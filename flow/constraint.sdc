# salvo_ctrl timing constraints (flow/run.sh, OpenROAD-flow-scripts, sky130hd).
current_design salvo_ctrl

# clk: 20 ns (architecture, section 4)
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# sel comes from the transceiver's logic on the same clock: 20 % of the period for its path
# outside; the outputs go to the port's analog control pins (level shifts into the mux gates,
# the bias switches, the output stage's gates): 20 % of the period kept for them
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports {sel[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en_amp en_mux hold s[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {sel[*] rst_n pd bias_ok}]
set_load 0.02 [get_ports {en_amp en_mux hold s[*]}]

# rst_n, pd and bias_ok are asynchronous: rst_n and pd reach only the reset synchroniser's
# clears, bias_ok only its synchroniser's first flop; no clock relates them to clk
set_false_path -from [get_ports {rst_n pd bias_ok}]

# 5 % derate on every cell and wire delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
