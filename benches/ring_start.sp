* Ring start-up from a supply ramp
.include ../circuits/ring.spice
.include ../circuits/vtoi.spice
.include ../circuits/cmlbuf.spice

* supplies ramp in 2 ns, vctrl held at vmid
Vvdd vdd 0 pwl(0 0 2n {vdd})
Vvdd_cmos vdd_cmos 0 pwl(0 0 2n {vdd_cmos})
Vvmid vmid 0 pwl(0 0 2n {vdd_cmos/2})
Vvctrl vctrl 0 pwl(0 0 2n {vdd_cmos/2})

* precharge for the first 30 ns, band 16
Vprecharge precharge 0 pwl(0 0 2n {vdd_cmos} 30n {vdd_cmos} 30.2n 0)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 pwl(0 0 2n {vdd_cmos})

* reference currents ramp with the supply
Iring vdd iref_ring pwl(0 0 2n 100u)
Ivtoi vdd iref_vtoi pwl(0 0 2n 50u)
Ibuf vdd iref_buf pwl(0 0 2n 200u)

* vtoi and ring
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd_cmos 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring

* buffers, 30 fF on the phase outputs
xbuf0 o0p o0n q0p q0n iref_buf vdd 0 cmlbuf
xbuf1 o1p o1n q1p q1n iref_buf vdd 0 cmlbuf
xbuf2 o2p o2n q2p q2n iref_buf vdd 0 cmlbuf
xbuf3 o3p o3n q3p q3n iref_buf vdd 0 cmlbuf
Cq0p q0p 0 30f
Cq0n q0n 0 30f
Cq2p q2p 0 30f
Cq2n q2n 0 30f
Cq1p q1p 0 60f
Cq1n q1n 0 60f
Cq3p q3p 0 60f
Cq3n q3n 0 60f

.option method=trap
.control
tran 5p 60n 0 5p
let diff = v(o0p) - v(o0n)
meas tran t_start when diff=0.1 rise=1
meas tran t1 when diff=0 rise=1 from=50n
meas tran t2 when diff=0 rise=11 from=50n
let f_ghz = 10 / (t2 - t1) / 1e9
print f_ghz
meas tran swing pp diff from=50n
meas tran vb_end find v(xring.vb) at=60n
meas tran idd avg i(vvdd) from=50n
.endc
.end
