* The cells of bench ac
* salvo_core, extracted by Magic
.subckt salvo_core inp inm out vdd vss
.ends
* salvo_mux
.subckt salvo_mux a b
.ends
