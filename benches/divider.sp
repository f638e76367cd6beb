* Prescaler and counter bench
.include ../circuits/cmlbuf.spice
.include ../circuits/prescaler.spice
.include ../circuits/counter.spice

.param fin=2.4g
.param period={1/fin}
.param iring=0.6m
.param edge={0.15/fin}
.param tref=10n
.param s0level=0
.param s1level=0
.param s2level=0
.param callevel=0

* supplies
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Vsense_cnt vdd_cmos vdd_cnt 0

* reference currents
Ibuf vdd iref_buf 50u
Ipre vdd iref_pre 50u

* ring stage stand-in, 600 ohm loads switched by the stage current
rring_p vdd ringp 600
rring_n vdd ringn 600
cring_p ringp 0 20f
cring_n ringn 0 20f
iring_p ringp 0 pulse(0 {iring} 0 {edge} {edge} {period/2-edge} {period})
iring_n ringn 0 pulse({iring} 0 0 {edge} {edge} {period/2-edge} {period})

* buffer, prescaler and counter with mc fed back
xbuf ringp ringn inp inn iref_buf vdd 0 cmlbuf
xpre inp inn mc clk iref_pre vdd vdd_cmos 0 prescaler
xcnt clk s0 s1 s2 mc fb cal gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 rst_n vdd_cnt 0 counter

* wires and next-stage loads
cw_inp inp 0 5f
cw_inn inn 0 5f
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

* controls, gate open 32, closed 8 and open 32 reference periods
Vs0 s0 0 {s0level*vdd_cmos}
Vs1 s1 0 {s1level*vdd_cmos}
Vs2 s2 0 {s2level*vdd_cmos}
Vcal cal 0 {callevel*vdd_cmos}
Vrst rst_n 0 pwl(0 0 3.3n 0 3.35n {vdd_cmos})
Vgate gate 0 pwl(0 0 {2*tref+0.4n} 0 {2*tref+0.45n} {vdd_cmos} {34*tref+0.4n} {vdd_cmos} {34*tref+0.45n} 0
+ {42*tref+0.4n} 0 {42*tref+0.45n} {vdd_cmos} {74*tref+0.4n} {vdd_cmos} {74*tref+0.45n} 0)

* Start the prescaler latches in one valid state. Without it the operating
* point fails on the balanced latches.
.nodeset v(xpre.q1)={vdd} v(xpre.q1b)={vdd-0.35} v(xpre.m1)={vdd} v(xpre.m1b)={vdd-0.35}
+ v(xpre.q2)={vdd} v(xpre.q2b)={vdd-0.35} v(xpre.m2)={vdd} v(xpre.m2b)={vdd-0.35}
+ v(xpre.q3)={vdd-0.35} v(xpre.q3b)={vdd} v(xpre.m3)={vdd-0.35} v(xpre.m3b)={vdd}

.options method=trap

.control
let fin = 2.4e9
let tin = 1 / fin
* count input periods in every fb period
foreach code 0 4
  if $code = 4
    alterparam s2level=1
  else
    alterparam s2level=0
  end
  reset
  tran 8p 150n 0 8p
  let vcc = v(vdd_cmos)[0]
  let half = vcc / 2
  let nexpect = 20 + $code
  echo "divider bench, N = $&nexpect, cal low"
  let errors = 0
  let k = 3
  while k < 15
    let kn = k + 1
    meas tran per trig v(fb) val=$&half rise=$&k targ v(fb) val=$&half rise=$&kn
    let cycles = per / tin
    let counted = floor(cycles + 0.5)
    if counted <> nexpect
      let errors = errors + 1
    end
    echo "  fb period $&k: $&cycles input periods"
    let k = k + 1
  end
  echo "N = $&nexpect: $&errors count errors in 12 fb periods"
  meas tran icnt avg i(vsense_cnt) from=50n to=150n
  let pcnt = icnt * vcc * 1e6
  echo "N = $&nexpect: counter power $&pcnt uW"

  * check mc timing where it toggles
  if $code > 0
    meas tran mcrise when v(mc)=$&half rise=3
    meas tran mcfall when v(mc)=$&half fall=3
    let tdr = mcrise - 0.8n
    let tdf = mcfall - 0.8n
    meas tran ckr when v(clk)=$&half rise=1 td=$&tdr
    meas tran ckf when v(clk)=$&half rise=1 td=$&tdf
    let dlyr = (mcrise - ckr) * 1e12
    let dlyf = (mcfall - ckf) * 1e12
    echo "N = $&nexpect: clk to mc rise $&dlyr ps, fall $&dlyf ps"
  end
end

* two gated counts, the counter runs on between them
alterparam s2level=0
alterparam callevel=1
reset
tran 8p 775n 0 8p
let vcc = v(vdd_cmos)[0]
let half = vcc / 2
echo "divider bench, cal mode, gate open 32, closed 8, open 32 reference periods"
foreach n 0 1 2
  let at = 20e-9 + $n * 375e-9
  let total = 0
  let weight = 1
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
    meas tran lvl find v($b) at=$&at
    if lvl > vcc / 2
      let total = total + weight
    end
    let weight = weight * 2
  end
  let reading$n = total
  echo "  reading at $&at s: $&total"
end
let first = reading1 - reading0
let second = reading2 - reading1
let expected = 32 * 10e-9 * fin / 4
echo "cal counts: $&first and $&second, expected $&expected"
meas tran mcmax max v(mc) from=20n to=770n
echo "cal mode mc peak $&mcmax V"
.endc
.end
