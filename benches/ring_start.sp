* Ring start-up from a supply ramp
.include ../circuits/bias.spice
.include ../circuits/ring.spice
.include ../circuits/vtoi.spice
.include ../circuits/cmlbuf.spice

* supplies ramp in 2 ns, vctrl held at vmid
Vvdd vdd 0 pwl(0 0 2n {vdd})
Vvdd_cmos vdd_cmos 0 pwl(0 0 2n {vdd_cmos})
Vvmid vmid 0 pwl(0 0 2n {vdd_cmos/2})
Vvctrl vctrl 0 pwl(0 0 2n {vdd_cmos/2})

* Hold precharge for the first 600 ns, band 16. The bias cell takes up to 0.6 us to start
* from the ramp, so the run is long and its step is capped at only 20 ps (about 20 points a
* cycle). The frequency it prints is a start-up check, not a tuning figure.
Vprecharge precharge 0 pwl(0 0 2n {vdd_cmos} 600n {vdd_cmos} 600.2n 0)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 pwl(0 0 2n {vdd_cmos})

* bias cell, starting from the supply ramp
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rpre iref_pre 0 5k
Rcp iref_cp 0 10k

* vtoi and ring
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring
* top-level route from each ring node to its buffer, estimated
Croute_o0p o0p 0 10f
Croute_o0n o0n 0 10f
Croute_o1p o1p 0 10f
Croute_o1n o1n 0 10f
Croute_o2p o2p 0 10f
Croute_o2n o2n 0 10f
Croute_o3p o3p 0 10f
Croute_o3n o3n 0 10f

* buffers, 30 fF on the phase outputs and the prescaler dummy on the others
xbuf0 o0p o0n q0p q0n iref_buf vdd 0 cmlbuf
xbuf1 o1p o1n q1p q1n iref_buf vdd 0 cmlbuf
xbuf2 o2p o2n q2p q2n iref_buf vdd 0 cmlbuf
xbuf3 o3p o3n q3p q3n iref_buf vdd 0 cmlbuf
Cq0p q0p 0 30f
Cq0n q0n 0 30f
Cq2p q2p 0 30f
Cq2n q2n 0 30f
xload1 q1p q1n vdd 0 prescaler_input
xload3 q3p q3n vdd 0 prescaler_input

* the top level's prescaler-input dummy, copied
.subckt prescaler_input inp inn vdd vss
xc_inp inp ck cap_cmim w=10u l=10u
xc_inn inn ckb cap_cmim w=10u l=10u
xc_basep ck vss cap_cmim w=5.2u l=5.2u
xc_basen ckb vss cap_cmim w=5.2u l=5.2u
xr_ckp vdd ck vss rppd w=0.5u l=19u
xr_ckn vdd ckb vss rppd w=0.5u l=19u
cw_ck ck vss 8f
cw_ckb ckb vss 8f
.ends prescaler_input

.option method=trap
.control
set num_threads=1
tran 10p 800n 0 20p
let diff = v(o0p) - v(o0n)
meas tran t_start when diff=0.1 rise=1
meas tran t1 when diff=0 rise=1 from=750n
meas tran t2 when diff=0 rise=11 from=750n
let f_ghz = 10 / (t2 - t1) / 1e9
print f_ghz
meas tran swing pp v(o0p) from=750n
meas tran vb_end find v(xring.vb) at=800n
meas tran idd avg i(vvdd) from=750n
.endc
.end
