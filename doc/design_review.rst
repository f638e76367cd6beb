Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
and fixed in the plan. The last column names the test or run that covers it,
and says plainly where that test does not exist yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The loop was designed for a 2 MHz open-loop crossover, but the
       bandwidth row is the closed-loop -3 dB point, which lies 1.45 to 1.6
       times higher (2.9 to 3.1 MHz), above the 2.6 MHz limit.
     - serious
     - Crossover set to 1.35 MHz, giving about 2.0 MHz closed loop at 64
       degrees. The loop filter is recomputed from the measured ring gain.
     - ``tests/test_loop.py`` checks the loop routine against a second-order
       loop whose -3 dB point is known in closed form. The model bench
       (bench model) prints the bandwidth and phase margin at every corner
       and both values of N for the codes that the logic chose in its cold
       start. Where the trim range cannot reach the design loop gain the rows
       are missed, and they stand in ``signoff/pending`` with the figures.
   * - R2
     - The band search kept the last band that was still too fast, so vctrl
       could end 0.2 V below vmid at the slow corner with N = 24, outside the
       pump's compliance. Band 0 was never counted.
     - serious
     - The better of band c and c + 1 is kept, band 0 is counted when the
       search ends there, and the pump holds vmid plus or minus 0.25 V at
       1.14 V.
     - The pump's compliance at the slow corner is run by ``benches/cp.sp``.
       The logic bench (bench logic) chooses bands with the target just
       above and below a band edge, nearer either band, and at band 0, and
       fails calibration when the ring's range misses the target.
   * - R3
     - vctrl (0.3 to 0.85 V) cannot drive a steering pair under a ring stage
       whose emitters sit at 0.8 to 1.0 V, so K_vco collapses in the lower
       half of the range.
     - serious
     - The vtoi cell turns vctrl against vmid into two currents in the 1.2 V
       domain, mirrored by sg13_hv_nmos slices into each stage.
     - The tuning bench exits with an error when frequency is not monotonic
       in vctrl over vmid plus or minus 0.25 V in any band. It passed at tt,
       slow and fast on the schematic (``signoff sim``, bench tuning), with
       K_vco from 270 to 603 MHz/V. The crossing runs (slow and cold at
       1.71 V) are not run as benches yet (listed).
   * - R4
     - A calibration that could not succeed never ended. With a still
       divider or a loop that never acquired, lock, lol and cal_fail all
       stayed low.
     - serious
     - Counts come from a ripple counter gated by a reference-domain timer,
       a zero count means too slow, and a 2,000-cycle watchdog raises
       cal_fail. Flip-flops reset asynchronously.
     - The logic bench runs a still ring, rings whose range misses the
       target on either side and a loop that never reaches phase_ok, in the
       testbench and in the closed behavioural loop, and each ends in
       cal_fail. The reset test (bench reset) finds no unknown output.
   * - R5
     - The gain count was too coarse (12.6 to 18 counts) and linear trim
       steps added 8%, so the bandwidth row was no longer safe.
     - serious
     - The prescaler output, held at /4 in cal mode, is counted by a 12-bit
       TSPC ripple counter, and trim currents are spaced by 1.097.
     - ``benches/divider.sp`` runs two successive gated counts on the
       transistor prescaler and counter. The logic bench checks the chosen
       trim against the ideal code over K_vco from 260 to 620 MHz/V. The
       model bench prints the trim that the logic chose beside the code
       nearest the design loop gain from the measured pump currents.
   * - R6
     - The supplies were named vcc and vdd in the plan but vdd and vdd_cmos
       in the locked corners, so a bench could put 1.8 V on 1.2 V devices.
     - minor
     - Nets carry the names of their corner parameters.
     - Every bench feeds vdd from ``{vdd}`` and vdd_cmos from
       ``{vdd_cmos}``; the lock and tuning benches write them so, and the
       lock bench's power figure is taken from those two sources.
   * - R7
     - The agreement deck was a second whole-transistor run at every corner,
       and the ISF took one run per kick, about 40 minutes of CI.
     - serious for the CI aim
     - Agreement and power come from the lock bench's own transistor run,
       and all kicks for one ring node go into one transient.
     - The lock bench prints the CPU time of its settling run
       (``settle_cpu_s``) and of its transistor runs (``transistor_cpu_s``).
       The whole transistor deck costs about 3.3 s of CPU a nanosecond at tt,
       too slow to settle within 30 minutes, so the bench uses the two-run
       form. The README records these times and CI's total time.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Calibrated at -40 C and warmed to 125 C, the fine range left after
       half a band step is about 2% of frequency, too little for drift over
       165 K and supply, so vctrl leaves the pump's range.
     - serious
     - The ring's master current is a bandgap current across rppd, so the
       swing holds, and the band slices steer at a constant stage current.
       The fine reference falls by half from -40 to 125 C and the ring's own
       reference leans PTAT, which together cancel most of the drift. The
       band step is about 2.5% (five-bit code) and the fine range covers
       several steps.
     - The drift bench keeps the band chosen at one temperature extreme and
       finds the vctrl that reaches a target half a step plus one count from
       the band's centre at the other extreme, at 1.71 and 1.89 V, as the
       project's row drift (at most 0.2 V). Schematic, ``signoff sim``: 0.105 V
       at tt, 0.185 V at slow, 0.079 V at fast.
   * - S2
     - The calibration counter had no clear, and the logic expected a fresh
       count, so a counter that accumulates reads 333 where 148 is right and
       the search ends in cal_fail.
     - serious
     - The counter runs on from reset, modulo 4096, and the logic subtracts
       the reading before each gate from the one after.
     - ``benches/divider.sp`` runs two successive gated counts on the
       transistor prescaler and counter and checks both differences.

