salvo_mux bench: on-resistance over 0 to VDD for the four codes, capacitance seen by the source, crosstalk
* Inputs through 1 kOhm (the transceiver node's source impedance); select and en pins at static
* levels through 1 kOhm; each out loaded by 0.3 pF (kit MIM, 12 x 12 um), the estimated buffer input.
*
* R_on: eight copies of the mux, two per code (s1 s0 = 00, 01, 10, 11). In each pair the selected
* input follows the swept source vsw; a test current of +10 uA is drawn from out in copy "a" and
* -10 uA in copy "b". R_on = [(v(in)-v(out))_a - (v(in)-v(out))_b] / 20 uA, so the leakage of the
* three open gates and of the load cancels. A wrong decode leaves the swept input open and shows as
* a huge R_on. Unselected inputs sit at 0 V through 1 kOhm (widest drop across the open gates).
* cin_ff: the capacitance the selected source sees at the in0 pin (code 00, en high) minus that of
* the same MIM load alone, at 1 MHz, worst over the input at 0, VDD/4, VDD/2, 3 VDD/4, VDD.
* crosstalk_db: code 00 selected, in0 held at the DC level through 1 kOhm, in1 to in3 driven
* together with 1 V AC through 1 kOhm each, |v(out)| at 1 MHz, worst over the same five levels.
* (With en low and out held by nothing but a capacitor, out floats on the open gates' leakage:
* that figure said nothing about the port and is not taken.)

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Rhi hisrc hi 1k
Rlo losrc lo 1k
Voth othsrc 0 0
Roth othsrc oth 1k

* ---- R_on sweep ----
Vsw swp 0 0
R0a swp i0a 1k
R0b swp i0b 1k
R1a swp i1a 1k
R1b swp i1b 1k
R2a swp i2a 1k
R2b swp i2b 1k
R3a swp i3a 1k
R3b swp i3b 1k
*         in0 in1 in2 in3 s0 s1 en out  vdd vss
X0a       i0a oth oth oth lo lo hi o0a  vdd vss salvo_mux
X0b       i0b oth oth oth lo lo hi o0b  vdd vss salvo_mux
X1a       oth i1a oth oth hi lo hi o1a  vdd vss salvo_mux
X1b       oth i1b oth oth hi lo hi o1b  vdd vss salvo_mux
X2a       oth oth i2a oth lo hi hi o2a  vdd vss salvo_mux
X2b       oth oth i2b oth lo hi hi o2b  vdd vss salvo_mux
X3a       oth oth oth i3a hi hi hi o3a  vdd vss salvo_mux
X3b       oth oth oth i3b hi hi hi o3b  vdd vss salvo_mux
I0a o0a vss 10u
I0b o0b vss -10u
I1a o1a vss 10u
I1b o1b vss -10u
I2a o2a vss 10u
I2b o2b vss -10u
I3a o3a vss 10u
I3b o3b vss -10u
XC0a o0a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC0b o0b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC1a o1a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC1b o1b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2a o2a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2b o2b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3a o3a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3b o3b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- capacitance seen by the source ----
Vc csrc 0 0.9 ac 1
Rc csrc ic 1k
Xc ic oth oth oth lo lo hi oc vdd vss salvo_mux
XCc oc vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Rr csrc ir 1k
XCr ir vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- crosstalk from the three unselected inputs (code 00) ----
Vs0 s0src 0 0.9
Ri0 s0src ii0 1k
Vi isrc 0 0.9 ac 1
Ri1 isrc ii1 1k
Ri2 isrc ii2 1k
Ri3 isrc ii3 1k
Xi ii0 ii1 ii2 ii3 lo lo hi oi vdd vss salvo_mux
XCi oi vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
let vv = @vdd[dc]
let itest = 10u
* a 10 mV grid: the same R_on peak as a 5 mV grid (661.7 Ohm at 1.05 V, ss_cold, extracted-core
* configuration, schematic mux) in half the time (doc/failures.md, 97)
dc vsw 0 $&vv 0.01
rusage time
let r0 = ((v(i0a)-v(o0a)) - (v(i0b)-v(o0b)))/(2*itest)
let r1 = ((v(i1a)-v(o1a)) - (v(i1b)-v(o1b)))/(2*itest)
let r2 = ((v(i2a)-v(o2a)) - (v(i2b)-v(o2b)))/(2*itest)
let r3 = ((v(i3a)-v(o3a)) - (v(i3b)-v(o3b)))/(2*itest)
let rc0 = vecmax(r0)
let rc1 = vecmax(r1)
let rc2 = vecmax(r2)
let rc3 = vecmax(r3)
let ronmax = rc0
if rc1 > ronmax
  let ronmax = rc1
end
if rc2 > ronmax
  let ronmax = rc2
end
if rc3 > ronmax
  let ronmax = rc3
end
let ronmin = vecmin(r0)
if vecmin(r1) < ronmin
  let ronmin = vecmin(r1)
end
if vecmin(r2) < ronmin
  let ronmin = vecmin(r2)
end
if vecmin(r3) < ronmin
  let ronmin = vecmin(r3)
end
* input level of code 00's worst point
let vswv = v(swp)
let imax = 0
let k = 0
while k < length(r0)
  if r0[k] >= rc0
    let imax = k
  end
  let k = k + 1
end
let vworst = vswv[imax]
let rmid = r0[length(r0)/2]
echo "ron_code0_ohm = $&rc0"
echo "ron_code1_ohm = $&rc1"
echo "ron_code2_ohm = $&rc2"
echo "ron_code3_ohm = $&rc3"
echo "ron_min_ohm = $&ronmin"
echo "ron_mid_ohm = $&rmid"
echo "ron_worst_at_v = $&vworst"
echo "ron_max_ohm = $&ronmax"

foreach frac 0 0.25 0.5 0.75 1
  let vdc = vv * $frac
  alter vc dc = $&vdc
  alter vi dc = $&vdc
  alter vs0 dc = $&vdc
  ac lin 1 1meg 1meg
  let w = 2*pi*frequency
  let yc = ((v(csrc)-v(ic))/1k)/v(ic)
  let yr = ((v(csrc)-v(ir))/1k)/v(ir)
  let cff = real(imag(yc)/w - imag(yr)/w)*1e15
  let isodb = real(db(v(oi)))
end
* the five AC runs are plots ac1 to ac5
let cmax = ac1.cff
let isomax = ac1.isodb
if ac2.cff > cmax
  let cmax = ac2.cff
end
if ac2.isodb > isomax
  let isomax = ac2.isodb
end
if ac3.cff > cmax
  let cmax = ac3.cff
end
if ac3.isodb > isomax
  let isomax = ac3.isodb
end
if ac4.cff > cmax
  let cmax = ac4.cff
end
if ac4.isodb > isomax
  let isomax = ac4.isodb
end
if ac5.cff > cmax
  let cmax = ac5.cff
end
if ac5.isodb > isomax
  let isomax = ac5.isodb
end
echo "cin_ff = $&cmax"
echo "crosstalk_db = $&isomax"
rusage time
.endc
.end
