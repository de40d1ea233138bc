THD known answer: 0.5 V peak at 100 kHz, 2nd harmonic at 0.5 mV peak, 3rd at 0.25 mV peak
* Three series sine sources on 0.9 V, all starting at 10 us (flat before: the start-up part of
* the record). The last four periods (20-60 us) carry h2 at -60.00 dBc and h3 at -66.02 dBc,
* THD -59.03 dBc. The 50 ns step (200 points a period) holds the error of linearize's
* interpolation near 1e-4 of each amplitude (0.01 dB). Makes thd_h2h3.txt, read by tests/test_thd.py:
*   cd tests/cases && ngspice -b thd_h2h3.sp
V1 a 0 sin(0.9 0.5 100k 10u 0 0)
V2 b a sin(0 0.5m 200k 10u 0 0)
V3 pad b sin(0 0.25m 300k 10u 0 0)
R1 pad 0 1k
.save v(pad)
.control
tran 50n 60u 0 50n
linearize v(pad)
set wr_singlescale
set wr_vecnames
wrdata thd_h2h3.txt v(pad)
.endc
.end
