// salvo_buf: behavioural model of salvo_core, the SALVO buffer's amplifier core, in unity gain's
// place (Verilog-A for OpenVAF, continuous time only: no cross, timer, transition, idtmod or
// absdelay). Its parameters are fitted for one corner by the model bench (measure/model_bench.py,
// measure/model_fit.py) from that corner's transistor runs: gm and the pairs' current against
// common mode from the three stages' schematics (the gm bench's circuit); the loop gain's poles
// and the output's swing from the extracted core, whose slew rates the bench also compares with
// the model's.
//
// Ports: inp inm out vdd vss, as salvo_core's. salvo_core's other ports are not modelled:
// en, ok and hold (the model is always on: en and ok high, hold low); the eight bias lines
// (salvo_bias drives them, the model loads none of them); the sense-resistor ends isl isr
// irt1 irt2 irb1 irb2 and son (no branch currents: the model draws no supply current).
// model/salvo_core_model.sp wraps this module in salvo_core's port list.
//
// Equations (voltages above vss; vdd is V(vdd, vss)):
//   vid = V(inp) - V(inm),  vcm = (V(inp) + V(inm)) / 2
//   gm(vcm) = sum_k gm_k w_k(vcm) / sum_k w_k(vcm),  w_k = exp(-((vcm - k dv) / dv)^2),
//             dv = vfit / 12, k = 0..12: a smooth curve through the input stage's gm near
//             each of 13 common modes spaced vfit/12 (flat beyond 0 V and vfit)
//   islew(vcm) = sum_k it_k w_k(vcm) / sum_k w_k(vcm)   the pairs' current, the same weights
//   i1 = islew tanh(gm vid / islew)     input stage: gm, then the slew limit, at which the pairs
//                                       steer all their current into the Miller node
//   cc dV(x)/dt = i1 - (V(x) - vdd/2) / r1,  r1 = a0 / gm
//                                   the Miller node x: unity-gain frequency gm / (2 pi cc),
//                                   first pole p1 = 1 / (2 pi r1 cc) = gm / (2 pi a0 cc)
//                                   (x held within 0.3 V past the rails by a soft clamp)
//   vz = V(x) - (dV(x)/dt) / (2 pi zr)   the Miller capacitors' feedforward zero: zr in the
//                                   right half-plane when positive (the nulling resistors
//                                   leave it at 50 to 60 MHz), in the left when negative
//   vo = vz held between vlo and vdd - vhi by a smooth clip (knee width vknee)
//   I(out) = (V(out) - vo) / ro,  ro = 1 / (2 pi p2 cl) - riso
//                                   output resistance: with the pad network (R_iso, 10 pF)
//                                   it makes the second pole p2 = 1 / (2 pi (ro + riso) cl)
//                                   = gm_out / (cl (1 + gm_out riso)), gm_out = 1 / ro, and
//                                   the zero 1 / (2 pi riso cl) of the pad network
// Loop gain in unity gain with the pad network:
//   T(f) = a0 (1 + j f/fz) (1 - j f/zr) / ((1 + j f/p1) (1 + j f/p2)),  fz = 1 / (2 pi riso cl)
// The fit (measure/model_fit.py, fit_loop) takes a0 at DC, p1 from the mid-band gain-bandwidth
// a0 p1 = gm / (2 pi cc) (which sets cc), and p2 and zr so that T at the transistors'
// unity-gain frequency is theirs in magnitude and phase.
`include "constants.vams"
`include "disciplines.vams"

