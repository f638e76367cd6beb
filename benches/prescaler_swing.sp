* Prescaler input swing bench
.include ../circuits/bias.spice
.include ../circuits/cmlbuf.spice
.include ../circuits/prescaler.spice

.param fin=2.4g
.param period={1/fin}
.param edge={0.15/fin}
.param iring=0.5m
.param amplitude=0
.param ramp=60p
.param vcm={vdd-0.175}
.param rbuffer=1
.param rsource=1e9
.param start=0

Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* bias block, iref_buf shared by the buffer and three copies of its reference diode, as in the top level
xbias dummy_ring iref_buf iref_pre dummy_cp dummy_vtoi vdd 0 bias
xn_dummy1 dummy_ring dummy_ring 0 0 sg13_hv_nmos w=4u l=1u
xn_buf1 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf2 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_buf3 iref_buf iref_buf 0 0 sg13_hv_nmos w=4u l=2u ng=2
xn_dummy3 dummy_cp dummy_cp 0 0 sg13_hv_nmos w=1u l=1u
xn_dummy4 dummy_vtoi dummy_vtoi 0 0 sg13_hv_nmos w=2u l=1u

* ring stage stand-in at the smallest swing a ring stage may have, 0.3 V single-ended
rring_p vdd ringp 600
rring_n vdd ringn 600
cring_p ringp 0 20f
cring_n ringn 0 20f
iring_p ringp 0 pulse(0 {iring} 0 {edge} {edge} {period/2-edge} {period})
iring_n ringn 0 pulse({iring} 0 0 {edge} {edge} {period/2-edge} {period})

* buffer with the top level's wire to the prescaler
xbuf ringp ringn bufp bufn iref_buf vdd 0 cmlbuf
cw_bufp bufp 0 8f
cw_bufn bufn 0 8f

* ideal differential source at the buffer's common mode, amplitude single-ended peak to peak
* Its ramps are as slow as the buffer's slower edge. A 0.48 V sine at tt gave /4 in every period,
* with the offset clock pair high for 65% of the cycle against 54% from the buffer.
vsource_p sourcep 0 pulse({vcm-amplitude/2} {vcm+amplitude/2} 0 {ramp} {ramp} {period/2-ramp} {period})
vsource_n sourcen 0 pulse({vcm+amplitude/2} {vcm-amplitude/2} 0 {ramp} {ramp} {period/2-ramp} {period})

* Select the clock source by resistance, so that both runs see one netlist.
* The open path is 1 Gohm, far above the 150 fF coupling capacitors' reactance. The source
* closes through 350 ohm, the buffer's load and output resistance. Through 1 ohm a sine
* source stopped the transient with a time step too small at inp.
rselect_bufp bufp inp {rbuffer}
rselect_bufn bufn inn {rbuffer}
rselect_sourcep sourcep inp {rsource}
rselect_sourcen sourcen inn {rsource}

* first amplitude of the descent, or 0 for the buffer's swing, on a node for the control
vstart start_value 0 {start}

* prescaler with mc toggled by a kit flip-flop on out, alternating /4 and /5
xdut inp inn mc out iref_pre vdd vdd_cmos 0 prescaler
cload out 0 30f
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd_cmos})
xflop mc mc_b out mc_b rst_n vdd_cmos 0 sg13g2_dfrbp_1

* Shunt every node with 1 Tohm, because gmin and source stepping fail at fast without it.
.options method=trap noopiter rshunt=1e12

.control
set num_threads=1
let worst_ratio = 0
let worst_min_mv = 0
let worst_buffer_mv = 0
let worst_fin_ghz = 0
let upper_ratio_worst = 0
let upper_mv_worst = 0
let buffer_wrong_total = 0
let large_wrong_total = 0
let unresolved = 0
let upper_unresolved = 0
let stopped_runs = 0

* Declare every vector that lives across runs before the first one, because
* a vector made after a transient is lost with its plot at the next.
let fghz = 0
let stage = 0
let retry = 0
let tstep = 0
let amplitude = 0
let amplitude_mv = 0
let start_amplitude = 0
let large = 0.5
let large_mv = 0
let climb = 0.02
let step_up = 0
let climb_failed = 0
let coarse = 0.05
let fine = 0.01
let passed = 0
let passed_mv = 0
let failed = 0
let highest_mv = 0
let large_wrong = 0
let buffer_mv = 0
let common_mode = 0
let common_mode_mv = 0
let ramp = 0
let ramp_ps = 0
let min_mv = 0
let ratio = 0

