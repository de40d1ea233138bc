* a cell for the pin list's test
.subckt other a b
.ends other
.subckt salvo_port in0 in1 s0
+ pad vdd vss
R1 in0 pad 1k
.ends salvo_port
