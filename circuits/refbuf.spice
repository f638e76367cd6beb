* Reference receiver
.subckt refbuf in out vdd_cmos vss

* Square up the pad edge
xinv1 mid in vdd_cmos vss sg13g2_inv_2 ; small input load on the 50 ohm source, turns a 150 ps ramp into a fast edge
cw_mid mid vss 2f ; estimated wire

* Drive pfd and its wire
xinv2 out mid vdd_cmos vss sg13g2_inv_4 ; fanout 2 from the first stage, 20 fF load edges near 40 ps

.ends refbuf
