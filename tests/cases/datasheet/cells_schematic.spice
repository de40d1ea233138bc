* The cells of bench gm
* salvo_bias
.subckt salvo_bias a b
.ends
