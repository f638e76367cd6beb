* Prescaler bench
.include ../circuits/bias.spice
.include ../circuits/cmlbuf.spice
.include ../circuits/prescaler.spice

.param fin=2.4g
.param period={1/fin}
.param iring=0.6m
.param edge={0.15/fin}
.param tlevel=12n
.param tmode=26n

Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* bias block, iref_buf shared by the buffer and three copies of its reference diode, as in the top level
xbias dummy_ring iref_buf1 iref_pre dummy_cp dummy_vtoi vdd 0 bias
xn_dummy1 dummy_ring dummy_ring 0 0 sg13_hv_nmos w=4u l=1u
xn_buf1 iref_buf1 iref_buf1 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf2 iref_buf1 iref_buf1 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf3 iref_buf1 iref_buf1 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_dummy3 dummy_cp dummy_cp 0 0 sg13_hv_nmos w=1u l=1u
xn_dummy4 dummy_vtoi dummy_vtoi 0 0 sg13_hv_nmos w=2u l=1u

* model the ring stage as 600 ohm loads switched by the stage current
rring_p vdd ringp 600
rring_n vdd ringn 600
cring_p ringp 0 20f
cring_n ringn 0 20f
iring_p ringp 0 pulse(0 {iring} 0 {edge} {edge} {period/2-edge} {period})
iring_n ringn 0 pulse({iring} 0 0 {edge} {edge} {period/2-edge} {period})

* drive the prescaler from a buffer
xbuf ringp ringn inp inn iref_buf1 vdd 0 cmlbuf
cw_inp inp 0 5f
cw_inn inn 0 5f

* load out with about 30 fF of counter flip-flops
vsense_pre vdd vdd_pre 0
vsense_pre_cmos vdd_cmos vdd_pre_cmos 0
xdut inp inn mc out iref_pre vdd_pre vdd_pre_cmos 0 prescaler
cload out 0 30f

* set mc from a kit flip-flop clocked by out, as the counter does
* While mode is low, mc follows level (low, then high from 12 ns). While mode is high, mc toggles every cycle.
vlevel level 0 pwl(0 0 {tlevel} 0 {tlevel+50p} {vdd_cmos})
vmode mode 0 pwl(0 0 {tmode} 0 {tmode+50p} {vdd_cmos})
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd_cmos})
xmux mc_next level mc_b mode vdd_cmos 0 sg13g2_mux2_1
xflop mc mc_b out mc_next rst_n vdd_cmos 0 sg13g2_dfrbp_1

* keep the input frequency on a node for the measurements
vfin fin_value 0 {fin}

* Shunt every node with 1 Tohm, because gmin and source stepping fail at fast without it.
* The shunt draws about 1 pA, far below the devices' own leakage.
.options noopiter rshunt=1e12