Findings on the first loop and the revised plan
-----------------------------------------------

The first loop was reviewed from its netlists, benches, waveforms and a CI run
(L1 to L4), and the revised plan from its text by a reviewer who had no part in
it (V1 to V7). The last column names the run that covers each case and says
where it still fails.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At slow with N = 24 the whole deck counted 20 ring cycles in every
       divider period, because the prescaler never divided by 5 at 125 C and
       1.71 V.
     - serious
     - The modulus switch is an npn13G2 pair driven from mc and its inverse,
       so mcb falls 211 mV below vref at slow where it fell 30 mV, and the
       clock pair is biased from a share of vdd.
     - ``benches/divider.sp`` at 1.93, 2.07, 2.32 and 2.48 GHz with S = 0
       and 4 (``count_errors``): 0 of 16 periods wrong and both gated counts
       right at tt, slow, fast and the four crossings (runs by hand, not in
       CI, because it costs about 900 s of CPU a corner). The lock bench's
       ``count_errors`` is 0 at all six lock points in CI.
   * - L2
     - The whole deck failed its operating point or stopped at its first
       time steps at two of six lock points.
     - serious
     - The deck starts from an operating point in which the lock state of
       the settling run (filter, pump nodes, pump bias and the ring's bias
       line) is held by bench conductances and ``.ic``, with a node shunt of
       1 Tohm (the bench steps to 100 or 10 Gohm where that fails). The start under uic with
       ramped supplies was built and dropped, because ngspice starts the
       devices' internal nodes at zero under uic and the bias cell then needs
       about 0.35 us to come up.
     - Lock bench in the clean-clone CI run: every figure at all six points
       (settling error, count, first correction and step error; figures in
       the README). The start still rests on gmin stepping (listed as
       ``lock_start``).
   * - L3
     - Static phase offset of -29 ps at tt and about -50 ps at fast, from
       up/dn mismatch over the reset overlap and a kick into C2.
     - serious
     - The cascodes conduct all the time and transmission gates steer their
       drains to vctrl or to a dump line held at vctrl by a 150 uA follower,
       a quarter-size replica with an amplifier sets the up current to the
       down current at the actual vctrl, and half-size gates wired the other
       way cancel the charge of the switch skew. The up steering node carries
       a pad that matches the down node's capacitance, and the detector
       delays up and dn to meet their complements. The 60 ps reset delay
       stays.
     - Pump bench, project row ``offset`` (at most 15 ps): 4.9, 6.6 and
       4.4 ps at tt, slow and fast, and 5.0 to 12.7 ps at the four crossings
       (reruns, schematic). The swapped-pump fault reads 5000 ps.
   * - L4
     - Band slices added latch current, so the swing fell to 0.18 V in the
       bands that serve 2.0 to 2.4 GHz at slow.
     - serious
     - Slices steer between the pairs at a constant stage current, and the
       master current is a bandgap current across rppd.
     - Tuning bench, project row ``swing`` (at least 0.3 V) at every corner:
       0.337, 0.329 and 0.351 V at tt, slow and fast (reruns, schematic),
       and 0.306 V at the slow_cold crossing, after the two upper
       switching-pair slices were widened by one finger in eight.
   * - V1
     - At slow with N = 24 the fine range over vmid plus or minus 0.2 V could
       not cover half a 5.1% band step and one count.
     - serious
     - Five-bit band code with a step near 2.5% (up to 4.8% at the steps
       between bands 7 and 8, 15 and 16 and 23 and 24 at slow_cold, where
       the wider upper slices add current), and a vtoi gain that covers
       well over 3.5% at slow. The pump trim is centred on the new gain by
       scaling the loop filter (R1 5.06 kohm, C1 116.6 pF, C2 4.87 pF).
     - Drift bench (project row ``drift``, at most 0.2 V) and the tuning
       bench's ``overlap_0p2`` row (at least 10%) at every corner.
   * - V2
     - A drift correction on the master current does little, because the
       ring rejects current common to both pairs.
     - serious
     - The fine-current reference falls by half from -40 to 125 C, which
       moves the latch share in every band, and the ring's reference leans
       PTAT.
     - Drift bench at every process corner, top and bottom bands, 1.71 and
       1.89 V; sensitivity bench (run by hand) for d ln f/dx and
       d ln f/d ln I_T.
   * - V3
     - With the real logic in the transistor deck, reset starts precharge
       and the preset state is lost.
     - serious
     - Manual mode applies N, BAND and TRIM and enables the pump with no
       precharge, search or acquire, and an N write in manual mode does not
       restart. The logic idles 16 cycles after reset release so that a deck
       can write manual mode first.
     - Logic bench, case ``manual_mode``. The lock bench's transistor deck
       holds the top level with the logic in d_cosim and writes BAND, TRIM
       and CTRL (manual) after reset release, while the lock state is held.
       A point costs 820 to 1,350 s of CPU (rerun); CI's time is in the
       README.
   * - V4
     - vmid was vdd_cmos/2 from a divider, so a 60 mV step on vdd_cmos moved
       the ring 0.5 to 0.75% and raised loss of lock.
     - serious
     - vmid is filtered at about 27 us and tied to the force ladder's mid
       tap while forcing, so it still settles within precharge.
     - Supply bench, project rows ``supply_step_error`` (at most 250 ps) and
       ``supply_step_lol`` at every corner: 77.0, 240.1 and 123.3 ps at tt,
       slow and fast with lol low (rerun with the pump that steers at its
       cascode drains).
   * - V5
     - phase_ok compared each pulse with the window, and a window narrower
       than the reset overlap never gives lock.
     - minor
     - phase_ok compares the reference and divider edges directly, so the
       reset overlap no longer matters.
     - Pump bench prints whether phase_ok is high at zero offset at each
       corner (high at tt, slow and fast, windows 708, 1020 and 518 ps
       against overlaps of 419, 594 and 303 ps), the pfd bench checks it at
       plus or minus 0.5 ns, and the lock bench's transistor run prints
       phase_ok in every cycle.
   * - V6
     - Two 128-cycle gain counts gave 5.8% of loop gain from a 2-count
       gating error.
     - minor
     - 256 cycles a gain point.
     - Logic bench, case ``trim_against_ideal`` over the ring's gain spread.
   * - V7
     - Regulating the swing through the filtered master needs a fast filter
       that lets tail noise through.
     - minor
     - Nothing is regulated through the filter; the slices steer at a
       constant master current.
     - Sensitivity bench (run by hand). The noise budget is not built yet.

