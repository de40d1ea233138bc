* salvo_core_model: model/salvo_buf.va (OpenVAF, loaded by the deck with pre_osdi) in salvo_core's
* port list, so that a deck puts the model where the drawn core was (salvo_port's xcore).
* Hand-written SPICE. The model card salvo_buf_fit (.model salvo_buf_fit salvo_buf ...) is
* written for each corner by the model bench's fit (measure/model_bench.py).
* What the model leaves of salvo_core's ports:
*   inp inm out vdd vss   modelled (inm is tied to out at the level above)
*   en ok hold            not modelled: the model is always on (en and ok high, hold low)
*   vbn vbp vcn vcp van vap vrn vrp   not loaded: salvo_bias still drives them, into its wire loads
*   isl isr irt1 irt2 irb1 irb2       the summing branches' sense-resistor ends: no element
*   son                   the output nfet's source: no element (the model draws no supply current)
.subckt salvo_core_model inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2
+ irb1 irb2 son vdd vss
Nbuf inp inm out vdd vss salvo_buf_fit
.ends salvo_core_model
