// Self-checking bench of salvo_ctrl against a cycle-level reference model (Icarus, -g2012).
//   +seed=N      the random sequence (fixed seeds in benches/logic.sh)
//   +cycles=N    random cycles after the directed part (default 20000)
// Runs on the RTL, or on a gate netlist with the kit's functional cell models at unit delay
// (same ports; the netlist's HOLD_CLOCKS is fixed at synthesis).
//
// The model is written from the specification (architecture, section 4; design review R9,
// R10) as phases, not from the RTL: the reset synchroniser (two edges, en_amp low), bias_ok
// seen through two flops, HOLD_CLOCKS edges with it seen, hold released, the mux closed on a
// later edge where s equals sel, a select change in three edges, bias_ok lost: hold high and the
// mux open on the edge where it is seen low. Each cycle (period 20 ns, rising edge at 0): sel
// and bias_ok change at 10 ns; rst_n and pd change at 11 to 13 ns (asynchronous, between
// edges); the outputs are compared with the model at 8 ns. Checks:
//   - every cycle, each output equals the model's;
//   - 6 ns after rst_n falls or pd rises, before any clock edge: the safe state (en_amp low,
//     hold high, en_mux low, s 00);
//   - invariants at every cycle: en_mux high only with hold low and en_amp high; s the same at
//     two checks a cycle apart whenever en_mux is high at either (s never moves while en_mux is
//     high, nor on the edge that raises or lowers it), unless rst_n or pd cleared both at once;
//   - with the clock stopped: pd and rst_n reach the safe state, and releasing them keeps it;
//   - coverage of the directed part: pd and rst_n asserted in each phase of the model, bias_ok
//     lost and back in each phase after the synchroniser, select changes back to back and in
//     flight; a case never reached counts as a failure.
// Prints the first failures, one a line, then "checks = N" and "failures = N".
`timescale 1ns / 1ps

module salvo_ctrl_tb;
  localparam int HOLD_CLOCKS = 64;  // the specification's count (rtl/salvo_ctrl.sv's default)
  localparam int T = 20;            // clock period, ns
  localparam int ASYNC_CHECK = 6;   // ns from rst_n or pd asserted to the safe-state check

  logic clk = 1'b0;
  logic rst_n = 1'bx, pd = 1'b0, bias_ok = 1'b0;   // rst_n falls at 0.5 ns: an edge
  logic [1:0] sel = 2'b00;
  wire en_amp, en_mux, hold;
  wire [1:0] s;

  salvo_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .sel(sel), .bias_ok(bias_ok),
                  .en_amp(en_amp), .en_mux(en_mux), .hold(hold), .s(s));

  // --- clock: runs unless stopped (then low) ----------------------------------------------------
  bit clk_run = 1'b1;
  realtime last_edge = 0;
  always begin
    #(T / 2);
    clk = clk_run ? ~clk : 1'b0;
  end

  // --- failures ---------------------------------------------------------------------------------
  int failures = 0;
  int checks = 0;
  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0.1f ns: %s", $realtime, what);
  endtask

  // --- reference model --------------------------------------------------------------------------
  localparam int SYNC = 0;    // the reset synchroniser not yet through: en_amp low
  localparam int WAIT = 1;    // hold high, mux open: waiting for bias_ok and the count
  localparam int OPEN = 2;    // hold low, mux open: before the mux closes, or inside a change
  localparam int CLOSED = 3;  // hold low, mux closed
  function automatic string phase_name(input int p);
    case (p)
      SYNC: return "SYNC";
      WAIT: return "WAIT";
      OPEN: return "OPEN";
      CLOSED: return "CLOSED";
      default: return "?";
    endcase
  endfunction

  int       m_phase;
  int       m_sync_edges;  // edges since the asynchronous reset was released
  bit [1:0] m_okpipe;      // bias_ok through the two synchroniser flops
  int       m_counted;     // edges with bias_ok seen, while waiting
  bit [1:0] m_s;
  bit       m_in_reset;

  function automatic void model_reset();
    m_phase = SYNC;
    m_sync_edges = 0;
    m_okpipe = 2'b00;
    m_counted = 0;
    m_s = 2'b00;
  endfunction

  // {en_amp, hold, en_mux, s1, s0}
  function automatic logic [4:0] model_out();
    return {m_phase != SYNC, m_phase == SYNC || m_phase == WAIT, m_phase == CLOSED, m_s};
  endfunction

  // one rising edge, with the inputs as they stand before it
  function automatic void model_edge(input logic [1:0] sel_now, input logic ok_now);
    bit seen;
    if (m_in_reset) return;
    if (m_phase == SYNC) begin
      // the rest of the logic is held until the synchroniser's second flop is set
      m_sync_edges++;
      if (m_sync_edges == 2) begin
        m_phase = WAIT;
        m_counted = 0;
      end
      return;
    end
    seen = m_okpipe[1];
    m_okpipe = {m_okpipe[0], ok_now};
    case (m_phase)
      WAIT: begin
        if (!seen) m_counted = 0;
        else if (m_counted == HOLD_CLOCKS - 1) m_phase = OPEN;
        else m_counted++;
        m_s = sel_now;                                     // the mux is open: s follows sel
      end
      OPEN: begin
        if (!seen) begin
          m_phase = WAIT;
          m_counted = 0;
          m_s = sel_now;
        end else if (sel_now == m_s) m_phase = CLOSED;     // edge 3 of a change
        else m_s = sel_now;                                 // edge 2
      end
      CLOSED: begin
        if (!seen) begin
          m_phase = WAIT;
          m_counted = 0;
        end else if (sel_now != m_s) m_phase = OPEN;       // edge 1
      end
      default: ;
    endcase
  endfunction

  always @(posedge clk) begin
    last_edge = $realtime;
    model_edge(sel, bias_ok);
  end

  // --- checks -----------------------------------------------------------------------------------
  function automatic string show(input logic [4:0] v);
    return $sformatf("en_amp %b hold %b en_mux %b s %b%b", v[4], v[3], v[2], v[1], v[0]);
  endfunction

  task automatic check_safe(input string when);
    logic [4:0] got;
    got = {en_amp, hold, en_mux, s};
    checks++;
    if (got !== 5'b01000) fail($sformatf("%s: %s, safe state expected", when, show(got)));
  endtask

  logic [4:0] prev_out;
  bit prev_valid = 1'b0;
  bit reset_since_prev = 1'b0;   // rst_n or pd asserted since the last cycle check

  task automatic check_cycle();
    logic [4:0] got, want;
    got = {en_amp, hold, en_mux, s};
    want = model_out();
    checks++;
    if (got !== want)
      fail($sformatf("phase %s: got %s, model %s", phase_name(m_phase), show(got), show(want)));
    if (en_mux === 1'b1 && (hold !== 1'b0 || en_amp !== 1'b1))
      fail($sformatf("en_mux high with hold %b, en_amp %b", hold, en_amp));
    if (prev_valid && !reset_since_prev && (prev_out[2] === 1'b1 || en_mux === 1'b1)
        && s !== prev_out[1:0])
      fail($sformatf("s moved %b%b -> %b%b with en_mux %b -> %b", prev_out[1], prev_out[0],
                     s[1], s[0], prev_out[2], en_mux));
    prev_out = got;
    prev_valid = 1'b1;
    reset_since_prev = 1'b0;
  endtask

  // the cycle check, 8 ns after each rising edge
  always @(posedge clk) begin
    #8;
    check_cycle();
  end

  // --- stimulus helpers ---------------------------------------------------------------------------
  int seed = 1;
  int cycles = 20000;

  function automatic int rnd(input int lo, input int hi);
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  // to 10 ns after the next rising edge, where sel and bias_ok change
  task automatic to_mid();
    @(posedge clk);
    #10;
  endtask

  task automatic run(input int n);
    repeat (n) to_mid();
  endtask

  // coverage of the directed part, by phase
  // (set to zero element by element at the start: array literals need Icarus 13)
  int cov_pd[4];
  int cov_rst[4];
  int cov_okloss[4];
  int cov_b2b = 0, cov_inflight = 0;

  // rst_n and pd: changed 11 to 13 ns after the last edge (from the middle of a cycle); the
  // model follows at once; an assertion is checked for the safe state before the next edge
  task automatic set_async(input logic rst_n_new, input logic pd_new);
    bit asserting;
    if ($realtime - last_edge > 10.5 || $realtime - last_edge < 9.5) to_mid();
    #(1 + rnd(0, 2));
    asserting = (rst_n && !pd) && (!rst_n_new || pd_new);
    if (asserting) begin
      if (pd_new) cov_pd[m_phase]++;
      else cov_rst[m_phase]++;
      reset_since_prev = 1'b1;
    end
    rst_n = rst_n_new;
    pd = pd_new;
    m_in_reset = !rst_n_new || pd_new;
    if (m_in_reset) model_reset();
    if (asserting) begin
      #(ASYNC_CHECK);
      check_safe("after reset or pd asserted, before the next edge");
    end
  endtask

  // rst_n or pd asserted in the present cycle, held for n cycles, released
  task automatic pulse_async(input bit use_pd, input int n);
    if (use_pd) set_async(1'b1, 1'b1);
    else set_async(1'b0, 1'b0);
    run(n);
    set_async(1'b1, 1'b0);
    run(1);
  endtask

  // run (at most limit cycles) until the model is in a phase
  task automatic run_to(input int ph, input int limit);
    int n;
    n = 0;
    while (m_phase != ph && n < limit) begin
      to_mid();
      n++;
    end
    if (m_phase != ph)
      fail($sformatf("directed: phase %s not reached in %0d cycles", phase_name(ph), limit));
  endtask

  task automatic lose_bias(input int n);
    cov_okloss[m_phase]++;
    bias_ok = 1'b0;
    run(n);
    bias_ok = 1'b1;
  endtask

  // the clock stopped (low): reset or pd asserted and released with no edge
  task automatic stopped_clock(input bit use_pd);
    to_mid();
    clk_run = 1'b0;
    #60;
    reset_since_prev = 1'b1;
    if (use_pd) pd = 1'b1;
    else rst_n = 1'b0;
    m_in_reset = 1'b1;
    model_reset();
    #(ASYNC_CHECK);
    check_safe("clock stopped, after reset or pd asserted");
    #200;
    pd = 1'b0;
    rst_n = 1'b1;
    m_in_reset = 1'b0;
    #300;
    check_safe("clock stopped, 300 ns after reset or pd released");
    clk_run = 1'b1;
    to_mid();
  endtask

  // --- the sequence --------------------------------------------------------------------------------
  initial begin : stimulus
    int lens[3];
    lens[0] = 1;
    lens[1] = 2;
    lens[2] = 30;
    for (int p = 0; p < 4; p++) begin
      cov_pd[p] = 0;
      cov_rst[p] = 0;
      cov_okloss[p] = 0;
    end
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    m_in_reset = 1'b1;
    model_reset();
    #0.5;
    rst_n = 1'b0;
    #(ASYNC_CHECK);
    check_safe("power-up, rst_n low, no clock edge yet");
    run(3);

    // 1. reset released, the bias comes up, the release sequence
    set_async(1'b1, 1'b0);
    run(5);
    bias_ok = 1'b1;
    run_to(CLOSED, HOLD_CLOCKS + 10);

    // 2. select changes: one at a time; back to back (a new code at every edge); in flight
    //    (a new code every 2, 3, 4 edges, before the last change's three edges are through)
    for (int k = 1; k <= 4; k++) begin
      sel = 2'(k);
      run(5);
    end
    for (int k = 0; k < 8; k++) begin
      sel = sel + 2'(rnd(1, 3));
      cov_b2b++;
      run(1);
    end
    run(5);
    for (int gap = 2; gap <= 4; gap++)
      for (int k = 0; k < 6; k++) begin
        sel = sel + 2'(rnd(1, 3));
        cov_inflight++;
        run(gap);
      end
    run(6);

    // 3. bias_ok lost for 1, 2 and 30 cycles, and back, in each phase after the synchroniser
    foreach (lens[i]) begin
      run_to(CLOSED, HOLD_CLOCKS + 20);
      lose_bias(lens[i]);
      run_to(WAIT, 10);
      run(rnd(3, HOLD_CLOCKS - 10));
      lose_bias(lens[i]);
      run_to(CLOSED, HOLD_CLOCKS + 20);
      sel = sel + 2'b01;
      run_to(OPEN, 3);
      lose_bias(lens[i]);
    end

    // 4. pd, then rst_n, in every phase
    for (int r = 0; r < 2; r++) begin
      bit use_pd;
      use_pd = (r == 0);
      run_to(CLOSED, HOLD_CLOCKS + 20);
      pulse_async(use_pd, rnd(1, 5));              // CLOSED; one edge after the release:
      if (m_phase == SYNC) pulse_async(use_pd, 2); // SYNC
      else fail("directed: not in SYNC one edge after a release");
      bias_ok = 1'b0;                              // WAIT, bias_ok not seen
      run_to(WAIT, 5);
      run(2);
      pulse_async(use_pd, rnd(1, 5));
      bias_ok = 1'b1;
      run_to(WAIT, 5);                             // WAIT, counting
      run(rnd(5, HOLD_CLOCKS - 5));
      pulse_async(use_pd, rnd(1, 5));
      run_to(OPEN, HOLD_CLOCKS + 10);              // OPEN after the count
      pulse_async(use_pd, rnd(1, 5));
      run_to(CLOSED, HOLD_CLOCKS + 10);            // OPEN inside a select change
      sel = sel + 2'b10;
      run_to(OPEN, 3);
      pulse_async(use_pd, rnd(1, 5));
      run_to(CLOSED, HOLD_CLOCKS + 10);            // WAIT with bias_ok lost
      bias_ok = 1'b0;
      run(3);
      pulse_async(use_pd, rnd(1, 5));
      bias_ok = 1'b1;
    end
    run_to(CLOSED, HOLD_CLOCKS + 20);

    // 5. the clock stopped
    stopped_clock(1'b1);
    run_to(CLOSED, HOLD_CLOCKS + 20);
    stopped_clock(1'b0);
    run_to(CLOSED, HOLD_CLOCKS + 20);

    // coverage of the directed part
    for (int p = SYNC; p <= CLOSED; p++) begin
      if (cov_pd[p] == 0) fail($sformatf("coverage: pd never asserted in %s", phase_name(p)));
      if (cov_rst[p] == 0) fail($sformatf("coverage: rst_n never asserted in %s", phase_name(p)));
      if (p != SYNC && cov_okloss[p] == 0)
        fail($sformatf("coverage: bias_ok never lost in %s", phase_name(p)));
    end
    if (cov_b2b == 0 || cov_inflight == 0) fail("coverage: no back-to-back or in-flight change");

    // 6. random cycles: sel changes, bias_ok lost and back, pd and rst_n pulses
    for (int c = 0; c < cycles; c++) begin
      int r;
      r = rnd(0, 999);
      if (r < 150) sel = 2'(rnd(0, 3));
      else if (r < 160) bias_ok = ~bias_ok;
      else if (r < 163) pulse_async(rnd(0, 1), rnd(1, 4));
      if (!bias_ok && rnd(0, 99) < 3) bias_ok = 1'b1;
      to_mid();
    end
    run(2);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench fails
  initial begin
    #20ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