Findings on the logic, model and corners
----------------------------------------

The landed design was reviewed from its netlists, logic, benches, logs and a
clean-clone CI run, and the model, supply, pump and tuning benches were run at
the four crossings and the lock bench at values of N that the rows do not use.
A reviewer who had no part in the design then read the specification, the plan
and the built cells and worked cases by hand without simulating, and its
estimates are marked as such. Where a finding is open, the last column names
the entry in ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At the fast-hot crossing with N = 20 the cold start ended in
       cal_fail, because the search ended at band 31 counting 160.1 against
       160, although band 31 reaches 1.84 GHz at vmid - 0.2 V.
     - serious
     - Before cal_fail the end band is counted again with vctrl forced to
       the tap that moves it toward the target, and the logic fails only if
       that count is still on the wrong side.
     - Logic bench, testbench cases ``band_31_inside_fine_range``,
       ``band_0_inside_fine_range``, ``band_31_beyond_fine_range`` and
       ``band_0_beyond_fine_range``, and closed-loop cases
       ``end_band_31_inside_fine_range``, ``end_band_0_inside_fine_range``,
       ``end_band_31_beyond_fine_range`` and ``end_band_0_beyond_fine_range``.
       ``tests/test_fit.py`` checks that the model bench's search walk keeps
       an end band. The model bench at the four crossings is recorded in the
       crossing table of the crossing runs.
   * - C2
     - The chosen codes sat at their ends (band 31 and trim 1 at fast with
       N = 20, trim 14 of 15 at slow with N = 24), and extraction would push
       slow into cal_fail (reviewer's estimate).
     - serious
     - The pump trim has five bits (codes 0 to 20 at 15 uA x 1.097^k, codes
       above 20 saturate), the loop filter is redesigned for a design gain of
       1330 uA MHz/V, and the bands are re-centred in the ring.
     - Rows ``band_margin`` and ``trim_margin`` (at least 2 codes from either
       end) of the model bench at every corner for N = 20 and 24, and the
       crossing table.
   * - C3
     - CI used 10,250 s of its 12,000 s of CPU before the drawn ring,
       quadrature, duty, ISF, spur and flow benches were built, 5,760 s of it
       in the lock bench.
     - serious
     - Every bench has a CPU budget. The C1 fault aims at the ``lock_time``
       row (slow only, two runs). The ring slice fault is retired, because
       the specification asks for two circuit faults and one layout fault and
       the layout fault comes with the drawn ring. The logic bench skips its
       closed-loop cases, counting each as failed, once the testbench fails.
       The lock bench's ring and transistor runs take 40 steps a ring cycle
       and the whole deck sets xtrtol=7, as the ring decks do, which cut a
       point to 660 to 784 s in reruns at tt, slow and fast (the aim was about
       600 s; the settling run's 1 us stays, see the design notes).
     - Each bench prints its CPU time, and the README lists each bench's CPU
       share and the clean-clone CI run's wall and CPU time.
   * - C4
     - The bias filter resistor and the fine path put about 6 ps of jitter
       at slow, at the stretch row (reviewer's estimate).
     - serious
     - The fine path is a degenerated PMOS vtoi pair from vdd whose drains
       feed the ring's degenerated fine diodes, mirrored 3:1 into each stage,
       so no current gain follows the pair, and the ring's bias filter has
       19.5 pF (pole near 80 kHz). The vtoi's mirrors are 2 um long. The
       ring's fine mirror is 1 um long, against the 2 um the fix asks for,
       because at 2 um its 4 pF held the fine lines' settling at about 2.5 ns
       at slow and the model bench's stepped points read no change.
     - ``benches/bias_noise.py`` (run by hand on the sensitivity and model
       bench runs at slow): .noise of vb and the fine lines with the
       sensitivity fit, integrated from 10 kHz to 50 MHz through the fitted
       loop's high-pass. Estimate on the schematic: vb 0.44 / 0.61 ps and the
       fine lines 0.87 / 0.75 ps at N = 20 / 24 (1.94 / 2.76 and 4.00 / 3.87
       ps before), in the design notes (Ring and vtoi). The stages' own fine
       devices and the cascode bias are not in the estimate yet.
   * - C5
     - A ring drawn in a row has a 200 to 300 um wrap-around wire, about
       4 ps of spacing error against the 3 ps row (reviewer's estimate).
     - serious
     - A folded ring with equal hops and taps, per-net capacitances equal
       within about 1 fF, and loads sized for matching.
     - ``layout/ring.py`` draws the four stages as a two-by-two block with
       eight lanes of 88.08 um each; ``signoff extract`` puts 13.25 to
       14.01 fF on the eight nodes (design notes, Ring layout), and the
       loads have four times the area. The quadrature bench runs on the
       extraction and still misses under the kit's HBT area mismatch
       (pending ``quadrature``, three attempts in the design notes).
   * - C6
     - Under trap the ring's period follows the time step, so an ISF read
       from kicks under a changing step measures the integrator.
     - serious
     - A fixed step of T/400 or less, smooth kicks of 5 to 10 ps, each shift
       read against a line fitted before its kick, and two kick sizes that
       must agree in proportion within 5%.
     - ``benches/isf.py`` runs a fixed step of T/400 or less (1.24 ps at
       N = 20) and fails when the step changes or when the 1 fC and 2 fC
       kicks disagree by more than 5% (2.7% at most at slow, schematic);
       ``tests/test_isf.py`` checks the unit cosine's 1/sqrt(2).
   * - C7
     - The ring's 10 fF node estimate holds the route to the buffers, which
       the ring's extraction drops, so extracted benches would read fast.
     - minor
     - The route estimates move to the top level, outside the drawn cell.
     - Every ring deck adds a 10 fF route on each ring pin at the top
       level, and the ring's schematic holds no wire estimate; the tuning,
       drift, quadrature and ring benches run the extraction with them.
   * - C8
     - gate, en, force_en and precharge were decoded combinationally, so
       after synthesis gate could glitch and add or drop a prescaler edge.
     - minor
     - Every analog control output comes from a flip-flop.
     - ``tests/test_logic.py`` synthesises the logic in Yosys and checks
       that every control bit is driven by a flip-flop.
   * - C9
     - About 10 mV of Metal1 drop between the master and a far tail leaves
       that stage 5% less current (reviewer's estimate).
     - minor
     - A star ground from the master to every tail, or degenerated tails.
     - Four equal TopMetal1 straps from the master's source to the tails,
       5.12 ohm each from the layout script's own figures (about 5 mV at
       1 mA, the same for every stage), in the design notes (Ring layout).
   * - C10
     - A spur bench that holds vctrl by a source sees no ripple and passes
       falsely.
     - minor
     - The spur is read in a closed loop in lock, after settling, from the
       ripple on vctrl at 100 MHz and its harmonics, at the corner's largest
       gain.
     - ``benches/spur.py`` (bench ``spur``, row ``ref_spur``) reads the
       ripple with vctrl free on the filter in lock, at the largest gain of
       the end bands, at every corner; ``tests/test_spur.py`` checks the
       harmonic and sideband arithmetic.
   * - C11
     - The force taps follow vdd_cmos while the logic takes their span as
       0.4 V, so the bandwidth moves by 5% with the supply, and fast with
       N = 20 read 2.39 MHz, 8% under its 2.6 MHz limit.
     - minor
     - The design gain and the trim are re-centred so that the supply's
       share leaves margin.
     - Bandwidth row at every corner. The design gain and the five-bit trim
       leave room, so quantisation no longer pushes the fast corner to the
       end of the trim.
   * - C12
     - The plots showed the first ring's 16 bands and a run from before the
       time-step fix, the README carried two bench essays, and design notes
       ran to ten-line paragraphs.
     - minor
     - Plots redrawn from runs of this version, the bench methods moved to
       the bench guide, and each design note cut to a few lines.
     - Reading: the plots, each naming its run, the README, the bench guide
       and the design notes.
   * - C13
     - The logic guide said that register writes alone start a transistor
       deck in lock. The loop loses phase as the pump comes on.
     - minor
     - The guide now has such a deck hold the filter and pump nodes.
     - Reading both guides.
