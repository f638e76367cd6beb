* Counter bench at fixed clock
.include ../circuits/counter.spice

.param fclk=600e6
.param tclk={1/fclk}
.param tref=10n

* supplies, one ammeter per counter
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Vsup0 vdd_cmos sup0 0
Vsup4 vdd_cmos sup4 0
Vsupcal vdd_cmos supcal 0

* clock through two kit inverters
Vclk clkin 0 pulse(0 {vdd_cmos} 0.37n 40p 40p {tclk/2-40p} {tclk})
xck1a ck1a clkin vdd_cmos 0 sg13g2_inv_1
xck2a clka ck1a vdd_cmos 0 sg13g2_inv_4
xck1b ck1b clkin vdd_cmos 0 sg13g2_inv_1
xck2b clkb ck1b vdd_cmos 0 sg13g2_inv_4
xck1c ck1c clkin vdd_cmos 0 sg13g2_inv_1
xck2c clkc ck1c vdd_cmos 0 sg13g2_inv_4

* reset and gate, gate edges on the reference grid
Vrst rst_n 0 pwl(0 0 3.3n 0 3.35n {vdd_cmos})
Vgate gate 0 pwl(0 0 {2*tref+0.4n} 0 {2*tref+0.45n} {vdd_cmos} {10*tref+0.4n} {vdd_cmos} {10*tref+0.45n} 0)
Vcal cal 0 {vdd_cmos}

* S = 0, normal mode
xcnt0 clka 0 0 0 mc0 fb0 0 0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 rst_n sup0 0 counter
* S = 4, normal mode
xcnt4 clkb 0 0 sup4 mc4 fb4 0 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 rst_n sup4 0 counter
* S = 4, cal mode, gate open 8 reference periods
xcntc clkc 0 0 supcal mcc fbc cal gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 rst_n supcal 0 counter

* loads: prescaler mc input, PFD clock pin and wire, logic inputs
cmc0 mc0 0 8f
cmc4 mc4 0 8f
cmcc mcc 0 8f
cfb0 fb0 0 20f
cfb4 fb4 0 20f
cfbc fbc 0 20f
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

.options method=trap
.tran 10p 115n 0 33p

.control
set num_threads=1
run
let fclk = 600e6
let tclk = 1 / fclk
let vcc = v(vdd_cmos)[0]
let half = vcc / 2
let count_errors = 0

* check fb periods and mc high count over ten program cycles
foreach s 0 4
  meas tran tstart when v(fb$s)=$&half rise=4
  let t0 = tstart
  let highs = 0
  let i = 0
  while i < 25
    let ts = t0 + (i + 0.5) * tclk
    meas tran lvl find v(mc$s) at=$&ts
    if lvl > vcc / 2
      let highs = highs + 1
    end
    let i = i + 1
  end
  let expect = 5 * $s
  echo "S = $s: mc high in $&highs of 25 clk periods, expected $&expect"
  if highs <> expect
    let count_errors = count_errors + 1
  end
  let worst = 0
  let k = 3
  while k < 9
    let kn = k + 1
    meas tran per trig v(fb$s) val=$&half rise=$&k targ v(fb$s) val=$&half rise=$&kn
    let err = abs(per / tclk - 5)
    if err > worst
      let worst = err
    end
    let k = k + 1
  end
  echo "S = $s: largest fb period error over 6 periods $&worst clk periods"
  if worst > 0.1
    let count_errors = count_errors + 1
  end
end

* check first fb edge after reset release
meas tran fbfirst when v(fb0)=$&half rise=1
let first = (fbfirst - 3.35e-9) / tclk
echo "first fb rise $&first clk periods after reset release"

* check fb high pulse and mc delay from clk
meas tran fbhigh trig v(fb4) val=$&half rise=5 targ v(fb4) val=$&half fall=5
meas tran mcrise when v(mc4)=$&half rise=10
meas tran mcfall when v(mc4)=$&half fall=10
let tdr = mcrise - 0.8n
let tdf = mcfall - 0.8n
meas tran ckr when v(clkb)=$&half rise=1 td=$&tdr
meas tran ckf when v(clkb)=$&half rise=1 td=$&tdf
let dlyr = (mcrise - ckr) * 1e12
let dlyf = (mcfall - ckf) * 1e12
meas tran mcglitch max v(mc0) from=10n to=100n
echo "fb high pulse $&fbhigh s, clk to mc rise $&dlyr ps, fall $&dlyf ps, mc peak at S = 0 $&mcglitch V"

* read cal count before and after the gate
foreach index 0 1
  let at = 19e-9 + $index * 91e-9
  let total = 0
  let weight = 1
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
    meas tran lvl find v($b) at=$&at
    if lvl > vcc / 2
      let total = total + weight
    end
    let weight = weight * 2
  end
  echo "cal count at $&at s: $&total"
  let reading$index = total
end
let expected = 80e-9 * fclk
echo "expected count 8 x 10 ns x f_clk = $&expected"
if abs(reading1 - reading0 - expected) >= 1
  let count_errors = count_errors + 1
end

* check mc held low in cal mode and the ripple counter held in normal mode
meas tran mccmax max v(mcc) from=5n to=115n
meas tran a0max max v(a0) from=5n to=115n
echo "cal-mode mc peak $&mccmax V, normal-mode q0 peak $&a0max V"
if mccmax > half
  let count_errors = count_errors + 1
end
if a0max > half
  let count_errors = count_errors + 1
end

* report supply power
meas tran i0 avg i(vsup0) from=20n to=103.33n
meas tran i4 avg i(vsup4) from=20n to=103.33n
meas tran ic avg i(vsupcal) from=20n to=100n
let p0 = i0 * vcc * 1e6
let p4 = i4 * vcc * 1e6
let pc = ic * vcc * 1e6
echo "power S = 0: $&p0 uW, S = 4: $&p4 uW, cal counting: $&pc uW"
print count_errors
.endc
.end
