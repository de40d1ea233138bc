# Straps for the output current

Written by layout/salvo_core.py (`make layout`) from the drawn core's sizes; no simulation.
A pad shorted to a rail draws about 1.8 V / 0.2 kOhm = 9 mA through R_iso; every strap on that path is sized for it by the kit's average current densities (tech LEF of sky130_fd_sc_hd, Tj 90 C): 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, 0.36 mA a mcon, 0.29 mA a via1, 0.48 mA a via2 or via3. A strip between two fingers carries two fingers' share of the current; the via1 are spread along the strip, so its metal1 carries one via's share at most. out, son and vdd are ports on their straps (labelled there), so no via3 lies on the path.

| net | strap | current (mA) | width or vias | limit (mA) |
|---|---|---|---|---|
| out | XMOP drain strip: mcon (generator) | 0.30 | 27 mcon | 9.72 |
| out | XMOP drain strip: via1 | 0.30 | 2 via1 | 0.58 |
| out | XMOP drain strip: metal2 riser | 0.30 | 0.40 um | 1.12 |
| out | XMOP drain strip: via2 | 0.30 | 1 via2 | 0.48 |
| vdd | XMOP source strip: mcon (generator) | 0.30 | 27 mcon | 9.72 |
| vdd | XMOP source strip: via1 | 0.30 | 2 via1 | 0.58 |
| vdd | XMOP source strip: metal2 riser | 0.30 | 0.40 um | 1.12 |
| vdd | XMOP source strip: via2 | 0.30 | 1 via2 | 0.48 |
| out | XMON drain strip: mcon (generator) | 1.50 | 27 mcon | 9.72 |
| out | XMON drain strip: via1 | 1.50 | 6 via1 | 1.74 |
| out | XMON drain strip: metal2 riser | 1.50 | 0.55 um | 1.54 |
| out | XMON drain strip: via2 | 1.50 | 4 via2 | 1.92 |
| son | XMON source strip: mcon (generator) | 1.50 | 27 mcon | 9.72 |
| son | XMON source strip: via1 | 1.50 | 6 via1 | 1.74 |
| son | XMON source strip: metal2 riser | 1.50 | 0.55 um | 1.54 |
| son | XMON source strip: via2 | 1.50 | 4 via2 | 1.92 |
| out | out strap between the output devices (metal3) | 9.00 | 1.88 um | 12.78 |
| son | son strap under XMON (metal3) | 9.00 | 1.35 um | 9.18 |
| vdd | vdd strap over XMOP (metal3) | 9.00 | 1.35 um | 9.18 |
| vdd, vss | rails along the bottom and top edges (metal3) | 9.00 | 1.35 um | 9.18 |
