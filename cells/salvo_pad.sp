* placeholder
.subckt salvo_pad out pad hold vdd vss
.ends salvo_pad
