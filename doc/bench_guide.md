# Bench guide

Smira is judged on its benches. Each bench simulates what it reports at its own corner from the header and netlists that signoff gives it, prints its figures as `name = value`, and prints its own CPU time. The sign-off configuration is of kind models, so signoff does not check that a bench loads the corner, that its blocks are on transistors, or that a figure came from a simulation. Every command bench therefore refuses a header that loads no corner library or carries another temperature, refuses a netlist that lacks its blocks or the kit's devices, and exits non-zero when a simulation fails.

## Running a bench

You run one bench at one corner with:

```
signoff sim signoff/smira.toml BENCH --corner CORNER --at ndiv=N --out build/FOLDER
```

Without `--at` the bench runs at both values of N that its rows use. Give every run its own `--out` folder, because signoff empties it first and parallel runs would collide. signoff prints a bench's lines only when the bench ends. While it runs, a command bench writes them to `build/FOLDER/spec/BENCH/CORNER_ndiv_N/command.log` (the folder ends in `ndiv_24.0` when N is given with `--at`), and the same folder holds every deck, log and raw file of the run. The crossings of the specification's ranges are corners of `benches/crossings.toml`, which takes the same command.

## Closed-loop bench

The lock bench (`benches/loop.py lock`) holds the rows lock, lock_tt, lock_count, lock_sign, power and agreement. The whole transistor deck costs about 3.7 s of CPU a nanosecond at tt and 4.5 s at fast, and a loop started 0.3 ns off takes about 2 us to settle. The bench therefore uses two runs, a settling run with the ring and divider in the model and a short run of the whole deck that starts in lock. `make lock` runs it at tt for N = 20 and 24 and prints each line of its log as it appears, stamped with the elapsed time.

A point goes through these steps:

1. Presets. Ring runs (ring, vtoi, bias and four loaded buffers) at vmid find the band whose frequency lies nearest N x 100 MHz. The search runs bands 0 and 31 and then interpolates the logarithm of the frequency in the code, because the bands step by a near-constant ratio (five ring runs at tt with N = 24). Two more runs at vmid +- 0.1 V give K_vco, and the trim is the code whose current lies nearest the design gain x N / K_vco. The presets follow the ring without a table.
2. Blocks. The pump current at that trim and the filter's R1, C1 and C2 are measured with the model's routines (`model/fit.py`), and the idle operating point of refbuf, pfd, cp, lpf and bias is taken.
3. Settling run. Transistor refbuf, pfd, cp, lpf and bias are placed around the Verilog-A ring and divider (`model/vco.va`) with the fitted f0 and K_vco. The reference reaches the detector through refbuf, and the model's divider output through the kit buffer that drives fb on the chip (sg13g2_buf_2), each with the top level's 15 fF wire. The run starts with vctrl and vc1 at the lock point and fb 0.3 ns late at the model's output, and lasts 1 us with a 50 ps step limit. The slow tail of the response passes the settled error toward fb early, where every corner's static offset lies, so the reading stays on the safe side. `phase_error_ps` is the largest error over the last ten reference cycles. The run also gives the state in lock that the transistor run starts from (vctrl, vc1 and the pump's bias, cascode, dump line and replica nodes).
4. Configuration. The whole deck is the top level `smira` of `circuits/smira.spice` with the logic in d_cosim, and the bench drives only ref_in, rst_n and the register port. rst_n rises at 0.2 ns, and the third, fourth and fifth reference edges write BAND, TRIM and CTRL (manual set, N) in manual mode, as the logic guide describes. The edges come 1 ns apart, because the logic in d_cosim has no timing of its own. A sixth edge follows 3 ns after the fifth, because a divider edge just before the last write can leave the detector in reset at that write's edge.
5. Start in lock. The logic's model starts with every flop at zero, so the operating point sees band 0, trim 0 and the pump off, and the first configuration edge sets the reset codes, band 16 and trim 10. The pump stays off until the CTRL write, and its bias needs about 50 ns to recover from even a few nanoseconds off. The deck therefore starts from an operating point in which bench conductances hold the filter, the pump's nodes from step 3, its reference current and the ring's filtered bias line at their lock values, `.ic` holds the nodes that the block runs know, and the ring is kicked. The holds are released 1 ns after a divider edge has cleared the detector after the sixth edge, and no sooner than 10 ns after the last write, because a band bit of the reset band falls about 8.5 ns after its write at slow. The bench checks that the detector is idle, the pump enabled and the written band and trim driven at that moment. At the next divider edge the reference is placed 0.5 ns after it at the source (about 0.66 ns at the detector, with fb early), 22 to 27 ns into the run.
6. Transistor run. The run measures the error in ngspice cycle by cycle until it has fallen to half of the step, then one cycle more, at least eleven cycles and at most twenty, and stops 2 ns after the last reference edge. The log lists the error, phase_ok, the lock flag, vctrl and the ring cycle count of every cycle. The lock flag stays low, because the logic raises it after 64 cycles with phase_ok. The run gives `count_errors` (divider periods after the last configuration edge whose ring cycle count is not N), `wrong_sign` (1 when vctrl before the second pulse has moved the wrong way from its value before the first) and `power_mw` (both supplies over the last ten cycles, all four phases into 30 fF).
7. Agreement. The model (`model/loop.sp`) starts from the transistors' vctrl, vc1 and step, with K_vco from step 1, f0 from the ring frequency measured in place (over the two cycles after the step's divider edge, less K_vco times the loop's own change of vctrl), and the pump and filter from step 2. `step_error_pct` is the largest difference between the model's and the transistors' phase error over the transistor run, as a share of the step.

The bench fails when a simulation fails, when the settling run starts less than 0.1 ns off or the transistor run less than 0.5 ns off, or when the configuration, the release or the codes are not as described. A transistor run whose error has not fallen to half by its end says so in the log.

The whole deck starts from an operating point found by dynamic gmin stepping, with rshunt (a resistor from every node to ground) at 1 Tohm. Where the operating point fails, or the run stops on its time step before the sixth edge, the bench runs the deck again at 100 Gohm and then 10 Gohm. The shunt draws under 0.1 nA from vctrl. Without it the operating point failed at slow with N = 24, and slow with N = 20 needed 100 Gohm. At fast with N = 20 one start stopped 26 ps into the run on a prescaler HBT with 1 Tohm and ran on with 100 Gohm. A start under uic was built twice and dropped, because ngspice starts every device's internal nodes at zero under uic and ignores an `.ic` on them (design notes, Whole loop). The start from a known state therefore stands in `signoff/pending` as lock_start.

### Reading the lock figures

The ring runs of step 1 and the transistor run cap the time step at 1/(N x 100 MHz x 50). Under trap a ring runs faster as the step grows, and band 31 at fast read 2.0040 GHz at vmid with 40 steps a cycle against 1.9954 GHz with 50. Both decks carry the same integration error only if they integrate alike. ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which the whole deck has for the logic and the ring decks have not, so the transistor deck sets `xtrtol=7`. With trtol at 1 and 40 steps a cycle, the ring ran at 1.9967 GHz in place at fast with N = 20 against the 2.0 GHz that the settling run held, and with 7 it ran at 1.9995 GHz. No lock figure depends on the remaining error, because the bench reads phases and the model takes the ring's frequency measured in place.

A step limit of 40 a cycle, tried to save CPU, moved no figure by more than its spread on the former ring, but on the present ring the whole deck at tt with N = 20 stopped on a time step too small at every node shunt (design notes, Lock bench CPU), so the bench is back at 50. At tt with N = 24 the transistor run's errors moved by at most 2.3 ps against 50 steps a cycle. At fast with N = 20 the step response ran about 5% slower, because the ring in place lay nearer the target (1.9995 against 1.9987 GHz) and helped the step less, and `step_error_pct` stayed at 9.45%. At slow with N = 24 it ran faster for the same reason (2.3968 against 2.3977 GHz), and `step_error_pct` moved from 5.3 to 5.6%. With 32 steps a cycle band 31 at fast read 2.0184 GHz, the lock point lay 17 mV below the one at 50 steps and the settling run read 50.6 ps, over the row, and was dropped.

The settling error is still moving at the end of the run. After about 0.3 us the error creeps back from its largest early value (about -50 ps at tt and -76 ps at fast) toward its final value and pauses for 200 to 300 ns on the way (near -30 ps at tt and -49 ps at fast), while the pump gives almost no net charge (design notes, Reset delay removed and put back). Settling runs of 3 us (tt with N = 24 and fast with N = 20, with the transistor blocks of the schematic) read 20.9 and 34.0 ps over their last ten cycles, against 30.8 and 48.8 ps at 1 us, so the bench's reading lies 10 to 15 ps above the settled error. A start with vctrl and vc1 set so that the whole error lies on the loop's fastest mode read 20.2 and 34.1 ps after 0.5 us at the same points. With 0.88 of that start the loop paused near -41 ps at fast for 0.6 us, and a 100 ps step limit held it near -54 ps for 0.3 us, so where such a run ends depends on its path. The bench keeps the plain start and the 1 us run, whose reading moved by under 0.6 ps when the ring runs' step changed.

The pump's current spikes at the edges of each pulse move vctrl by about 1.8 mV across C2 within the pulse. The pump bench holds vctrl by a source and does not see them, and at fast with N = 20 they move the loop's zero-charge point by about 30 ps against it (design notes).

### CPU of a point

The bench prints the CPU of every deck and a line that sums them by part. In the clean-clone CI run of this version (50 steps a cycle, xtrtol=7) the six points took 820 to 1,128 s each, 5,354 s in all: ring and block runs 29 to 45 s, the settling run 186 to 209 s and the transistor run 592 to 874 s. The table gives reruns on the former ring at 40 steps a cycle and the version of the bench before them (50 steps a cycle with trtol 1 in the whole deck, the sixth edge 15 ns after the writes, the transistor run stopping 5 ns after its last reference edge), each ngspice run on one thread while other simulations shared the machine. Both versions run the same settling run.

| Part (CPU s) | tt, N = 24: before, after | fast, N = 20: before, after | slow, N = 24: before, after |
|---|---|---|---|
| ring runs | 23, 22 | 20, 17 | 27, 25 |
| pump, filter and idle runs | 8, 7 | 18, 16 | 10, 8 |
| settling run | 186, 188 | 195, 191 | 185, 182 |
| transistor run | 582, 465 | stopped at 26 ps, 559 | 553, 444 |
| total | 799, 681 | -, 784 | 776, 660 |

The transistor run spent 16,848 time points over 138 ns before and 12,191 over 125 ns after at tt with N = 24 (16,109 and 12,558 at slow), with about 4.2 Newton iterations a point at tt and 6.5 at fast. Nearly all of its CPU goes to device evaluation, and neither reltol 2e-3, vntol 10 uV with abstol 0.1 nA, nor trtol changed the iterations a point by more than 6%. A 100 ps step limit in the settling run would halve its points, but it moved the reading by up to 9 ps. At fast with N = 20 the previous version stopped on its time step 26 ps into the transistor run, and a transistor run at 50 steps a cycle with the present configuration timing took 630 s.

### Lock runs

In the clean-clone CI run of commit d5c4eb1 every point ran with the 1 Tohm shunt, the logic drove the written band and trim at the step, and the figures were as below (schematic, settling run for phase_error_ps).

| Point | Band, trim | phase_error_ps | count_errors | wrong_sign | power_mw | step_error_pct (half at cycle) | CPU |
|---|---|---|---|---|---|---|---|
| tt, N = 20 | 22, 8 | 24.1 | 0 | 0 | 23.33 | 7.0 (11) | 736 s |
| tt, N = 24 | 15, 10 | 24.9 | 0 | 0 | 23.43 | 6.7 (9) | 769 s |
| slow, N = 20 | 14, 13 | 24.7 | 0 | 0 | 19.80 | 7.0 (11) | 756 s |
| slow, N = 24 | 6, 16 | 29.0 | 0 | 0 | 19.90 | 6.6 (10) | 796 s |
| fast, N = 20 | 28, 3 | 27.9 | 0 | 0 | 27.74 | 6.2 (7) | 844 s |
| fast, N = 24 | 23, 6 | 25.4 | 0 | 0 | 27.84 | 6.4 (7) | 924 s |

Before the pump's couplers on vctrl, the same CI points read 29.4 to 51.0 ps, and fast with N = 20 missed the row by 1.0 ps. The reruns below (`signoff sim signoff/smira.toml lock --corner CORNER --at ndiv=N --out build/lock/new_CORNER_N`, logic in the deck) were made on the former ring at 40 steps a cycle. phase_error_ps comes from the settling run (schematic refbuf, pfd, cp, lpf and bias around the behavioural ring and divider), count_errors, wrong_sign and power_mw from the whole transistor deck (schematic), and step_error_pct from the transistor deck against the model. The figures in parentheses come from the previous version of the bench at the same point. At every point the writes reached the logic, which drove the written band and trim at the step, and the run took 11 cycles with the 1 Tohm shunt.

| Point | Band, trim | phase_error_ps | count_errors | wrong_sign | power_mw | step_error_pct (half at cycle) | Ring in place |
|---|---|---|---|---|---|---|---|
| tt, N = 24 | 18, 10 | 30.3 (30.8) | 0 (0) | 0 (0) | 22.63 (22.63) | 6.5 (6.3), 9 (9) | 2.3987 GHz (2.3988) |
| fast, N = 20 | 31, 3 | 48.6 (48.8) | 0 | 0 | 26.72 | 9.5, 9 | 1.9995 GHz |
| slow, N = 24 | 8, 16 | 28.3 (28.0) | 0 (0) | 0 (0) | 19.33 (19.34) | 5.6 (5.3), 8 (9) | 2.3968 GHz (2.3977) |

At fast with N = 20 the previous version gave only its settling figure, and a run at 50 steps a cycle with the present configuration timing gave 26.72 mW and 9.45%, with half at cycle 8.

`doc/plots.py --lock LABEL=settle.raw --step LABEL=step.csv` draws the lock plot from a run's folder.

## Model bench and cold start

The model bench (`benches/model_bench.py`, bench `model`) holds the rows bandwidth, phase_margin, lock_time, band_margin and trim_margin. It fits the behavioural loop to transistor runs of the blocks at its own corner, runs the cold start from reset release through the real logic, and prints the loop's bandwidth, phase margin and lock time and how many codes the chosen band and trim lie from the nearer end of their ranges. You run it at one corner and N with:

```
signoff sim signoff/smira.toml model --corner slow --at ndiv=24 --out build/model_slow_24
```

Every figure comes from decks that the bench builds from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and simulates itself. It refuses a header whose `.temp` is not the corner's or that loads no corner library, and a netlist that lacks one of the blocks or the kit's HBT, MOS, rppd and cap_cmim devices. The measurements live in `model/fit.py`, which the lock bench imports for its model side.

| Measurement | Circuit and run | Function in `model/fit.py` |
|---|---|---|
| ring frequency against vctrl | the ring bench's deck (`benches/ring_deck.py`: ring, vtoi, bias, four loaded buffers), an operating point at each offset and a second point 0.05 V further, in the bands that the logic's search visits | `search_table()` |
| pump current of the trim code that the logic should choose and the codes either side | cp with the filter and the bias cell, vctrl held by a source at vmid, vmid +- 0.125 V and vmid +- 0.25 V, up and down separately | `pump_currents()` |
| R1, C1 and C2 | `circuits/lpf.spice` driven by 1 V AC at 1.35 MHz, checked at 0.3 and 4 MHz | `filter_values()` |
| detector gain, static offset, reset width, delay | two refbufs fed through 50 ohm with 150 ps edges, pfd, and cp into vctrl held by a source, at the trim and lock point that the logic should choose | `detector_timing()` |

The ring runs follow the logic's band search, because a run of the ring deck costs 3 to 8 s of CPU and most bands are never used. The bench starts with band 16 at vmid and vmid + 0.05 V and takes each search step as the logic does, keeping the bit when the count of a 32-cycle window at /4 (f x 80 ns) exceeds 8 x N. A count within 2 of that boundary can go either way in the logic, whose count carries its fraction and up to half a count of sampling jitter, so the bench then follows both ways. A search visits five bands, more where steps are followed both ways, and band 0 when every step counted slow (five to nine bands at tt, slow and fast). The bands that the logic can end in are also run at vmid +- 0.2 and 0.25 V. The pump is run at the trim that the nominal law gives over the gain count in the nearer of those bands and at the codes either side, because the logic's trim lies within 0.6 of a code of that law.

The cold start's table gives every band that was not run a flat entry interpolated from its neighbours, and every trim code that was not run the nearest code's current scaled by the nominal step of 1.097. The bench fails if, from reset release on, the logic holds for 2 ns or more a band that was not run, a band run near vmid alone while vctrl lies more than 5 mV outside its points, or a trim code that was not run while the pump is enabled.

The cold start (`model/coldstart.py`) runs the behavioural loop with the logic in d_cosim from reset release to 0.3 us after the lock flag, and gives `lock_time_us`. If the logic's trim differs from the detector run's, or its lock point lies more than 50 mV from it, the detector is run again there. For the chosen band and trim the bench fits a parabola through that band's points to find the lock point and K_vco there, and computes the closed-loop -3 dB bandwidth and phase margin of the linear loop (`model/loop.py`) with the detector's gain as the pump current, the measured R1, C1 and C2, the half-period sampling delay and the detector's delay. It also prints the mean of the up and down currents of that trim at the lock point (`icp_ua`), which the cold start uses.

### Model runs

All figures below come from the model fitted to schematic runs at that corner, in the clean-clone CI run of this version (the pump with the five-bit trim, the filter for 1330 uA MHz/V and the re-centred band map).

| Corner, N | Band, trim | K_vco (MHz/V) | Pump current, detector gain (uA) | R1 (kohm), C1, C2 (pF) | Reset width, offset (ps) | Bandwidth (MHz) | Phase margin (deg) | Lock time (us) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 20 | 22, 8 | 847 | 33.4, 34.9 | 6.62, 88.4, 3.69 | 422, 3.1 | 2.31 | 64.4 | 13.42 | 83 s |
| tt, 24 | 15, 10 | 822 | 40.0, 41.6 | 6.62, 88.4, 3.69 | 425, 3.2 | 2.22 | 64.5 | 13.42 | 87 s |
| slow, 20 | 14, 13 | 486 | 46.9, 48.8 | 7.43, 97.3, 4.06 | 600, 6.6 | 2.08 | 64.3 | 13.42 | 92 s |
| slow, 24 | 5, 16 | 462 | 62.0, 63.9 | 7.43, 97.3, 4.06 | 593, 8.4 | 2.16 | 64.1 | 13.42 | 116 s |
| fast, 20 | 28, 3 | 1308 | 24.3, 26.0 | 5.91, 79.6, 3.32 | 306, 0.4 | 2.36 | 64.3 | 13.42 | 99 s |
| fast, 24 | 23, 6 | 1237 | 31.8, 33.0 | 5.91, 79.6, 3.32 | 305, 0.5 | 2.36 | 64.3 | 13.42 | 95 s |

The detector's gain lies within 7% of the pump's current at every point. The crossing runs guide gives the same bench at the four crossings. The bandwidth at fast reads 2.29 to 2.36 MHz from run to run, because the detector run's measured gain moves by about 3% between runs of the same netlists.

## Detector and pump

The model bench's detector run holds the feedback edge level with the reference for six cycles while the pump's bias nodes settle from the operating point, then places it 30 ps early, 30 ps late and level again, one cycle each. The net charge into vctrl in each of these cycles (from 2 ns before its reference edge to 2 ns before the next) gives the gain, the current per second of skew that the linear loop sees, and the offset, where the straight line through the four charges crosses zero. The run fails when the two level cycles differ by more than 4 ps of skew (pump not settled), when the slopes below and above the centre differ by more than 25% (charge not straight over the skews run), or when the charge does not grow as feedback comes later. When the offset lies outside the skews run, a second run is centred on it. The bench fails when the gain differs from the pump's own mean current at that trim and vctrl by more than 25%.

The detector deck sets chgtol=1e-16 with a 100 ps step limit. The kit cells' inner nodes hold a few fC, below the default chgtol of 10 fC, so without it the time step ignores their edges. At fast with trim 8 the pulse widths then moved by about 28 ps and the gain from 58 to 78 uA between a 5 ps and a 40 ps step limit (skews of 0 and -30 ps). With chgtol=1e-16 the gain and offset of a run with 25 ps skews agreed with a 10 ps run at chgtol=1e-17 within 2% and 0.1 ps at tt (48.4 uA and -5.5 ps at trim 8), and a 250 ps limit failed the straightness check at fast.

The pump bench (bench `pump`, row offset) measures the static offset of refbuf, pfd and cp with vctrl held by a source, and its method and results are in the guide "Detector, pump and mid reference", under "Pump and detector bench". Because vctrl is held, that bench cannot see the pump's spikes within a pulse (see "Reading the lock figures").

## Reference spur

The spur bench (`benches/spur.py`, bench `spur`, row ref_spur) closes the loop in lock with refbuf, pfd, cp, lpf and the bias cell on transistors around the behavioural ring and divider, with vctrl free on R1, C1 and C2. It first runs the ring in bands 0 and 31 at vmid - 0.2 V to vmid + 0.2 V in 0.1 V steps and takes the largest chord of the two bands as the corner's gain. The behavioural ring runs at N x 100 MHz at vmid with that gain, N = 24, and the pump gets the trim that the logic would give that gain. N = 24 is the worse case, because the trim sets I_cp to the design gain times N over K_vco, so the product of gain and ripple grows with N.

The run starts at vmid with the divider edge placed about 70 ps after the reference edge, near the lock point, and lasts 500 ns with a 100 ps step limit. The bench removes the straight-line trend of vctrl over the last ten reference cycles and takes the amplitude of its first five harmonics by trapezoid integration over the simulator's time points. Each amplitude A_n becomes a sideband of narrow-band FM, 20 log10(K_vco A_n / (2 n f_ref)). ref_spur_dbc is the sideband at 100 MHz offset. The ripple is read on vctrl, ahead of the vtoi's input capacitance, so the figure is an upper bound on what reaches the ring. The bench also prints static_error_ps, the mean phase error over those ten cycles with vctrl free, beside the offset row's figure with vctrl held.

| Corner | Band, gain | Trim | Ripple at 100 MHz | ref_spur_dbc | Static error, vctrl free | CPU |
|---|---|---|---|---|---|---|
| tt | 31, 964 MHz/V | 9 | 134 uV | -63.8 | -24.7 ps | 100 s |
| slow | 31, 569 MHz/V | 14 | 122 uV | -69.2 | -7.4 ps | 134 s |
| fast | 31, 1478 MHz/V | 4 | 121 uV | -61.0 | -29.1 ps | 122 s |

These figures are from `signoff sim signoff/smira.toml spur --corner C` runs of the schematic before the pump's couplers on vctrl. In the clean-clone CI run of commit d5c4eb1, with the couplers, the bench read -81.3, -91.3 and -77.4 dBc at tt, slow and fast (ripple 17.8, 9.5 and 18.4 uV, static error -11.1, -1.9 and -8.6 ps, 111, 119 and 130 s of CPU). The ripple is about the same at every harmonic up to the fifth, so it is a narrow kick at each pulse rather than a sawtooth. The static error with vctrl free is the pump-in-loop offset listed in `signoff/pending`. The fast run's deck rerun by hand with a 50 ps step limit gave -60.9 dBc and -33.4 ps, so the spur does not depend on the step limit, while the static error moves by a few ps with the path through the pump's band of near-zero net charge.

## Jitter bench

The jitter bench (`benches/jitter.py`, bench `jitter`) holds the rows jitter and jitter_stretch, which read `jitter.rms_ps` at slow for N = 20 and 24. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench never takes jitter from a transient. Every noise figure it prints is an estimate, built from the ring's impulse sensitivity function (ISF), .noise device spectra and measured frequency sensitivities, all combined through the loop fitted at the corner. You run it at one point with:

```
signoff sim signoff/smira.toml jitter --corner slow --at ndiv=24 --out build/jitter_slow_24
```

### Method

1. Loop fit. The bench measures the blocks as the model bench does (`benches/model_bench.py`): the bands that the logic's search visits, the pump at the trim that the logic's rule gives, R1, C1 and C2, and the detector at that trim and lock point. The loop is `model/loop.py` with K_vco at the lock point, the detector's gain and its delay. The cold start is not run, so the band is the one whose frequency at vmid lies nearest N x 100 MHz. At slow with N = 24 that is band 6, where the model bench's logic chose band 5 (bandwidth 2.27 against 2.16 MHz).
2. Sensitivities. Seven ring bench runs at one time step, at the lock point, move the ring's reference current by 4%, vctrl by 0.05 V and vcas by a 1 uA pull, each either side. An operating point and a 2 mV sweep of vctrl give the stage currents and the fine slopes. As in the bias noise estimate, the reference fit (d ln f / d ln I, with the vcas share taken out) and the vctrl fit are split into partial sensitivities of ln f to the switching-pair and latch-pair currents of every stage, and d ln f / dx is printed from them.
3. ISF. The ring deck of the lock bench (ring, vtoi, bias and four loaded buffers) runs in the lock band at the lock point with a fixed step of T/400 or less on a 10 fs grid, given as both the step and the maximum step, under trap. A 3 ns run at that step gives the period. One transient then injects 40 Gaussian charge pulses (7 ps wide at half height) into o0p: 1 fC and 2 fC at each of 20 evenly spaced phases, the phases in rising order and the kicks two cycles apart. The kicks come from a behavioural source, which sets no breakpoints. The bench fails when any step after the quiet window differs from the fixed step. Every zero crossing of the four differential stage outputs is used, after each crossing class's offset from one straight line is taken from the 2.5 undisturbed cycles before the first kick. Each shift is the mean departure, from a line fitted to the crossings of up to one cycle before the kick, of the crossings from 0.75 to 1.75 cycles after it. The phase is the kick's time after the last rising crossing of o0p - o0n. `measure/isf.py` turns shifts into the ISF per unit charge (Gamma / q_max). The bench fails when the two sizes differ by more than 5% of the largest value, the smaller size's ISF taken at the larger's phases, or when their rms differ by more than 5% (design review, finding C6). The other seven nodes take the same ISF delayed by an eighth of a cycle a stage and half a cycle for the n side.
4. Ring devices at frozen points. The same deck is frozen at 24 evenly spaced points of the quiet cycle. Ideal sources hold the eight ring nodes at their values at that moment, and the bias line vb, the ten slice gate lines, both fine lines and vcas at their cycle means. The short-circuit noise current that each device drives into the held nodes is what it injects into the running ring. An output sums the eight hold currents, each weighted by its node's ISF per unit charge, so its noise is that of d(phase)/dt, correlations between nodes included. `.noise` with `option sparse` gives each device's share of it from 1 kHz to 1 GHz. Each point is set by alterparam and reset, because an operating point started from the point before put the bias cell's core HBT at NaN at slow. For the same reason the bias cell gives way to sources of its output currents, metered in the ISF run, which with the lines held only feed the buffers' references.
5. Stage currents. A deck of bias, vtoi and ring at the lock point holds the eight stage emitter nodes at their operating point. Its output sums the emitter hold currents, each weighted by a quarter of the partial sensitivity of its pair, so its noise is that of ln f. vcas is left to its own sensitivity, times the .noise of vcas.
6. Pump, R1 and reference. .noise of the pump at the lock point and trim, with vctrl held, gives the current into vctrl with both sources off and with both on. In lock both are on for the detector's reset width each reference cycle (6.0% of it at slow), so white noise is weighted by that duty and flicker by its square. R1 reaches vctrl through C1 in either state. The reference receiver's output noise at its switching point, over its low-frequency gain and against the source's edge of 150 ps, gives its edge jitter, once a reference cycle.

### The budget

`model/noise_budget.py` puts every source through the fitted loop and integrates from 10 kHz to 50 MHz. Every device's PSD is split into a white level, its value at 1 GHz, and the flicker above it.

| Source | How it is taken | Through the loop |
|---|---|---|
| ring devices, white (pairs, loads, tails, stage fine devices, buffer inputs) | cycle mean of the weighted PSD over (2 pi f)^2, the rms ISF of the cyclostationary noise | 1 / (1 + G) |
| loads, flicker | square of the cycle mean of the weighted amplitude, signed by the ISF of the node the load feeds | 1 / (1 + G) |
| pairs and buffers, flicker | the same, with the sign along the cycle not known, so the mean of the magnitude, a bound | 1 / (1 + G) |
| stage tails and stage fine devices, flicker | PSD of ln f from the held emitters, above the white level, which step 4 holds | f0^2 / f^2 and 1 / (1 + G) |
| bias line (filter, master, bias cell), band switches, fine mirrors, vtoi | PSD of ln f from the held emitters | f0^2 / f^2 and 1 / (1 + G) |
| vcas | (d ln f / d vcas)^2 times the PSD of vcas | f0^2 / f^2 and 1 / (1 + G) |
| detector and pump, R1 | current into vctrl, referred to the reference by 2 pi / I_cp | N^2 G / (1 + G) |
| 50 ohm source and refbuf | white phase at the reference | N^2 G / (1 + G) |

G is the open-loop gain of `model/loop.py`, including the detector's half-period sampling delay. Sources add in power. The bench prints each source's jitter and share, writes `phase_noise.csv` (L(f) of each source and the total at the output, 1 kHz to 100 MHz) into its folder, and prints the CPU of every part.

The freeze leaves out the dynamics of the stage's inner nodes, which sit at the operating point that the held nodes give them, and the noise that the held lines carry, which steps 5 and 6 take instead. The flicker of the pairs and buffers is a bound. The detector's flops and the divider add edge jitter that no run here measures. Every spectrum comes from the schematic. The device groups and the stage currents are read from the ring's schematic subcircuits and mapped to the names of the flat extraction (xring.x0_xmm for xmm of stage x0), which `layout/merge.py` gives every merged device.

### Jitter runs

Estimates from the schematic, `signoff sim signoff/smira.toml jitter --corner slow --at ndiv=N --out build/isf/j_slowN`:

| Source, ps rms | N = 20 | N = 24 |
|---|---|---|
| switching and latch pairs, white | 3.19 | 2.90 |
| loads, white | 2.77 | 2.34 |
| stage tails, white | 1.97 | 1.61 |
| band switches on the slice gate lines | 1.08 | 0.62 |
| stage fine devices, white | 0.99 | 0.82 |
| stage tails, flicker | 0.97 | 0.62 |
| detector and pump | 0.87 | 0.73 |
| bias line vb (filter, master and bias cell) | 0.71 | 0.72 |
| fine mirror diodes | 0.64 | 0.50 |
| vtoi | 0.56 | 0.46 |
| pairs and buffers, flicker (bound) | 0.55 | 0.50 |
| R1 | 0.54 | 0.42 |
| stage fine devices, flicker | 0.35 | 0.27 |
| buffer inputs, white | 0.33 | 0.28 |
| loads, flicker | 0.22 | 0.20 |
| vcas | 0.08 | 0.04 |
| 50 ohm source and refbuf | 0.005 | 0.005 |
| `rms_ps`, root sum of squares | 5.27 | 4.48 |

| Figure | N = 20 | N = 24 |
|---|---|---|
| band, trim | 14, 13 | 6, 16 |
| K_vco, bandwidth, phase margin | 486 MHz/V, 2.08 MHz, 64.3 deg | 469 MHz/V, 2.27 MHz, 63.8 deg |
| ring at the ISF run's fixed step | 2.0038 GHz (1.24 ps) | 2.4084 GHz (1.04 ps) |
| node capacitance at the crossing, swing, q_max | 140.1 fF, 0.362 V, 50.7 fC | 139.3 fF, 0.351 V, 48.8 fC |
| rms ISF, mean ISF | 0.452, -0.0033 | 0.451, -0.0042 |
| kick sizes apart (largest, rms) | 2.73%, 0.86% | 2.76%, 0.79% |
| d ln f / d ln I, d ln f / dx | 0.120, -0.940 | 0.148, -0.996 |
| CPU | 267 s | 261 s |

Both points meet the 8 ps row and the 6 ps stretch row. The ring's own white noise gives 82 to 86% of the variance, pairs and loads the most, and the close-in sources that the bias filter and the quiet fine path were sized for lie near or below 1 ps each. The largest of them at N = 20 is the band switches, because each slice gate line is driven from vb through its switch and carries only its wire and gates, so the switches' channel noise reaches the slices unfiltered by the 19.5 pF on vb (design notes, Ring and vtoi). The ISF is largest near 165 degrees after the rising crossing of o0p - o0n (negative, a kick there delays the falling edge) and near 345 degrees (positive, about 15% smaller), and its mean is under 1% of its rms. Kicks of 1.5 and 3 fC agreed within 4.2% only, because a kick on the ISF's steep flank moves its own sampling point, and the bench uses 1 and 2 fC. The CPU of a point splits into the loop fit (71 s), the sensitivity runs (25 s), the ISF runs (128 to 132 s) and the noise decks (36 to 37 s), 528 s over both points.

`benches/isf.py --symmetry o1p` runs the ISF alone at a point with the lock bench's placement and kicks o1p as well, as a check of the four-stage symmetry that the bench assumes. At slow with N = 24 (band 6, schematic) o1p's ISF differed from o0p's moved by 45 degrees by at most 4.67% of the peak, on the steep flanks where the two runs' phases fall apart, and their rms by 0.80% (`build/isf/sym_slow24`).

`doc/phase_noise.py LABEL=phase_noise.csv ...` draws `doc/phase_noise.png` from the bench's tables.

## Divider bench

The divider bench (`benches/divider.sp`) runs cmlbuf, prescaler and counter on transistors, with their reference currents from the bias block. A ring-stage stand-in drives the buffer: 600 ohm loads switched by 0.5 mA, which give the 0.3 V single-ended swing that is the least a ring stage may have, with edges of 15% of a period. It runs eight cases, at 1.93, 2.07, 2.32 and 2.48 GHz (the ends of the bands that serve N = 20 and N = 24, plus or minus 3.5%) with S = 0 and S = 4, and counts the input cycles in two divider periods of each. It then runs the counter in cal mode at 2.48 GHz with S = 4 and reads the ripple counter before and after two 40 ns gates.

| Figure | Meaning |
|---|---|
| `count_errors` | divider periods, of 16, whose input-cycle count is not 20 + S |
| `gate_errors` | gated counts that differ from 40 ns x f_in / 4 by one or more, plus 1 if mc rises in cal mode |
| `mc_margin_mv` | how far mcb falls below vref at 2.48 GHz with S = 4 |
| `prescaler_mw`, `cmlbuf_mw`, `counter_mw` | power of each block in the same case |

A measure that finds no divider edge voids the run, so a stopped divider fails the bench. You run it at one corner with `make bench BENCH=divider CORNER=slow`, at tt, slow and fast with `make divider`, and at the crossings with `make crossings`. It takes 800 to 950 s of CPU a corner, so CI does not run it.

Results on the schematics (`signoff sim signoff/smira.toml divider --corner CORNER`):

| Corner | count_errors | gate_errors | Gated counts (expected 24.8) | mc_margin_mv | CPU |
|---|---|---|---|---|---|
| tt | 0 | 0 | 24 and 25 | 238 | 878 s |
| slow | 0 | 0 | 25 and 25 | 237 | 822 s |
| fast | 0 | 0 | 25 and 25 | 226 | 905 s |

The tt and slow runs used the bench and prescaler as then committed. The fast run came before the bench fed its buffer from iref_buf, when the buffer's reference came from the bias block's vtoi output, and its buffer drew 1.00 mA (1.13 mA at tt with the committed bench). On the prescaler with the replica vref the divider bench at tt gave the prescaler 4.79 mW, each cmlbuf 2.03 mW and the counter 0.06 mW (2.48 GHz, S = 4, schematic). The crossing runs give the same counts at all four crossings.

## Ring benches

The ring's master current is a bandgap current across the bias cell's rppd resistors, so the stage current times the rppd load, which is the swing, holds over process and temperature. The band slices steer current between the switching and latch pairs at a constant stage current. The two upper switching-pair slices are one finger in eight wider than their latch halves, so the lower bands, whose stages switch only about 86% of I x R, run up to 3% more stage current and keep their swing at slow process, -40 C and 1.71 V. The fine currents from vtoi carry most of the remaining temperature correction, since their reference falls by half from -40 to 125 C. The ring's own reference leans PTAT and rises about 16% over the range, which holds the swing while the fine currents fall and speeds the upper bands when hot.

Three command benches run the ring with its bias cell, vtoi and four loaded buffers. Each refuses a header that loads no corner and a ring with no HBT stages, and exits non-zero when ngspice fails or a point does not oscillate.

| Bench | What it runs | Figures |
|---|---|---|
| tuning | every band at vmid +- 0.2 V and vmid +- 0.25 V | f_low_ghz, f_high_ghz, overlap_pct (+- 0.25 V), overlap_0p2_pct (+- 0.2 V), swing_min_v, swing_max_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v |
| drift | the bands that serve 2.0 and 2.4 GHz, searched at one temperature extreme, then held at the other extreme at 1.71 and 1.89 V | drift_excursion_v |
| sensitivity | bands 0 and 31 at vmid, with the ring's reference moved by +-4% and vctrl by +-0.05 V | dlnf_dlni_b0, dlnf_dx_b0, dlnf_dlni_b31, dlnf_dx_b31 (run by hand) |

Every +-0.2 V point of the tuning bench starts from its own operating point, and the +-0.25 V point follows in the same run by a 0.05 V step. Each frequency is read over the first whole period that begins 0.25 ns after the 100 ps kick that starts the ring, or 0.4 ns after the step. The fine currents still settle after the step with a time constant of about 1.2 ns, so the +-0.25 V point reads up to 1.7% nearer vmid than it is, and the range and the wide overlap read small. Band 31 at vmid - 0.25 V at tt read 1.419 GHz, against 1.399 GHz from its own operating point and 1.398 GHz once settled after the step (124 time points a cycle). The first period after the operating point still runs up to 0.4% slow, because the HBTs' self-heating settles over about 5 ns. K_vco is taken over vmid +- 0.2 V, the two points that the gain count uses. In the tuning reruns of the README it spans 665 to 901 MHz/V at tt, 396 to 531 MHz/V at slow and 1031 to 1351 MHz/V at fast over the bands (schematic).

The drift bench keeps the corner's process and passives and sets the temperature and supplies itself. At the calibration extreme it searches for the band whose centre lies nearest the target and measures both neighbours. It then places the target half the neighbouring band step plus one search count (0.6%) above and below that centre, and finds the vctrl that reaches it at the other extreme with 1.71 V and 1.89 V supplies. Each point of that curve (vmid +- 0.15 V and +- 0.2 V) starts from its own operating point, because a point reached by a vctrl step is read while the fine currents still settle.

At the crossings the tuning bench runs bands 0, 1, 30 and 31 (bench tuning_ends, run with `signoff sim benches/crossings.toml tuning_ends --corner CROSSING`):

| Crossing | Range | Swing | Overlap over +- 0.2 V | K_vco |
|---|---|---|---|---|
| slow_cold | 1.09 to 2.94 GHz | 0.306 to 0.359 V | 85.1% | 701 to 1010 MHz/V |
| fast_hot | 1.83 to 4.11 GHz | 0.350 to 0.399 V | 78.6% | 607 to 818 MHz/V |
| slow_fast_passives | 1.74 to 3.77 GHz | 0.334 to 0.379 V | 76.4% | 482 to 698 MHz/V |
| fast_slow_passives | 1.15 to 3.13 GHz | 0.346 to 0.396 V | 85.2% | 831 to 993 MHz/V |

The ring start-up run (`benches/ring_start.sp`, band 16, vctrl at vmid, supplies ramped in 2 ns, bias cell included) starts the ring 241 ns after the ramp at slow_cold and 133 ns at fast_hot (before the last change of the band slices), and 189 ns at slow_fast_passives and 164 ns at fast_slow_passives, and ends with 0.32, 0.37, 0.36 and 0.36 V single-ended swing.

The sensitivity bench gave d ln f / d ln I (over the master-derived tail current) of 0.20 in band 0 and 0.05 in band 31 at tt, and 0.19 and 0.05 at slow. d ln f / dx, with x the latch over switching-pair current from the drawn ratios and the measured pin currents, is -1.02 and -0.94 at tt and -0.95 and -0.85 at slow. Current common to both pairs therefore moves the frequency little, most of all in the lower bands.

CPU time a corner, each ngspice run on one thread, from `signoff sim` reruns while other simulations shared the machine (the same tuning run at tt took 283 s and 319 s). The ring slice fault of the second row has since been retired.

| Bench | tt | slow | fast |
|---|---|---|---|
| tuning | 319 s | 362 s | 393 s |
| tuning with the ring slice fault | 299 s | 497 s | 558 s |
| drift | 224 s | 212 s | 166 s |
| supply | 357 s | 390 s | 472 s |

The ring deck (about 1,900 equations) costs about 13 ms a time point and 1 to 2 s for each operating point, which always needs dynamic gmin stepping. The benches therefore change their sources with alter between runs in one deck, read each frequency over one whole period, and take each run's window and time step from the period of the neighbouring band or from a measured one. A run that outgrows its window is rerun alone with a long first estimate. The supply bench spends about 80% of its time in its two 50 ns stepped runs with the pump and filter.

## Quadrature and duty benches

The quadrature bench (`benches/quadrature.py`, row quadrature) and the duty bench (`benches/duty.py`, row duty) run the ring deck of the ring benches: the ring from `$SIGNOFF_NETLIST` with its bias cell, vtoi and four buffers loaded as in the top level. Buffer 0 gives p0 and p180 and buffer 2 gives p90 and p270, each into 40 fF (the serializer's 30 fF input and 10 fF of wire). Buffers 1 and 3 drive the prescaler's input dummy through 8 fF of wire, and iref_buf, iref_ring, fine_main and fine_latch carry the top level's wire estimates. The ring is its extraction, which holds the wiring inside the cell only, so `TOP_ROUTE` in `benches/ring_deck.py` places 10 fF for the route from each ring pin to its buffer on each of the eight ring nodes in both benches. `--route` sets it for a single run.

Both rows are judged at tt over ten mismatch samples for each N. Every run starts from its own operating point and caps the time step at 50 steps a cycle. The operating point comes from a transient of 50 us alone, because gmin and source stepping failed in about four samples of ten and cost up to 7 s, and because ngspice's own fallback transient of 10 us left the ring's filtered bias 10 mV short (its time constant is about 2 us). Where that transient fails, the bench tries the other buffer guesses, a longer and a finer transient and then stepping, and where a deck of several runs still fails it runs them one by one. At tt no run needed more than the buffer guesses.

### Mismatch

For a sample, signoff writes a header that loads the kit's mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and `hbt_typ_mismatch`) and sets `.option seed` to the sample's number. The kit's device subcircuits then draw values for every instance: the emitter area of each npn13G2 (10% sigma whatever its size), the threshold and mobility of each MOS device, the sheet resistance and size of each rppd and the area of each cap_cmim. ngspice restarts from the seed in every run, so all decks of one sample draw the same values as long as they hold the same devices in the same order, and both benches build every deck from one circuit.

Each deck lists the HBT areas, MOS threshold shifts and rppd deviations of all its devices with `show`. The bench stops when a deck's values differ from those of its first deck, or when the header loads a kind of mismatch and all the ring's or buffers' values of that kind are equal. It prints the spread of each group, for example 8.1% of HBT area in the ring and 7.8% in the buffers with seed 1.

With `--mismatch` you keep some kinds (`hbt`, `res`, `mos`, `cap`, comma-separated) and load the nominal sections for the rest, and `--mismatch none` gives the systematic part. Because the draws follow the devices in order, a run with fewer kinds draws other values than the full sample with the same seed. Compare such runs over several seeds, not sample by sample.

### Quadrature bench

The bench places the ring at N x 100 MHz, as the locked loop holds it.

1. Band 16 is run at vmid. The code where the frequency would meet the target is estimated from the nominal ratio of 1.025 between adjacent bands, and once two bands are known by interpolating the logarithm of the frequency. The two codes around the estimate are run until two adjacent bands lie either side of the target, and the band nearer the target at vmid is kept.
2. One more run in that band, 0.1 V from vmid toward the target, and the run at vmid give K_vco, and vctrl is interpolated to the target. The bench stops if vctrl lies more than 0.25 V from vmid.
3. The ring runs at that vctrl for 2 ns plus five periods, and the phases are read over the whole periods after 2.25 ns.

The serializer takes each pair of phases at a differential input, so the bench takes the edges from the pairs. The rising crossings of p0 - p180 and p90 - p270 are the edges of p0 and p90, and their falling crossings are those of p180 and p270. Each spacing of adjacent phases, p270 to the next p0 included, is averaged over the periods and compared with a quarter of the mean period (`measure/phases.py`, `measure/edges.py`). A pair's duty error therefore appears in the spacings, because p180 follows p0 by the pair's high time.

| Figure | Meaning |
|---|---|
| `spacing_error_ps` | largest spacing error of the four phases (row quadrature) |
| `ring_spacing_error_ps` | the same from the ring nodes o0 and o2 ahead of the buffers |
| `single_ended_spacing_error_ps` | the same from each phase's own rising crossing of the middle of its swing |
| `frequency_ghz`, `band`, `vctrl_offset_v` | where the ring was measured |

The log gives each deck's CPU, the four spacing errors and both pairs' duty cycles. The search reads the first period after each operating point, while the HBTs' self-heating still settles, so the settled run lies up to 0.45% above the target (2.008 GHz for N = 20 and 2.401 GHz for N = 24 at tt). The spacing errors scale with the period and move by under 0.03 ps for this. A step limit of 100 a cycle moved the largest error of seed 1 at band 16 by 0.04 ps against 50.

### Duty bench

The duty bench drives the buffers from the ring itself in a short run of the same deck. A stand-in source would need the ring's swing and slew at the corner, which the bench would have to simulate anyway because benches share no results, and it would leave out the ring's own duty error. That error is a large part of the figure. At N = 20 the ring's stage 0 reads 50.71% and p0 50.94% with seed 1, and 49.50% and 48.90% with seed 4. One run of band 16 at vmid and the nominal ratio of 1.025 a band give the band expected nearest N x 100 MHz. That band runs at vmid for 1 ns plus four periods, and the duty cycles are read over the whole periods after 1.25 ns. Where the run lies more than one and a half nominal steps from the target, a better band is interpolated from the two runs and run once more. This happens at fast, whose upper bands step about twice as wide, and did not happen at tt. The bench skips the quadrature bench's search and vctrl run to stay near 10 s of CPU a run. It therefore lands up to a band step from the target (1.955 to 2.008 GHz for N = 20 and 2.398 to 2.456 GHz for N = 24 at tt). A pair's duty cycle hardly depends on where the ring lies within that step, and it settles within the first period after the kick (50.90% in the first period and 50.88% in the tenth with seed 1 in band 16).

| Figure | Meaning |
|---|---|
| `duty_pct` | duty cycle of p0 against p180 or of p90 against p270, whichever lies further from 50% (row duty); p180 and p270 lie as far on the other side |
| `single_ended_duty_pct` | duty cycle of each phase at the middle of its own swing, the one furthest from 50% |
| `frequency_ghz`, `band` | where the ring was measured |

Each phase taken alone at the middle of its own swing reads 1.0% to 1.2% high without mismatch, while each pair reads 50.00%. That offset is common to both outputs of a buffer, so a differential input does not see it. A serializer input that compared one phase with a fixed level would see the single-ended figures.

### Running them

You run a row at tt with

```
signoff sim signoff/smira.toml quadrature --corner tt --out build/FOLDER
```

and one N with `--at ndiv=20`. signoff runs the row's ten samples, and with `--samples` no fewer than two. For a single run, or a breakdown by kind of mismatch, call the bench on a sample's folder:

```
python3 benches/quadrature.py --header DIR/header.spice --netlist DIR/cells.spice --dir build/FOLDER --ndiv 20 --mismatch hbt
```

### Quadrature and duty runs

All figures come from the schematics of the ring, vtoi, bias and cmlbuf, with the ring's own wire estimates and no top-level route, at tt. The rows are from `signoff sim signoff/smira.toml quadrature --corner tt -j 2 --out build/quad/quadrature_tt` and the same for duty, the systematic parts from `--mismatch none` on the header of sample 1.

| Row, N | Without mismatch | Ten samples | Samples outside | CPU a run |
|---|---|---|---|---|
| quadrature, 20 | 0.015 ps | 1.57 to 5.80 ps (sigma 1.29 ps) | 1, 4 and 6 (3.72, 5.80, 3.39 ps) | 16 to 25 s |
| quadrature, 24 | 0.044 ps | 1.21 to 5.26 ps (sigma 1.24 ps) | 1 and 4 (3.36, 5.26 ps) | 16 to 32 s |
| duty, 20 | 50.002% | 48.90 to 50.94% | none | 7.5 to 11.4 s |
| duty, 24 | 49.996% | 48.76 to 50.86% | none | 8.2 to 13.6 s |

The quadrature row misses in five runs of twenty, and it stands in `signoff/pending`. The systematic part is under 0.05 ps, because every stage carries the same load. The random part comes mostly from the pair p0 and p180, whose duty error is the largest spacing error in the worst samples (48.89% at sample 4 with N = 20 gives 5.80 ps). The ring's own nodes read 1.27 to 4.12 ps with N = 20, so the ring and the buffers both add to it. The table below splits it by kind of mismatch, each kind alone over seeds 1 to 10 at N = 20 (`benches/quadrature.py --mismatch KIND` on the headers of samples 1 to 10 of the row run).

| Mismatch kept | Largest spacing error | RMS over the seeds | Over 3 ps |
|---|---|---|---|
| HBT | 1.28 to 5.60 ps | 2.94 ps | 4 of 10 |
| rppd | 0.30 to 1.95 ps | 1.12 ps | none |
| MOS | 0.02 to 0.38 ps | 0.21 ps | none |

The kit's 10% sigma of emitter area on the single-emitter HBTs of the ring stages and of the buffers' input pair sets the figure. The rppd loads add about a third as much. Outside the rows, two samples at slow with N = 24 read 3.04 and 4.77 ps and duty cycles of 48.99 and 51.15%, and two at fast with N = 20 read 1.51 and 2.83 ps and 49.57 and 50.86% (schematic). There the search and the operating points cost 67 to 132 s of CPU a quadrature run.

The quadrature row took 390 s of CPU over its twenty runs and the duty row 185 s, each ngspice run on one thread with two runs at a time.

## Loop filter

The filter is R1 (rppd) in series with C1, with C2 across both (cap_cmim). It is sized for an open-loop crossover f_c of 1.35 MHz, with the zero at a fifth and the pole at five times the crossover, and holds that crossover while I_cp x K_vco / N equals the design gain:

```
C1 + C2 = 5 I_cp K_vco / (N (2 pi f_c)^2)
R1 = 5 / (2 pi f_c C1)
```

The design gain is one constant in `model/loop.py`, which the logic's trim, the benches and the tests share. With the five-bit trim (15 uA x 1.097^k, codes 0 to 20) it is 1330 uA MHz/V. At tt the filter is R1 = 6.62 kohm, C1 = 88.4 pF and C2 = 3.69 pF (model bench, CI run). The four-bit trim before it (25 uA x 1.097^k, codes 0 to 15) had a design gain of 1754 uA MHz/V and R1 = 5.06 kohm, C1 = 116.6 pF and C2 = 4.87 pF.

For that filter the pump current that restores the design gain, 1754 N / K_vco, was as below in the bands that serve 2.0 and 2.4 GHz, with the tuning bench's gains at vmid, before the last change of the band slices. On the later ring, band 7 at slow ran at 471 MHz/V and needed 89.4 uA, still inside the trim.

| Corner | N = 20 | N = 24 |
|---|---|---|
| tt | 40.7 uA (band 24, 862 MHz/V) | 49.9 uA (band 17, 843 MHz/V) |
| slow | 68.8 uA (band 16, 510 MHz/V) | 86.4 uA (band 7, 487 MHz/V) |
| fast | 25.6 uA (band 31, 1369 MHz/V) | 32.5 uA (band 25, 1296 MHz/V) |

That design gain was the geometric centre of the span in the pump's 25 to 100 uA. With the first filter (10 kohm, 58.9 pF, 2.5 pF, designed for 886 uA MHz/V) the span fell to 12.9 uA at fast, and the logic raised cal_fail at tt with N = 20 and at fast.
