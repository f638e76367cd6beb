* Charge pump testbench
.include ../circuits/cp.spice
.include ../circuits/lpf.spice

.param code=8
.param up_on=0
.param dn_on=0
.param pump_en=1
.param force=0
.param hold=1m
.param sel_start=0

* Supplies and reference current
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Iref vdd_cmos iref 25u

* Static controls
Vup up 0 {vdd_cmos*up_on}
Vupb upb 0 {vdd_cmos*(1-up_on)}
Vdn dn 0 {vdd_cmos*dn_on}
Vdnb dnb 0 {vdd_cmos*(1-dn_on)}
Vtrim0 trim0 0 {vdd_cmos*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd_cmos*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd_cmos*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3 0 {vdd_cmos*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4 0 {vdd_cmos*floor(code/16)}
Ven en 0 {vdd_cmos*pump_en}
Vforce force_en 0 {vdd_cmos*force}
Vsel0 force_sel0 0 pwl(0 0 10n 0 10.1n {vdd_cmos*sel_start})
Vsel1 force_sel1 0 pwl(0 {vdd_cmos*sel_start} 10n {vdd_cmos*sel_start} 10.1n 0)

* vctrl held by the bench at vmid plus an offset, released for the force test
Vmid_ref mid_ref 0 {vdd_cmos/2}
Vctrl vctrl_hold mid_ref 0
Rctrl vctrl_hold vctrl {hold}
Rc1 vctrl_hold vc1 {hold}
xlpf vctrl vc1 0 lpf
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref vdd_cmos 0 cp

.control

* Tabulate every code at vmid
echo "code  i_up_uA  i_dn_uA  mismatch_pct  target_uA  error_pct"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 31
  alterparam code = $k
  alterparam up_on = 1
  alterparam dn_on = 0
  reset
  op
  let iup = i(Vctrl)*1e6
  set iup = "$&iup"
  alterparam up_on = 0
  alterparam dn_on = 1
  reset
  op
  let idn = -i(Vctrl)*1e6
  let iup = $iup
  let target = 15*1.097^$k
  let mismatch = 200*(iup - idn)/(iup + idn)
  let error = 100*((iup + idn)/2/target - 1)
  echo "$k  $&iup  $&idn  $&mismatch  $&target  $&error"
end

* Sweep vctrl over vmid +- 0.25 V for codes 0, 10 and 20
echo "code  side  i_vmid_uA  low_pct  high_pct"
foreach k 0 10 20
  alterparam code = $k
  alterparam up_on = 1
  alterparam dn_on = 0
  reset
  dc Vctrl -0.25 0.25 0.01
  let i_out = i(Vctrl)*1e6
  let i_mid = i_out[25]
  let low = 100*(vecmin(i_out)/i_mid - 1)
  let high = 100*(vecmax(i_out)/i_mid - 1)
  echo "$k  up  $&i_mid  $&low  $&high"
  alterparam up_on = 0
  alterparam dn_on = 1
  reset
  dc Vctrl -0.25 0.25 0.01
  let i_out = -i(Vctrl)*1e6
  let i_mid = i_out[25]
  let low = 100*(vecmin(i_out)/i_mid - 1)
  let high = 100*(vecmax(i_out)/i_mid - 1)
  echo "$k  dn  $&i_mid  $&low  $&high"
end

* Measure leakage into vctrl with both sides idle, then with the pump off
alterparam code = 20
alterparam up_on = 0
alterparam dn_on = 0
reset
dc Vctrl -0.25 0.25 0.05
let leak = i(Vctrl)*1e9
let worst = vecmax(abs(leak))
let at_mid = leak[5]
echo "leak_idle_nA  worst $&worst  at_vmid $&at_mid"
alterparam pump_en = 0
reset
dc Vctrl -0.25 0.25 0.05
let leak = i(Vctrl)*1e9
let worst = vecmax(abs(leak))
let at_mid = leak[5]
echo "leak_off_nA  worst $&worst  at_vmid $&at_mid"

* Measure supply current, code 10, idle
alterparam pump_en = 1
alterparam code = 10
reset
op
let supply = -i(Vvdd_cmos)*1e6
echo "supply_uA  $&supply"

* Release vctrl, force it high, then switch to the low tap at 10 ns
alterparam hold = 1e12
alterparam force = 1
alterparam sel_start = 1
reset
tran 1n 600n 0 1n
let v_high = v(vc1)[0]
meas tran v_low find v(vc1) at=590n
meas tran v_mid_pin find v(vmid) at=590n
let v_band = abs(v(vc1) - v_low)
meas tran settle when v_band=5m fall=last
let settle_ns = (settle - 10n)*1e9
let v_step = v_high - v_low
echo "force_high_V  $&v_high  force_low_V  $&v_low  vmid_V  $&v_mid_pin"
echo "force_step_V  $&v_step  settle_5mV_ns  $&settle_ns"
.endc
.end
