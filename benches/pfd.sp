* PFD testbench
.include ../circuits/refbuf.spice
.include ../circuits/pfd.spice
.include ../circuits/cp.spice

.param offset=0
.param period=10n

* Supplies
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* Reference through 50 ohm and pad capacitance
vref ref_src 0 pulse(0 {vdd_cmos} 2n 187.5p 187.5p 4.8n {period})
rref ref_src ref_pad 50
cref ref_pad 0 200f
xref ref_pad ref vdd_cmos 0 refbuf
cref_wire ref 0 10f

* Feedback from a matched source, lagging ref by offset
vfb fb_src 0 pulse(0 {vdd_cmos} {2n+offset} 187.5p 187.5p 4.8n {period})
rfb fb_src fb_pad 50
cfb fb_pad 0 200f
xfb fb_pad fb vdd_cmos 0 refbuf
cfb_wire fb 0 10f

* Detector driving the pump at code 8, vctrl held at vmid
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
clock_ok phase_ok 0 5f
Iref vdd_cmos iref 25u
Vctrl vctrl 0 {vdd_cmos/2}
xcp up upb dn dnb 0 0 0 vdd_cmos vdd_cmos 0 0 0 vctrl vctrl vmid iref vdd_cmos 0 cp

* Without a shunt the operating point fails at slow_cold under every stepping
* method. A 1 Tohm shunt on every node lets source stepping finish, and at 1 pA
* a volt it moves no figure here.
.options rshunt=1e12

.control
echo "offset_ps  up_ps  dn_ps  net_ps  phase_ok  skew_up_ps  skew_dn_ps  charge_fC"

* Run one transient for each phase offset
foreach off 0 20e-12 -20e-12 0.5e-9 -0.5e-9 0.9e-9 -0.9e-9
  alterparam offset = $off
  reset

  tran 2p 44n 0 20p

  * Take widths from the average over the last two cycles
  meas tran up_avg avg v(up) from=22n to=42n
  meas tran dn_avg avg v(dn) from=22n to=42n
  meas tran ok_min min v(phase_ok) from=22n to=42n
  let up_ps = up_avg/v(vdd_cmos)[0]*20000/2
  let dn_ps = dn_avg/v(vdd_cmos)[0]*20000/2
  let net_ps = up_ps - dn_ps
  let ok = ok_min gt 0.5*v(vdd_cmos)[0]

  * Measure skew of the complementary pairs at mid swing
  meas tran t_up when v(up)=0.6 rise=3
  meas tran t_upb when v(upb)=0.6 fall=3
  meas tran t_dn when v(dn)=0.6 rise=3
  meas tran t_dnb when v(dnb)=0.6 fall=3
  let skew_up = (t_upb - t_up)*1e12
  let skew_dn = (t_dnb - t_dn)*1e12
  * Take the net pump charge per cycle into vctrl
  meas tran i_avg avg i(Vctrl) from=22n to=42n
  let charge = i_avg*10e-9*1e15
  let off_ps = $off*1e12
  echo "$&off_ps  $&up_ps  $&dn_ps  $&net_ps  $&ok  $&skew_up  $&skew_dn  $&charge"
end
.endc
.end
