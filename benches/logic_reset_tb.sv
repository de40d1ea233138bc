// Reset test of salvo_ctrl in Icarus: every flop starts unknown (no initial value in the RTL;
// the kit's functional flop models start unknown too), then reset or power-down is asserted.
//   +mode=rst    rst_n falls at 2 ns (pd low)
//   +mode=pd     pd rises at 2 ns (rst_n high)
// Counts output bits (en_amp, en_mux, hold, s1, s0) that are unknown (x or z):
//   start_unknown      at 1 ns, before reset or pd: all five, or the test is not what it claims
//   unknown_outputs    10 ns after reset or pd is asserted with the clock stopped, then at
//                      every cycle (8 ns after each rising edge) while the clock runs: 5
//                      cycles in reset or pd, the release, 10 cycles with bias_ok low, 80 with
//                      it high (the wake-up count and the mux closed), 40 with sel changing
// Prints "start_unknown = N", "unknown_outputs = N", "checks = N".
`timescale 1ns / 1ps

module salvo_ctrl_reset_tb;
  logic clk = 1'b0;
  logic rst_n, pd;
  logic bias_ok = 1'b0;
  logic [1:0] sel = 2'b00;
  wire en_amp, en_mux, hold;
  wire [1:0] s;
  bit clk_run = 1'b0;

  salvo_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .sel(sel), .bias_ok(bias_ok),
                  .en_amp(en_amp), .en_mux(en_mux), .hold(hold), .s(s));

  always begin
    #10;
    clk = clk_run ? ~clk : 1'b0;
  end

  int unknown = 0, checks = 0, start_unknown = 0;
  string mode = "rst";

  function automatic int n_unknown();
    logic [4:0] v;
    int n;
    v = {en_amp, en_mux, hold, s};
    n = 0;
    for (int i = 0; i < 5; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input string where);
    int n;
    n = n_unknown();
    checks++;
    if (n > 0 && unknown < 20)
      $display("UNKNOWN t=%0.1f ns %s: en_amp %b en_mux %b hold %b s %b", $realtime, where,
               en_amp, en_mux, hold, s);
    unknown += n;
  endtask

  task automatic cycles(input int n);
    repeat (n) begin
      @(posedge clk);
      #8;
      check("cycle");
    end
  endtask

  initial begin
    void'($value$plusargs("mode=%s", mode));
    rst_n = 1'b1;
    pd = 1'b0;
    #1;
    start_unknown = n_unknown();
    #1;
    if (mode == "pd") pd = 1'b1;
    else rst_n = 1'b0;
    #10;
    check("10 ns after assertion, clock stopped");
    clk_run = 1'b1;
    cycles(5);
    #3;
    pd = 1'b0;
    rst_n = 1'b1;
    cycles(10);
    bias_ok = 1'b1;
    cycles(80);
    for (int k = 0; k < 40; k++) begin
      if (k % 5 == 0) sel = sel + 2'b01;
      cycles(1);
    end
    $display("start_unknown = %0d", start_unknown);
    $display("unknown_outputs = %0d", unknown);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