.control
set num_threads=1
let f_low_ghz = 0
let f_high_ghz = 0
let searching = 1
foreach frequency 2.4g
  alterparam fin=$frequency
  reset
  tran 4p 44n 0 4p
  let fin = v(fin_value)[0]
  let vmid = v(vdd_cmos)[0] / 2
  let vlow = v(vdd_cmos)[0] / 10
  let vhigh = v(vdd_cmos)[0] * 0.9
  echo "prescaler bench, fin = $frequency"

  * measure with mc held low
  meas tran a1 when v(out)=$&vmid rise=1 td=4n
  meas tran a5 when v(out)=$&vmid rise=5 td=4n
  let t0 = a1
  meas tran a1_fall when v(out)=$&vmid fall=1 td=$&t0

  * measure with mc held high
  meas tran b1 when v(out)=$&vmid rise=1 td=16n
  meas tran b5 when v(out)=$&vmid rise=5 td=16n
  let t0 = b1
  meas tran b1_fall when v(out)=$&vmid fall=1 td=$&t0

  * measure with mc toggled by the flip-flop
  meas tran c1 when v(out)=$&vmid rise=1 td=30n
  meas tran c2 when v(out)=$&vmid rise=2 td=30n
  meas tran c3 when v(out)=$&vmid rise=3 td=30n
  meas tran c4 when v(out)=$&vmid rise=4 td=30n
  meas tran c5 when v(out)=$&vmid rise=5 td=30n
  let t0 = c1
  meas tran mc_change when v(mc)=$&vmid cross=1 td=$&t0
  let mc_delay = mc_change - c1

  * measure edges and supply current
  let t0 = c1 - 100e-12
  meas tran out_rise_time trig v(out) val=$&vlow rise=1 td=$&t0 targ v(out) val=$&vhigh rise=1 td=$&t0
  let t0 = c1
  meas tran c1_fall when v(out)=$&vmid fall=1 td=$&t0
  let t0 = c1_fall - 100e-12
  meas tran out_fall_time trig v(out) val=$&vhigh fall=1 td=$&t0 targ v(out) val=$&vlow fall=1 td=$&t0
  meas tran ipre avg i(vsense_pre) from=4n to=12n
  meas tran ipre_cmos avg i(vsense_pre_cmos) from=4n to=12n
  meas tran ipre_high avg i(vsense_pre) from=16n to=24n

  let period_low_ns = (a5 - a1) / 4 * 1e9
  let period_high_ns = (b5 - b1) / 4 * 1e9
  let ratio_low = (a5 - a1) / 4 * fin
  let ratio_high = (b5 - b1) / 4 * fin
  let duty_low = 100 * (a1_fall - a1) / (a5 - a1) * 4
  let duty_high = 100 * (b1_fall - b1) / (b5 - b1) * 4
  let ratio_toggle_1 = (c2 - c1) * fin
  let ratio_toggle_2 = (c3 - c2) * fin
  let ratio_toggle_3 = (c4 - c3) * fin
  let ratio_toggle_4 = (c5 - c4) * fin
  let vdd_ma = 1000 * ipre
  let vdd_ma_mc_high = 1000 * ipre_high
  let vdd_cmos_ma = 1000 * ipre_cmos
  print period_low_ns ratio_low duty_low period_high_ns ratio_high duty_high
  print ratio_toggle_1 ratio_toggle_2 ratio_toggle_3 ratio_toggle_4 mc_delay
  print out_rise_time out_fall_time vdd_ma vdd_ma_mc_high vdd_cmos_ma
end
* sweep the input with mc toggled from the start, alternating /4 and /5
* Take 64 steps an input cycle. With 50 the 9 GHz run at fast stopped at half a cycle
* with a time step too small in the first master's clock HBT.
alterparam tmode=0.5n
foreach frequency 1e9 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 7e9 8e9 9e9 10e9
  alterparam fin=$frequency
  reset
  let tin = 1 / $frequency
  let tstep = tin / 64
  if tstep > 10e-12
    let tstep = 10e-12
  end
  let tstop = 3e-9 + 12 * 4.5 * tin
  tran $&tstep $&tstop 0 $&tstep
  let tin = 1 / $frequency
  let vmid = v(vdd_cmos)[0] / 2
  let wrong = 0
  let previous = 0
  let k = 2
  while k < 10
    let kn = k + 1
    let per = 0
    meas tran per trig v(out) val=$&vmid rise=$&k td=3n targ v(out) val=$&vmid rise=$&kn td=3n
    let cycles = floor(per / tin + 0.5)
    if cycles < 4
      let wrong = wrong + 1
    end
    if cycles > 5
      let wrong = wrong + 1
    end
    if k > 2
      if cycles + previous <> 9
        let wrong = wrong + 1
      end
    end
    let previous = cycles
    let k = k + 1
  end
  let fghz = $frequency / 1e9
  echo "sweep at $&fghz GHz: $&wrong wrong periods of 8"
  if wrong = 0
    if searching = 1
      let f_low_ghz = fghz
      let searching = 2
    end
    if searching = 2
      let f_high_ghz = fghz
    end
  else
    if searching = 2
      let searching = 3
    end
  end
end
print f_low_ghz f_high_ghz
.endc
.end