foreach frequency 2.4e9 2.5e9
  alterparam fin=$frequency
  let fghz = $frequency / 1e9

  * stages: 0 buffer, 1 large swing, 2 steps up from the start (fine when the large swing fails),
  * 3 coarse and 4 fine steps down from the start, 5 end
  let stage = 0
  let retry = 0
  let passed = 0
  let passed_mv = 0
  let failed = 0
  let highest_mv = 0
  let large_wrong = 0
  let large_mv = 0
  let climb_failed = 0
  while stage < 5

    * choose the clock source
    if stage = 0
      alterparam rbuffer=1
      alterparam rsource=1e9
      alterparam amplitude=0
    else
      alterparam rbuffer=1e9
      alterparam rsource=350
      alterparam amplitude=$&amplitude
      alterparam vcm=$&common_mode
      alterparam ramp=$&ramp
    end
    reset

    * run 8 output periods after 8 ns, 64 steps an input cycle as in the prescaler bench, shorter on a retry
    let tin = 1 / $frequency
    let tstep = tin / 64
    if tstep > 10e-12
      let tstep = 10e-12
    end
    if retry = 1
      let tstep = 0.8 * tstep
    end
    let tstop = 8e-9 + 12 * 4.5 * tin
    tran $&tstep $&tstop 0 $&tstep
    let tin = 1 / $frequency
    let tstop = 8e-9 + 12 * 4.5 * tin
    let tend = time[length(time) - 1]
    let vmid = v(vdd_cmos)[0] / 2

    * Count from 8 ns, four time constants of the clock coupling (10 kohm and about 190 fF),
    * because both sources start with a full step on the coupling capacitors. Counted from 3 ns,
    * a source at the buffer's swing gave /4 twice in its first two periods at fast.
    let wrong = 0
    let previous = 0
    let k = 2
    while k < 10
      let kn = k + 1
      let per = 0
      meas tran per trig v(out) val=$&vmid rise=$&k td=8n targ v(out) val=$&vmid rise=$&kn td=8n
      let cycles = floor(per / tin + 0.5)
      let bad = 0
      if cycles < 4
        let bad = 1
      end
      if cycles > 5
        let bad = 1
      end
      if k > 2
        if cycles + previous <> 9
          let bad = 1
        end
      end
      let wrong = wrong + bad
      let previous = cycles
      let k = k + 1
    end

    * measure the swing and common mode at the prescaler's input, the smaller side
    let tfrom = tend - 10e-9
    meas tran inp_max max v(inp) from=$&tfrom to=$&tend
    meas tran inp_min min v(inp) from=$&tfrom to=$&tend
    meas tran inn_max max v(inn) from=$&tfrom to=$&tend
    meas tran inn_min min v(inn) from=$&tfrom to=$&tend
    meas tran inp_mean avg v(inp) from=$&tfrom to=$&tend
    meas tran inn_mean avg v(inn) from=$&tfrom to=$&tend
    let input_mv = 1000 * (inp_max - inp_min)
    if 1000 * (inn_max - inn_min) < input_mv
      let input_mv = 1000 * (inn_max - inn_min)
    end

    * Retry a stopped transient once with a step 20% shorter. At 125 C some source runs
    * at 2.4 GHz stopped at 0.48 ns in the buffer's replica HBT and ran through on the retry.
    * A second stop leaves the figure of that search out.
    if tend < tstop - tstep
      let stopped_ns = 1e9 * tend
      echo "fin $&fghz GHz, stage $&stage: transient stopped at $&stopped_ns ns"
      let stopped_runs = stopped_runs + 1
      if retry = 0
        let retry = 1
      else
        let retry = 0
        if stage < 3
          let upper_unresolved = upper_unresolved + 1
          let amplitude = start_amplitude
          let stage = 3
        else
          let passed = 0
          let stage = 5
        end
      end
    else
      let retry = 0
      if stage = 0
        let buffer_mv = input_mv
        let common_mode = (inp_mean + inn_mean) / 2
        let common_mode_mv = 1000 * common_mode

        * take the slower 10 to 90% edge of inp, whole picoseconds, as the source's full ramp
        let level10 = inp_min + 0.1 * (inp_max - inp_min)
        let level90 = inp_min + 0.9 * (inp_max - inp_min)
        meas tran rise10 when v(inp)=$&level10 rise=1 td=$&tfrom
        meas tran rise90 when v(inp)=$&level90 rise=1 td=$&rise10
        meas tran fall90 when v(inp)=$&level90 fall=1 td=$&tfrom
        meas tran fall10 when v(inp)=$&level10 fall=1 td=$&fall90
        let ramp = rise90 - rise10
        if fall10 - fall90 > ramp
          let ramp = fall10 - fall90
        end
        let ramp_ps = floor(1e12 * ramp / 0.8 + 0.5)
        let ramp = 1e-12 * ramp_ps
        let buffer_wrong_total = buffer_wrong_total + wrong
        echo "fin $&fghz GHz, buffer: $&buffer_mv mV single-ended, common mode $&common_mode_mv mV, source ramp $&ramp_ps ps, $&wrong wrong periods of 8"
        let start_amplitude = 0.01 * floor(buffer_mv / 10)
        if v(start_value)[0] > 0
          let start_amplitude = v(start_value)[0]
        end

        * Take the large swing as 1.5 times the buffer's, and at least 0.5 V.
        let large = 0.01 * floor(1.5 * buffer_mv / 10 + 0.999)
        if large < 0.5
          let large = 0.5
        end
        let amplitude = large
        let stage = 1
      else
        let amplitude_mv = 1000 * amplitude
        echo "fin $&fghz GHz, source $&amplitude_mv mV, $&input_mv mV at the input: $&wrong wrong periods of 8"
        if stage = 1
          let large_wrong = wrong
          let large_wrong_total = large_wrong_total + wrong
          let large_mv = input_mv
          let step_up = climb
          if wrong = 0
            let step_up = coarse
          end
          let amplitude = start_amplitude + step_up
          let stage = 2
          if amplitude > large - fine / 2
            let amplitude = start_amplitude
            let stage = 3
          end
        else
          if stage = 2

            * step up until the first failure, short of the large swing
            if wrong = 0
              let highest_mv = input_mv
              let amplitude = amplitude + step_up
              if amplitude > large - fine / 2
                let amplitude = start_amplitude
                let stage = 3
              end
            else
              let climb_failed = 1
              let amplitude = start_amplitude
              let stage = 3
            end
          else

            * step down coarsely to the first failure, then finely from the last pass
            if wrong = 0
              let passed = amplitude
              let passed_mv = input_mv
              let amplitude = amplitude - coarse
              if stage = 4
                let amplitude = amplitude + coarse - fine
              end
              if amplitude < fine / 2
                let stage = 5
              end
            else
              if passed = 0
                let stage = 5
              else
                if stage = 3
                  let failed = amplitude
                  let stage = 4
                  let amplitude = passed - fine
                else
                  let stage = 5
                end
              end
            end
            if stage = 4
              if amplitude < failed + fine / 2
                let stage = 5
              end
            end
          end
        end
      end
    end
  end

  * keep the frequency with the smaller margin below
  if passed > 0
    let min_mv = passed_mv
    let ratio = buffer_mv / min_mv
    echo "fin $&fghz GHz: smallest right swing $&min_mv mV, buffer $&buffer_mv mV, ratio $&ratio"
    if worst_ratio = 0
      let worst_ratio = ratio + 1
    end
    if ratio < worst_ratio
      let worst_ratio = ratio
      let worst_min_mv = min_mv
      let worst_buffer_mv = buffer_mv
      let worst_fin_ghz = fghz
    end
  else
    let unresolved = unresolved + 1
    echo "fin $&fghz GHz: no smallest right swing found"
  end

  * and the margin above, the large swing itself when it and every step below it divided right
  if large_wrong + climb_failed = 0
    if large_mv > 0
      let highest_mv = large_mv
    end
  end
  if large_mv > 0
    if highest_mv > 0
      let ratio = highest_mv / buffer_mv
      echo "fin $&fghz GHz: largest right swing $&highest_mv mV, ratio to the buffer $&ratio"
      if upper_ratio_worst = 0
        let upper_ratio_worst = ratio + 1
      end
      if ratio < upper_ratio_worst
        let upper_ratio_worst = ratio
        let upper_mv_worst = highest_mv
      end
    else
      let upper_unresolved = upper_unresolved + 1
      echo "fin $&fghz GHz: wrong periods on the first step above the buffer's swing"
    end
  end
end

* a search with no right amplitude gives no figure
if unresolved = 0
  let min_swing_mv = worst_min_mv
  let buffer_swing_mv = worst_buffer_mv
  let swing_ratio = worst_ratio
  let swing_fin_ghz = worst_fin_ghz
  print min_swing_mv buffer_swing_mv swing_ratio swing_fin_ghz
end
if upper_ratio_worst > 0
  if upper_unresolved = 0
    let max_swing_mv = upper_mv_worst
    let upper_ratio = upper_ratio_worst
    print max_swing_mv upper_ratio
  end
end
let buffer_wrong_periods = buffer_wrong_total
let large_swing_wrong_periods = large_wrong_total
print buffer_wrong_periods large_swing_wrong_periods unresolved upper_unresolved stopped_runs
.endc
.end