module salvo_buf(inp, inm, out, vdd, vss);
    inout inp, inm, out, vdd, vss;
    electrical inp, inm, out, vdd, vss;
    electrical x;                       // the Miller node (internal)
    electrical z;                       // the Miller node seen through the feedforward zero

    // input stage gm (S) near common mode k vfit / 12, k = 0..12 (gm bench circuit, schematic)
    parameter real gm00 = 280e-6 from (0:inf);
    parameter real gm01 = 280e-6 from (0:inf);
    parameter real gm02 = 280e-6 from (0:inf);
    parameter real gm03 = 280e-6 from (0:inf);
    parameter real gm04 = 280e-6 from (0:inf);
    parameter real gm05 = 280e-6 from (0:inf);
    parameter real gm06 = 280e-6 from (0:inf);
    parameter real gm07 = 280e-6 from (0:inf);
    parameter real gm08 = 280e-6 from (0:inf);
    parameter real gm09 = 280e-6 from (0:inf);
    parameter real gm10 = 280e-6 from (0:inf);
    parameter real gm11 = 280e-6 from (0:inf);
    parameter real gm12 = 280e-6 from (0:inf);
    // the current the two pairs carry (A), N pair plus P pair, near the same common modes: the
    // slew current (gm bench circuit, schematic; largest at the rails, 4 I_U, against 2 I_U)
    parameter real it00 = 100e-6 from (0:inf);
    parameter real it01 = 100e-6 from (0:inf);
    parameter real it02 = 100e-6 from (0:inf);
    parameter real it03 = 100e-6 from (0:inf);
    parameter real it04 = 100e-6 from (0:inf);
    parameter real it05 = 100e-6 from (0:inf);
    parameter real it06 = 100e-6 from (0:inf);
    parameter real it07 = 100e-6 from (0:inf);
    parameter real it08 = 100e-6 from (0:inf);
    parameter real it09 = 100e-6 from (0:inf);
    parameter real it10 = 100e-6 from (0:inf);
    parameter real it11 = 100e-6 from (0:inf);
    parameter real it12 = 100e-6 from (0:inf);
    parameter real vfit = 1.8 from (0:inf);        // supply of the gm run (V): the knots' span
    // small signal (loop gain of the extracted core with mux, bias, pad network and 10 pF)
    parameter real cc = 4e-12 from (0:inf);        // Miller capacitance seen by gm (F): CM1 + CM2,
                                                   // as the loop's mid-band gain-bandwidth gives it
    parameter real a0 = 1e5 from (1:inf);          // open-loop DC gain (V/V)
    parameter real p2 = 25e6 from (0:inf);         // second pole (Hz), R_iso and the pad load in
    parameter real zr = 1e15 from (-inf:inf) exclude 0;  // feedforward zero (Hz), > 0: right half-plane
    parameter real cl = 10e-12 from (0:inf);       // pad load at which p2 was taken (F)
    parameter real riso = 200 from (0:inf);        // R_iso of the pad network at the corner (Ohm)
    // output swing (the extracted core with its input at 0 V and at vdd)
    parameter real vlo = 0.01 from [0:inf);        // lowest output above vss (V)
    parameter real vhi = 0.01 from [0:inf);        // least output distance below vdd (V)
    parameter real vknee = 0.01 from (0:inf);      // knee width of the swing limits (V)
    parameter real gx = 1e-3 from (0:inf);         // clamp conductance holding x near the rails (S)

    real vid, vcm, vsup, dv, wsum, gsum, isum, wk, gm, islew, i1, r1, ro, vx, vtop, vbot, vo, zt, zb;
    real spt, spb, xt, xb, vz;

    analog begin
        vsup = V(vdd, vss);
        vid = V(inp, inm);
        vcm = 0.5 * (V(inp, vss) + V(inm, vss));

        // gm(vcm) and islew(vcm): normalised Gaussian weights on 13 knots
        dv = vfit / 12.0;
        wsum = 0.0;
        gsum = 0.0;
        isum = 0.0;
        wk = exp(-pow((vcm - 0.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm00 * wk;  isum = isum + it00 * wk;
        wk = exp(-pow((vcm - 1.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm01 * wk;  isum = isum + it01 * wk;
        wk = exp(-pow((vcm - 2.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm02 * wk;  isum = isum + it02 * wk;
        wk = exp(-pow((vcm - 3.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm03 * wk;  isum = isum + it03 * wk;
        wk = exp(-pow((vcm - 4.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm04 * wk;  isum = isum + it04 * wk;
        wk = exp(-pow((vcm - 5.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm05 * wk;  isum = isum + it05 * wk;
        wk = exp(-pow((vcm - 6.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm06 * wk;  isum = isum + it06 * wk;
        wk = exp(-pow((vcm - 7.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm07 * wk;  isum = isum + it07 * wk;
        wk = exp(-pow((vcm - 8.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm08 * wk;  isum = isum + it08 * wk;
        wk = exp(-pow((vcm - 9.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm09 * wk;  isum = isum + it09 * wk;
        wk = exp(-pow((vcm - 10.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm10 * wk;  isum = isum + it10 * wk;
        wk = exp(-pow((vcm - 11.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm11 * wk;  isum = isum + it11 * wk;
        wk = exp(-pow((vcm - 12.0 * dv) / dv, 2));
        wsum = wsum + wk;  gsum = gsum + gm12 * wk;  isum = isum + it12 * wk;
        // far beyond the outer knots every weight underflows together: hold the end knot's value
        if (wsum > 1e-30) begin
            gm = gsum / wsum;
            islew = isum / wsum;
        end else if (vcm < 0.5 * vfit) begin
            gm = gm00;
            islew = it00;
        end else begin
            gm = gm12;
            islew = it12;
        end

        // input stage: gm against the slew limit
        i1 = islew * tanh(gm * vid / islew);

        // the Miller node: integrator with its DC gain a0 about mid-supply
        r1 = a0 / gm;
        vx = V(x, vss);
        I(x, vss) <+ -i1 + (vx - 0.5 * vsup) / r1 + cc * ddt(vx);
        // x cannot run far past the rails: a soft clamp (softplus, knee vknee) from 0.3 V
        // beyond vdd and vss, where the output has long stopped at its swing limits; inside
        // the rails its conductance is under gx exp(-30), nothing against 1/r1
        xt = (vx - vsup - 0.3) / vknee;
        xb = (-0.3 - vx) / vknee;
        if (xt > 40.0) spt = xt; else spt = ln(1.0 + exp(xt));
        if (xb > 40.0) spb = xb; else spb = ln(1.0 + exp(xb));
        I(x, vss) <+ gx * vknee * (spt - spb);

        // the feedforward zero: vz = V(x) - (dV(x)/dt) / (2 pi zr), on a node of 1 S
        I(z, vss) <+ V(z, vss) - vx + ddt(vx) / (2.0 * `M_PI * zr);
        vz = V(z, vss);

        // output: the swing limits (softplus knees at vlo and vdd - vhi), then ro
        vtop = vsup - vhi;
        vbot = vlo;
        zt = (vz - vtop) / vknee;
        zb = (vbot - vz) / vknee;
        if (zt > 40.0) spt = zt; else spt = ln(1.0 + exp(zt));
        if (zb > 40.0) spb = zb; else spb = ln(1.0 + exp(zb));
        vo = vz - vknee * spt + vknee * spb;
        ro = 1.0 / (2.0 * `M_PI * p2 * cl) - riso;
        I(out, vss) <+ (V(out, vss) - vo) / ro;
    end
endmodule
