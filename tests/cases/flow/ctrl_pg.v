module salvo_ctrl (bias_ok,
    clk,
    en_amp,
    en_mux,
    hold,
    pd,
    rst_n,
    VSS,
    VDD,
    s,
    sel);
 input bias_ok;
 input clk;
 output en_amp;
 output en_mux;
 output hold;
 input pd;
 input rst_n;
 inout VSS;
 inout VDD;
 output [1:0] s;
 input [1:0] sel;

 wire \cnt[0] ;
 wire net1;

 sky130_fd_sc_hd__dfrtp_1 \cnt[0]$_DFF_PN0_  (.D(sel[1]),
    .Q(\cnt[0] ),
    .RESET_B(rst_n),
    .CLK(clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\cnt[0] ),
    .Y(s[0]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _2_ (.A(net1),
    .Y(),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS),
    .VPWR(VDD));
 assign net1 = pd;
endmodule
