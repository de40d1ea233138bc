SALVO model record: THD at the pad against amplitude and frequency, the model in the core's place
* The thd bench's circuit (benches/thd.sp): the port powers up, in0 is selected, and the source
* (1 kOhm) carries a sine of peak {amp} at {f0} around {vcm} from 5 us; 10 pF at the pad. Run by
* measure/model_records.py with the model in the core's place (salvo_port's xcore changed to
* salvo_core_model; mux, bias and pad network are transistors) and .param lines set for each
* point. The pad waveform of the last four whole periods (2000 points a period) is written to
* thd_pad.txt; measure/thd.py takes its coherent FFT.
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9
.param amp=0.5
.param f0=100k
.options reltol=1e-5 vntol=1e-7

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's)
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

V0 s_in0 0 sin({vcm} {amp} {f0} 5u 0 0)
V1 s_in1 0 0.7
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k
Vena c_ena 0 pwl(0 0 1u {vdd})
Vhold c_hold 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
Rena c_ena en_amp 1k
Renm c_ena en_mux 1k
Rhold c_hold hold 1k
Rs0 0 s0 1k
Rs1 0 s1 1k

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

* 5 us of power-up, then six periods; steps of a 2000th of a period
.tran {1/(2000*f0)} {5u+6/f0} 0 {1/(2000*f0)}
.save v(pad) i(Viref)
.control
run
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=5u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
linearize v(pad)
set wr_singlescale
set wr_vecnames
wrdata thd_pad.txt v(pad)
echo "model thd run: written"
.endc
.end
