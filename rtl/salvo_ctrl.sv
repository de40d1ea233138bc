`timescale 1ns / 1ps
// salvo_ctrl: SALVO's control logic (architecture, section 4; design review R9, R10, G1).
//
// Inputs: clk (20 ns), rst_n (active low), pd (power-down, active high), sel (select code, from
// the transceiver's logic, synchronous to clk), bias_ok (from salvo_bias, asynchronous).
// Outputs to salvo_port: en_amp (bias and amplifier on), en_mux (the selected gate may close),
// hold (output devices off, pad pulled low), s (the mux's select lines, s[1] = s1, s[0] = s0).
//
// Reset and power-down: rst_n low or pd high clears the reset synchroniser with no clock edge,
// and its output clears every other flop at once, so the safe state (hold high, en_mux low,
// en_amp low) is reached with the clock stopped (G1). The release is synchronous: en_amp rises
// on the second edge after rst_n and pd are both inactive.
//
// Wake-up: with en_amp high the bias comes up and raises bias_ok; once its synchroniser (two
// flops) has seen it, HOLD_CLOCKS edges are counted, then hold falls; on a later edge, with s
// equal to sel, en_mux rises. hold falls before en_mux rises (the pad's pull-down and the output
// stage never meet a closed mux with the output off), and en_mux is only ever high with hold low
// and en_amp high.
//
// bias_ok lost (seen low by its synchroniser): hold rises and en_mux falls on that edge, the
// count restarts, and the release runs again from the top when bias_ok returns (R10). The
// output devices do not wait for this: salvo_core turns them off on bias_ok itself.
//
// Select change (R9), three edges: en_mux low; then s takes sel; then en_mux high. s only moves
// on an edge where en_mux is low and stays low, so s never moves while en_mux is high. While
// en_mux is low, s follows sel on each edge, and en_mux rises only on an edge where s already
// equals sel; a sel that changes again during the sequence delays en_mux by one edge a change.
// sel must meet the flow's input timing (it is synchronous to clk); pd, rst_n and bias_ok may
// change at any time.
//
// Flops (G1: about 1 uA each at 50 MHz with the clock running): 2 reset synchroniser (the
// second is en_amp), 2 bias_ok synchroniser, $clog2(HOLD_CLOCKS) count, hold, en_mux, 2 s.
// With HOLD_CLOCKS = 64: 14.
module salvo_ctrl #(
    // Clocks counted after the synchronised bias_ok before hold falls. bias_ok is a fast
    // indicator: it rises within about a nanosecond of en_amp, when the sense branch carries
    // half its current, long before the bias lines have settled. The count stands for their
    // settling: all eight lines within 1 % of their final value 180 to 225 ns after bias_ok at
    // the five corners (make ctrl_wake, schematic), and 64 clocks (1.28 us at 20 ns) are over
    // five times that, a margin for the drawn core and the crossings. The whole wake-up, pd
    // falling to the pad within 1 % of a 1.5 V input, was then 1.51 to 1.54 us at those corners
    // (same runs), against 10 us in the specification. A power of two keeps the count a plain
    // wrap of its bits; 32 would save one flop (about 1 uA with the clock running in pd).
    parameter int HOLD_CLOCKS = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] sel,
    input  logic       bias_ok,
    output logic       en_amp,
    output logic       en_mux,
    output logic       hold,
    output logic [1:0] s
);
  localparam int CW = (HOLD_CLOCKS > 2) ? $clog2(HOLD_CLOCKS) : 1;
  localparam logic [CW-1:0] LAST = CW'(HOLD_CLOCKS - 1);

  // reset synchroniser: asserted at once by rst_n low or pd high, released on clock edges.
  // Its first flop takes arst_n itself as data (high whenever the flop is not cleared), which
  // needs no tie cell.
  logic       arst_n;
  logic [1:0] rsync;
  assign arst_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) rsync <= 2'b00;
    else rsync <= {rsync[0], arst_n};

  logic srst_n;
  assign srst_n = rsync[1];
  assign en_amp = rsync[1];

  // bias_ok synchroniser, two flops
  logic [1:0] oksync;
  always_ff @(posedge clk or negedge srst_n)
    if (!srst_n) oksync <= 2'b00;
    else oksync <= {oksync[0], bias_ok};

  logic ok;
  assign ok = oksync[1];

  // the wake-up count, the hold and en_mux states, the select lines
  logic [CW-1:0] cnt;
  logic          hold_q;
  logic          en_mux_q;
  logic [1:0]    s_q;
  logic          differ;
  assign differ = (sel != s_q);

  always_ff @(posedge clk or negedge srst_n)
    if (!srst_n) begin
      cnt      <= '0;
      hold_q   <= 1'b1;
      en_mux_q <= 1'b0;
      s_q      <= 2'b00;
    end else begin
      if (!ok) begin
        // bias not (or no longer) good: hold the pad, open the mux, restart the count
        cnt      <= '0;
        hold_q   <= 1'b1;
        en_mux_q <= 1'b0;
      end else if (hold_q) begin
        // waiting: count the clocks since bias_ok, then release hold
        cnt      <= cnt + 1'b1;
        hold_q   <= (cnt != LAST);
        en_mux_q <= 1'b0;
      end else if (en_mux_q) begin
        // running: a new code first opens the mux (edge 1)
        en_mux_q <= !differ;
      end else begin
        // mux open, hold low: close it once s equals sel (edge 3)
        en_mux_q <= !differ;
      end
      // s takes sel only while en_mux is low and stays low (edge 2)
      if (!en_mux_q && differ) s_q <= sel;
    end

  assign hold   = hold_q;
  assign en_mux = en_mux_q;
  assign s      = s_q;
endmodule
