* Divider bench
.include ../circuits/bias.spice
.include ../circuits/cmlbuf.spice
.include ../circuits/prescaler.spice
.include ../circuits/counter.spice

.param fin=2.48g
.param period={1/fin}
.param edge={0.15/fin}
.param iring=0.5m
.param s2level=0
.param callevel=0
.param tref=10n

* supplies, one ammeter a block
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Vsense_buf vdd vdd_buf 0
Vsense_pre vdd vdd_pre 0
Vsense_pre_cmos vdd_cmos vdd_pre_cmos 0
Vsense_cnt vdd_cmos vdd_cnt 0

* bias block, iref_buf shared by the buffer and three copies of its reference diode
* The top level splits iref_buf between four buffers. The vtoi output is no stand-in, because its
* current falls by half from -40 to 125 C.
xbias dummy_ring iref_buf iref_pre dummy_cp dummy_vtoi vdd 0 bias
xn_dummy1 dummy_ring dummy_ring 0 0 sg13_hv_nmos w=4u l=1u
xn_buf1 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf2 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf3 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_dummy3 dummy_cp dummy_cp 0 0 sg13_hv_nmos w=1u l=1u
xn_dummy4 dummy_vtoi dummy_vtoi 0 0 sg13_hv_nmos w=2u l=1u

* ring stage stand-in, 600 ohm loads switched by the stage current
* The stage current gives 0.3 V single-ended, the smallest swing a ring stage may have.
rring_p vdd ringp 600
rring_n vdd ringn 600
cring_p ringp 0 20f
cring_n ringn 0 20f
iring_p ringp 0 pulse(0 {iring} 0 {edge} {edge} {period/2-edge} {period})
iring_n ringn 0 pulse({iring} 0 0 {edge} {edge} {period/2-edge} {period})

* buffer, prescaler and counter with mc fed back
xbuf ringp ringn inp inn iref_buf vdd_buf 0 cmlbuf
xpre inp inn mc clk iref_pre vdd_pre vdd_pre_cmos 0 prescaler
xcnt clk 0 0 s2 mc fb cal gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 rst_n vdd_cnt 0 counter

* wires and next-stage loads
cw_inp inp 0 8f
cw_inn inn 0 8f
cw_clk clk 0 5f
cw_mc mc 0 5f
cfb fb 0 20f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f

* controls, gate open 4, closed 2 and open 4 reference periods
* Raise s2 and cal after the operating point, so that every case starts from the same one.
* With cal high at the operating point, gmin stepping failed at slow.
Vs2 s2 0 pwl(0 0 1n 0 1.05n {s2level*vdd_cmos})
Vcal cal 0 pwl(0 0 1n 0 1.05n {callevel*vdd_cmos})
Vrst rst_n 0 pwl(0 0 3.3n 0 3.35n {vdd_cmos})
Vgate gate 0 pwl(0 0 {2*tref+0.4n} 0 {2*tref+0.45n} {vdd_cmos} {6*tref+0.4n} {vdd_cmos} {6*tref+0.45n} 0
+ {8*tref+0.4n} 0 {8*tref+0.45n} {vdd_cmos} {12*tref+0.4n} {vdd_cmos} {12*tref+0.45n} 0)

* Shunt every node with 1 Tohm, because gmin and source stepping fail at fast without it.
* The shunt draws about 1 pA, far below the devices' own leakage.
.options method=trap noopiter rshunt=1e12

.control
set num_threads=1
let count_errors = 0
let gate_errors = 0

* count input cycles in two fb periods of every case
foreach frequency 1.93e9 2.07e9 2.32e9 2.48e9
  foreach swallow 0 4
    alterparam fin=$frequency
    if $swallow = 4
      alterparam s2level=1
    else
      alterparam s2level=0
    end
    reset
    let nexpect = 20 + $swallow
    let tin = 1 / $frequency
    let tstep = tin / 50
    if tstep > 10e-12
      let tstep = 10e-12
    end
    let tstop = 12e-9 + 2 * nexpect * tin
    tran $&tstep $&tstop 0 $&tstep
    let nexpect = 20 + $swallow
    let tin = 1 / $frequency
    let half = v(vdd_cmos)[0] / 2
    meas tran rise1 when v(fb)=$&half rise=1 td=3.4n
    meas tran rise2 when v(fb)=$&half rise=2 td=3.4n
    meas tran rise3 when v(fb)=$&half rise=3 td=3.4n
    let first = floor((rise2 - rise1) / tin + 0.5)
    let second = floor((rise3 - rise2) / tin + 0.5)
    if first <> nexpect
      let count_errors = count_errors + 1
    end
    if second <> nexpect
      let count_errors = count_errors + 1
    end
    let fghz = $frequency / 1e9
    echo "fin $&fghz GHz, S $swallow: $&first and $&second input cycles, expected $&nexpect"

    * modulus margin and power at the top of the N = 24 bands
    if $swallow = 4
      if $frequency = 2.48e9
        meas tran vref_mean avg v(xpre.vref) from=$&rise1 to=$&rise3
        meas tran mcb_low min v(xpre.mcb) from=$&rise1 to=$&rise3
        meas tran ibuf avg i(vsense_buf) from=$&rise1 to=$&rise3
        meas tran ipre avg i(vsense_pre) from=$&rise1 to=$&rise3
        meas tran ipre_cmos avg i(vsense_pre_cmos) from=$&rise1 to=$&rise3
        meas tran icnt avg i(vsense_cnt) from=$&rise1 to=$&rise3
        let mc_margin_mv = 1000 * (vref_mean - mcb_low)
        let cmlbuf_mw = 1000 * ibuf * v(vdd)[0]
        let prescaler_mw = 1000 * (ipre * v(vdd)[0] + ipre_cmos * v(vdd_cmos)[0])
        let counter_mw = 1000 * icnt * v(vdd_cmos)[0]
        print mc_margin_mv cmlbuf_mw prescaler_mw counter_mw
      end
    end
  end
end

* two gated counts in cal mode, the ripple counter runs on between them
alterparam fin=2.48e9
alterparam s2level=1
alterparam callevel=1
reset
tran 8p 132n 0 8p
let tin = 1 / 2.48e9
let vcc = v(vdd_cmos)[0]
let expected = 40e-9 / (4 * tin)
foreach index 0 1 2
  let at = 18e-9 + $index * 54e-9 + floor($index / 2) * 3e-9
  let total = 0
  let weight = 1
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
    meas tran lvl find v($bit) at=$&at
    if lvl > vcc / 2
      let total = total + weight
    end
    let weight = weight * 2
  end
  let reading$index = total
end
let gated1 = reading1 - reading0
let gated2 = reading2 - reading1
if abs(gated1 - expected) >= 1
  let gate_errors = gate_errors + 1
end
if abs(gated2 - expected) >= 1
  let gate_errors = gate_errors + 1
end
meas tran mc_peak max v(mc) from=5n to=132n
if mc_peak > vcc / 2
  let gate_errors = gate_errors + 1
end
echo "cal mode: gated counts $&gated1 and $&gated2, expected $&expected, mc peak $&mc_peak V"

print count_errors gate_errors
.endc
.end
