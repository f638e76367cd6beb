# Smira

Smira is a clock IP for IHP SG13G2. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 20 to 24 and delivers four quadrature CML phases at 2.0 to 2.4 GHz, the transmit clock of a quarter-rate forwarded-clock serializer. The oscillator is a four-stage differential HBT ring whose stages switch fully. Its frequency is set by how each stage's tail current is shared between the switching pair and a cross-coupled latch pair on the same loads: 32 bands are chosen by slices that steer part of a constant stage current from the switching pair to the latch pair, and the fine control comes from a vctrl-to-current cell (vtoi) whose currents are mirrored into every stage.

```
 ref_in --50R--> refbuf --ref--+--> pfd --up,dn--> cp --vctrl--+--> vtoi --fine--> ring --o0..o3 (8 nodes)
                               |     ^   |          ^           |                   ^  |
                               |     fb  phase_ok   |    lpf <--+            bias --+  +--> cmlbuf0 --> p0, p180
                               v     |   v          |                                  +--> cmlbuf2 --> p90, p270
 reg, rst_n ---------------> logic --+---+-- trim, force                               +--> cmlbuf3 --> dummy load
                              |  ^   |                                                 +--> cmlbuf1 --> prescaler /4/5
                              |  +---|------ count[11:0] ---- counter (TSPC) <-- out ---------------------+  ^
                              +------+-- band, precharge, cal, gate, swallow --> ring, counter      mc ----+
```

Every analog block is a transistor-level SPICE subcircuit on the PDK's devices, one block a file under `circuits/`, with the reason for each size beside the device. `circuits/smira.spice` wires them with the calibration logic, which is SystemVerilog under `logic/` co-simulated through d_cosim with Verilator. The logic guide (`doc/logic.md`) gives its sequence, registers and ports.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or the extraction. Nothing is drawn yet, so no figure comes from an extraction. "Rerun" means `signoff sim signoff/smira.toml BENCH` on this version, one bench at one corner. The figures of the last clean-clone CI run are given under "Getting started".

| Figure | Value | Run | Source |
|---|---|---|---|
| Output range (tt, slow, fast) | 1.43 to 3.48, 1.24 to 2.80, 1.65 to 4.32 GHz | tuning bench, rerun | schematic |
| Smallest band overlap over vmid +- 0.25 V (tt, slow, fast) | 79.3%, 71.8%, 83.1% | tuning bench, rerun | schematic |
| Smallest band overlap over vmid +- 0.2 V (tt, slow, fast) | 76.5%, 69.7%, 80.8% | tuning bench, rerun | schematic |
| Smallest single-ended ring swing over all bands (tt, slow, fast) | 0.337, 0.329, 0.351 V | tuning bench, rerun | schematic |
| K_vco over vmid +- 0.2 V over the bands (tt, slow, fast) | 665 to 901, 396 to 531, 1031 to 1351 MHz/V | tuning bench, rerun | schematic |
| Largest vctrl excursion that holds codes from one temperature extreme at the other (tt, slow, fast) | 0.108, 0.168, 0.086 V | drift bench, CI run | schematic |
| Peak phase error after a 5% supply step, and lol (tt, slow, fast) | 86.3, 232.5, 112.2 ps, lol low | supply bench, CI run | ring, vtoi, bias, pump and filter on transistors, loop in the model |
| Static phase offset of detector and pump, codes 0 and 15 at vmid and vmid +- 0.2 V (tt, slow, fast) | 4.9, 6.6, 4.4 ps | pump bench, rerun | schematic |
| Bandwidth, phase margin and lock time after calibration (N = 20 / 24 at tt, slow, fast) | 2.15 / 2.23 MHz, 64.6 / 64.4 deg at tt; 2.15 / 2.22 MHz, 64.1 / 63.9 deg at slow; 2.39 / 2.23 MHz, 64.3 / 64.3 deg at fast; lock in 13.37 us at every point | model bench, CI run | model fitted to schematic runs, with the logic in d_cosim |
| Logic bench | 0 of 55 cases failed | `signoff sim signoff/smira.toml logic` | testbench in Icarus, and the behavioural loop with the logic in d_cosim |
| Unknown outputs after reset | 0 | reset test, CI run | logic in Icarus |
| Lock bench figures at tt, slow and fast (N = 20 / 24) | settling error 25.9 / 24.7 ps at tt, 27.4 / 26.6 ps at slow, 40.7 / 28.3 ps at fast; count 0, first correction right at all six points; step error 5.6 / 4.7%, 4.7 / 4.0%, 7.1 / 6.4%, half reached in 8 or 9 cycles; power 22.7 mW at tt N = 24 | lock bench, CI run, logic in the transistor deck | settling run: model of the ring and divider with transistor refbuf, detector, pump, filter and bias; transistor run: schematic with the logic in d_cosim; agreement: schematic and model |
| Divider count errors, 1.93 to 2.48 GHz, S = 0 and 4 | 0 of 16 periods wrong and both gated counts right at tt, slow, fast and the four crossings | divider bench | schematic |
| Prescaler and buffer power at tt, 2.48 GHz, S = 4 | prescaler 4.79 mW, each cmlbuf 2.03 mW, counter 0.06 mW | divider bench at tt | schematic |
| Jitter, spur, quadrature, duty | not measured yet | listed in `signoff/pending` | |

The crossing runs are in `doc/crossings.md`. Only `SIGNOFF PASS` from the sign-off tool signs the design off. The current verdict is `SIGNOFF OPEN`: every row, cell and fault that is not met or not built stands in `signoff/pending` with its reason, and CI prints that list.

## Getting started

The project needs the sign-off command `signoff` (the project's sign-off tool, on the machine's PATH), ngspice 45, OpenVAF, Verilator, Icarus Verilog, g++ and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` by the Makefile, and `make logic` (part of `make all`) builds the logic's d_cosim libraries into `build/logic/` with ngspice's vlnggen script.

Run the closed loop at the typical corner and print its figures:

```
make lock
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`bash .ci/run` installs the system packages it needs, checks for the tools above and then runs `make check`.

CI runs every bench at every corner, each ngspice run on one thread, and its CPU time is set by the benches below (CPU seconds as each bench printed them in the CI run and the reruns, summed over its corners and values of N). Four planted faults (`tests/faults/`) rerun their rows at every corner: C1 a decade low (phase margin row), a swapped pump (offset row), the band-3 slice pair with its gates swapped (band overlap row) and a band search that steps the wrong way (logic bench). A run of `bash .ci/run` on a clean clone of this version with an empty HOME and 8 cores took 1,953 s (33 minutes) and 10,551 s of CPU (user 10,484 s, system 67 s, from `time`), under the 12,000 s that CI is held to, and ended SIGNOFF OPEN with every row met except those in `signoff/pending` and all four faults caught. In that run the six lock points took 855 to 1,328 s of CPU each (6,115 s in all).

| Bench | CPU, all corners |
|---|---|
| lock (6 points) | 6,036 s (755 to 1,414 s a point) |
| model (6 runs) and its fault (6 more) | 614 s for the six clean runs (87 to 137 s a run); the faulty runs were not timed on their own |
| tuning and its fault, drift, supply (3 corners each) | not timed on their own in the CI run; in reruns of this version on a lightly loaded machine tuning took 140 s and its fault 156 s at fast, drift 70 s and supply 116 s at tt |
| pump and its fault | not timed on their own in the CI run; 106 to 110 s a corner and 118 s faulty at tt in reruns of this version |
| logic and its fault | about 1,160 s in an earlier CI run |

Other targets:

| Target | What it does |
|---|---|
| `make tuning` | tuning bench at tt: every band at vmid +- 0.2 V and vmid +- 0.25 V |
| `make model-lock` | behavioural loop alone, N = 20 and 24 |
| `make bench BENCH=model CORNER=slow` | model bench at one corner, both values of N |
| `make bench BENCH=cp CORNER=slow` | one block testbench (cp, pfd, cmlbuf, prescaler, counter, divider, ring_start, drift, sensitivity) at one corner |
| `make logic` | the logic's Verilator libraries for d_cosim and the include that names them |
| `make divider` | divider bench at tt, slow and fast, about 15 minutes a corner |
| `make crossings` | cmlbuf, prescaler, counter and divider benches at the four crossing corners of `benches/crossings.toml` |
| `make swing` | the prescaler swing bench at tt, slow, fast and the four crossings (about 300 to 400 s of CPU a corner, not in CI) |
| `make test` | pytest only |

## Closed-loop bench

The lock bench (`benches/loop.py lock`) uses the two-run form, because the whole transistor deck costs about 3.3 s of CPU a nanosecond at tt (5 to 12 s on a loaded machine) and settling from a 0.5 ns phase error takes about 1.5 us. It simulates everything it reports at its own corner, and it refuses a header that loads no corner or a netlist without the blocks on transistors (the sign-off tool's kind models does not check this). A run goes through these steps:

1. The band is chosen from ring runs (ring, vtoi, bias and four loaded buffers) at vmid, as the band whose frequency lies nearest N x 100 MHz. The search runs bands 0 and 31 and then narrows the bracket by interpolating the logarithm of the frequency in the code, because the bands step by a near-constant ratio, which takes five ring runs at tt with N = 24. Two more runs at vmid plus and minus 0.1 V give K_vco, and the trim is the code whose current lies nearest 1754 uA MHz/V x N / K_vco. The presets therefore follow the ring without a table.
2. The pump current at that trim and the filter's R1, C1 and C2 are measured with the model's block routines (`model/fit.py`), and the idle operating point of refbuf, pfd, cp, lpf and bias is taken at the start vctrl.
3. The settling run places transistor refbuf, pfd, cp, lpf and bias around the Verilog-A ring and divider (`model/vco.va`) with the fitted f0 and K_vco. It starts from its own operating point, with the idle blocks' voltages as the guess and vctrl held at the value that gives N x 100 MHz. The reference reaches the detector through the refbuf, and the model's divider output through the kit buffer that drives fb on the chip (sg13g2_buf_2), each with the top level's 15 fF wire. The first divider edge is 0.3 ns after the reference edge at the sources (about 0.22 to 0.23 ns at the detector), and the run lasts 1 us. Starting with fb late keeps the reading on the safe side, because the slow tail of the response then passes beyond the settled error, toward fb early, where every corner's static offset lies. `phase_error_ps` is the largest error over its last ten reference cycles. The run also gives the state in lock that the transistor run starts from: vctrl, vc1 and the pump's bias, cascode, dump line and replica nodes, taken 9 ns before a reference edge. The transistor run lets them go 1.5 to 8.5 ns before its first pulse (8.3 to 8.5 ns at tt and fast, 5.0 and 1.5 ns at slow with N = 24 and 20).
4. The whole transistor deck is the top level `smira` of `circuits/smira.spice`, with the calibration logic in d_cosim. The bench drives only ref_in, rst_n and the register port, and sets the codes in manual mode as the logic guide describes: rst_n rises at 0.2 ns, and the third, fourth and fifth reference edges write BAND, TRIM and CTRL (manual set, N). These configuration edges come 1 ns apart rather than 10 ns, because the logic in d_cosim has no timing of its own. A sixth edge follows 15 ns after the writes at every point, because the ring's level shifter releases a band bit of the reset band 16 slowly (about 10 ns at slow), and because a divider edge just before the last write can leave the detector in reset at that write's edge.
5. The logic starts with its reset codes (band 0, trim 0, pump off), and the pump's bias needs about 50 ns to recover from even a few nanoseconds off. The deck therefore starts from an operating point in which bench conductances hold the filter (vctrl, vc1), the pump's nodes of step 3, its reference current and the ring's filtered bias line at their lock values, and .ic holds the other nodes that the block runs know (the ring deck's operating point in the chosen band at the settled vctrl and the idle detector and reference path). The .ic nodes are released at the start and the ring is kicked. The configuration edges leave the detector's up flop set, so the conductances stay on until 1 ns after a divider edge has cleared the detector after the last configuration edge, and no sooner than 8 ns after the writes. The bench checks that the detector is idle and the pump enabled at that moment, and that the logic drives the written band and trim at the step. At the next divider edge the reference is placed 0.5 ns after it at the source (about 0.66 ns at the detector, with fb early), so the run starts in lock with a phase step.
6. The run goes on cycle by cycle, measuring the error in ngspice, until the error has fallen to half of the step, one cycle more and at least eleven cycles, at most twenty. The log lists the error, phase_ok, the logic's lock flag, vctrl and the ring cycle count of every cycle. The lock flag stays low in a run this short, because the logic raises it after 64 cycles with phase_ok. The run gives `count_errors` (divider periods after the last configuration edge whose ring cycle count is not N), `wrong_sign` (1 when vctrl before the second pulse has moved the wrong way from its value before the first) and `power_mw` (both supplies over the last ten cycles, all four phases loaded with 30 fF).
7. The model (`model/loop.sp`) is started from the transistors' vctrl and vc1 at the step and their measured step, with K_vco from step 1, f0 moved to the ring frequency measured in place (over the two cycles after the step's divider edge, less K_vco times the loop's own change of vctrl), and the pump current and filter from step 2. `step_error_pct` is the largest difference between the model's and the transistors' phase error over the transistor run, as a share of the step.

Every printed figure names its run in the bench's log. The bench fails when a simulation fails, when the settling run starts less than 0.1 ns off, when the transistor run starts less than 0.5 ns off, or when the configuration, the release or the codes are not as described. A transistor run whose error has not fallen to half by its end says so in the log.

Note that the whole deck still starts from an operating point found by dynamic gmin stepping, so the start from a known state under uic is not met. The deck sets rshunt (a resistor from every node to ground) to 1 Tohm, and to 100 Gohm and then 10 Gohm where the operating point fails, which draws under 0.1 nA from vctrl. Without it the operating point failed at slow with N = 24, and slow with N = 20 needed 100 Gohm. A start under uic was built twice and dropped, because ngspice starts every device's internal nodes at zero under uic and ignores an .ic on them, so the held nodes lose their charge to the devices at the first step, and the bias cell then takes 0.35 us or more to come up (the design notes give the figures).

Results of `signoff sim signoff/smira.toml lock --corner CORNER --at ndiv=N --out build/lock_CORNER_N` on the bench as committed, with the logic in the deck, each ngspice run on one thread while the machine's eight cores were busy. These runs came before the last circuit changes (the pump's balanced steering nodes, the ring's wider upper switching-pair slices, the prescaler's replica vref) and before the settling run fed fb through the chip's buffer and every point took a sixth configuration edge; the Results table gives the CI run on this version. phase_error_ps comes from the settling run, count_errors, wrong_sign and power_mw from the whole transistor deck, and step_error_pct from the transistor deck against the model. Every point's writes reached the logic, which drove the written band and trim at the step, and every point ran 11 cycles with the 1 Tohm node shunt. phase_ok rose once the error came inside the detector's lock window (from the first cycle at slow, the third at tt, the sixth at fast with N = 24 and the seventh at fast with N = 20) and stayed high. The lock flag stayed low, as the run is shorter than 64 cycles.

| Point | Band, trim | phase_error_ps | count_errors | wrong_sign | power_mw | step_error_pct (half at cycle) | Ring in place | CPU: ring and blocks, settling, transistors, total |
|---|---|---|---|---|---|---|---|---|
| tt, N = 20 | 24, 5 | 30.3 | 0 | 0 | 22.45 | 4.2 (8) | 1.9989 GHz | 26, 152, 530, 708 s |
| tt, N = 24 | 17, 7 | 29.5 | 0 | 0 | 22.48 | 3.7 (8) | 2.3985 GHz | 29, 157, 587, 774 s |
| slow, N = 20 | 16, 11 | 24.2 | 0 | 0 | 19.14 | 4.6 (9) | 1.9980 GHz | 35, 150, 428, 613 s |
| slow, N = 24 | 7, 13 | 25.0 | 0 | 0 | 19.17 | 3.8 (8) | 2.3974 GHz | 35, 152, 545, 732 s |
| fast, N = 20 | 31, 0 | 39.0 | 0 | 0 | 26.66 | 4.5 (8) | 1.9991 GHz | 29, 160, 613, 802 s |
| fast, N = 24 | 25, 3 | 30.3 | 0 | 0 | 26.66 | 3.9 (7) | 2.3972 GHz | 40, 158, 805, 1,003 s |

The ring runs of step 1 limit the time step to 1/(N x 100 MHz x 50), as the transistor run does, because with trap integration the ring runs faster as the step grows. At fast in band 31, with vctrl held by a source, both the ring deck and the whole deck read 2.011 GHz with a 10 ps limit and 2.000 GHz with 5 ps, and a ring deck with 1.25 ps read 1.997 GHz. With the ring runs at 5 ps and the transistor run at 10 ps, the whole deck's ring ran 0.5% fast against the settling run at fast with N = 20, and its error had not fallen to half after twenty cycles. No lock figure depends on the absolute error, because the bench reads phases and the model takes the ring's frequency measured in place. The settling error is still moving at the end of the 1 us run, because the loop's slow tail has a time constant near R1 x C1 (about 470 ns), so the readings are larger than the settled error would be. The pump's current spikes at the edges of each pulse move vctrl by about 1.8 mV across C2 within the pulse, which the pump bench, with vctrl held by a source, does not see. At fast with N = 20 they move the loop's zero-charge point by about 30 ps against the pump bench (design notes).

A point costs 610 to 1,000 s of CPU on a loaded machine: 26 to 40 s for the ring and blocks, 150 to 160 s for the settling run and 430 to 805 s for the transistor run, which spends 15 to 27 ns before the step and ends once the error has halved.

Use `make lock` to run the bench at tt. `doc/plots.py --lock LABEL=settle.raw --step LABEL=step.csv` draws `doc/lock.png` from a run's folder.

## Model bench

The model bench (`benches/model_bench.py`, bench `model`) fits the behavioural loop to transistor runs at its own corner, runs the cold start from reset release through the real logic, and prints the loop's bandwidth, phase margin and lock time. Run it at one corner and N with:

```
signoff sim signoff/smira.toml model --corner slow --at ndiv=24
```

Every figure comes from decks that the bench builds from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and simulates itself. It refuses a header whose `.temp` is not the corner's or that loads no corner library, and a netlist that lacks one of the blocks or the kit's HBT, MOS, rppd and cap_cmim devices. The measurements live in `model/fit.py`, which the lock bench imports for its model side.

| Measurement | Circuit and run | Function in `model/fit.py` |
|---|---|---|
| ring frequency against vctrl | the ring bench's deck (`benches/ring_deck.py`: ring, vtoi, bias, four loaded buffers), an operating point at each offset and a second point 0.05 V further, in the bands that the logic's search visits | `search_table()` |
| pump current of the trim code that the logic should choose and the codes either side | cp with the filter and the bias cell, vctrl held by a source at vmid, vmid plus or minus 0.125 V and vmid plus or minus 0.25 V, up and down separately | `pump_currents()` |
| R1, C1 and C2 | circuits/lpf.spice driven by 1 V AC at 1.35 MHz, checked at 0.3 and 4 MHz | `filter_values()` |
| detector gain, static offset, reset width, delay | two refbufs fed through 50 ohm with 150 ps edges, pfd, and cp into vctrl held by a source, at the trim and lock point that the logic should choose | `detector_timing()` |

The ring's runs follow the logic's band search, because a run of the ring deck costs 3 to 8 s of CPU and most bands are never used. The bench starts with band 16 at vmid and vmid + 0.05 V and takes each search step as the logic does, keeping the bit when the count of a 32-cycle window at /4 (f x 80 ns) exceeds 8 x N. A count within 2 of that boundary can go either way in the logic, whose count carries its fraction and up to half a count of sampling jitter, so the bench then follows both ways. Each search step is one deck with the bands that the step needs. A search visits five bands, more where steps are followed both ways, and band 0 when every step counted slow (five to nine bands at tt, slow and fast). The bands that the logic can end in (the last band counted fast and the next slower one, on every path followed) are also run at vmid plus or minus 0.2 and 0.25 V. The pump is run at the trim that the nominal law gives over the gain count in the nearer of those bands and at the codes either side, because the logic's trim lies within 0.6 of a code of that law.

The cold start's table gives every band that was not run a flat entry at a frequency interpolated from its neighbours, which the band lines pass through only for the few tens of ps of a bit's edge, and the trim codes that were not run the nearest code's current scaled by the nominal step of 1.097. The bench fails if, from reset release on, the logic holds for 2 ns or more a band that was not run, a band run near vmid alone while vctrl lies more than 5 mV outside its points, or a trim code that was not run while the pump is enabled.

The detector run holds the feedback edge level with the reference for six cycles while the pump's bias nodes settle from the operating point, then places it 30 ps early, 30 ps late and level again, one cycle each. The net charge into vctrl in each of these cycles (from 2 ns before its reference edge to 2 ns before the next) gives the gain, the current per second of skew that the linear loop sees, and the offset, where the straight line through the four charges crosses zero. The run fails when the two level cycles differ by more than 4 ps of skew (pump not settled), when the slopes below and above the centre differ by more than 25% (the charge is not straight over the skews run), or when the charge does not grow as feedback comes later. When the offset lies outside the skews run, a second run is centred on it. The bench fails when the gain differs from the pump's own mean current at that trim and vctrl by more than 25%.

The deck sets chgtol=1e-16 with a 100 ps step limit. The kit cells' inner nodes hold a few fC, below the default chgtol of 10 fC, so without it the time step ignores their edges, and at fast with trim 8 the pulse widths moved by about 28 ps and the gain from 58 to 78 uA between a 5 ps and a 40 ps step limit (skews of 0 and -30 ps). With chgtol=1e-16 the gain and offset of a run with 25 ps skews agreed with a 10 ps run at chgtol=1e-17 within 2% and 0.1 ps at tt (48.4 uA and -5.5 ps at trim 8), and a 250 ps limit failed the straightness check at fast.

The cold start (`model/coldstart.py`) then runs the behavioural loop with the logic in d_cosim, from reset release to 0.3 us after the lock flag. `lock_time_us` comes from it. If the logic's trim differs from the detector run's, or its lock point lies more than 50 mV from it, the detector is run again there. For the band and trim that it chose, the bench fits a parabola through that band's points to find the lock point and K_vco there, and computes the closed-loop -3 dB bandwidth and phase margin of the linear loop (`model/loop.py`) with the detector's gain as the pump current, the measured R1, C1 and C2, the half-period sampling delay and the detector's delay. It also prints the mean of the up and down currents of that trim at the lock point (`icp_ua`), which the cold start uses.

| Corner, N | Band, trim | K_vco (MHz/V) | Pump current, detector gain (uA) | R1 (kohm), C1, C2 (pF) | Reset width, offset (ps) | Bandwidth (MHz) | Phase margin (deg) | Lock time (us) |
|---|---|---|---|---|---|---|---|---|
| tt, 20 | 24, 5 | 822 | 42.4, 42.5 | 5.02, 116.5, 4.89 | 410, -5.5 | 2.05 | 64.7 | 13.37 |
| tt, 24 | 17, 7 | 801 | 50.3, 51.1 | 5.02, 116.5, 4.89 | 411, -5.6 | 2.00 | 64.7 | 13.37 |
| slow, 20 | 16, 11 | 467 | 64.1, 64.8 | 5.63, 128.2, 5.38 | 586, -10.6 | 2.00 | 64.5 | 13.37 |
| slow, 24 | 7, 14 | 438 | 85.0, 86.3 | 5.63, 128.2, 5.38 | 589, -11.3 | 2.09 | 64.2 | 13.37 |
| fast, 20 | 31, 1 | 1302 | 33.2, 32.7 | 4.48, 104.9, 4.40 | 301, -4.6 | 2.23 | 64.3 | 13.37 |
| fast, 24 | 25, 3 | 1243 | 39.1, 38.7 | 4.48, 104.9, 4.40 | 301, -3.8 | 2.10 | 64.3 | 13.37 |

All figures above come from the model fitted to schematic runs at that corner (`signoff sim signoff/smira.toml model --corner CORNER --at ndiv=N` on this version, with the pump that steers at its cascode drains). The detector's gain lies within 1.6% of the pump's current at every point. With the earlier pump, which steered at its cascode sources, the gain fell up to 21% below the current at fast and the bandwidth read 1.65 to 1.99 MHz.

CPU time of one run was 92 s (N = 20) and 83 s (N = 24) at tt, 94 and 107 s at slow (the second ran the detector again at the logic's trim 14, because the nominal law gave 13.4 there) and 89 and 93 s at fast (`cpu_s` in the bench's log), on a machine that other simulations shared but less loaded than in CI. The ring's runs take 28 to 39 s of it, the pump 4 to 10 s, one detector run about 25 s and the cold start 17 to 19 s. In the same conditions the bench that ran all 32 bands and every trim code took 193 s at fast with N = 20 (ring 126 s, pump 23 s).

With C1 a decade low (`tests/faults/c1_decade_low.patch` on a copy, fast, N = 20, with the earlier pump) the bench measured C1 = 10.60 pF, a phase margin of 15.6 degrees and a bandwidth of 2.86 MHz, and the cold start raised cal_fail without lock. At the other five points the phase margin was 17.8 and 17.9 degrees at tt, 20.3 and 20.8 degrees at slow and 15.3 degrees at fast with N = 24, with cal_fail and no lock at every point. A faulty run took 106 to 133 s of CPU, 45 to 55 s of it in the cold start, which runs on to the watchdog.

A planted fault, `tests/faults/c1_decade_low.patch`, draws every C1 plate a tenth as long, and the fault entry expects the phase margin row to fail.

## Divider bench

The divider bench (`benches/divider.sp`) runs cmlbuf, prescaler and counter on transistors, with their reference currents from the bias block. A ring-stage stand-in drives the buffer: 600 ohm loads switched by 0.5 mA, which gives the 0.3 V single-ended swing that is the least a ring stage may have, with edges of 15% of a period. It runs eight cases, at 1.93, 2.07, 2.32 and 2.48 GHz (the ends of the bands that serve N = 20 and N = 24, plus or minus 3.5%) with S = 0 and S = 4, and counts the input cycles in two divider periods of each. It then runs the counter in cal mode at 2.48 GHz with S = 4 and reads the ripple counter before and after two 40 ns gates.

| Figure | Meaning |
|---|---|
| `count_errors` | divider periods, of 16, whose input-cycle count is not 20 + S |
| `gate_errors` | gated counts that differ from 40 ns x f_in / 4 by one or more, plus 1 if mc rises in cal mode |
| `mc_margin_mv` | how far mcb falls below vref at 2.48 GHz with S = 4 |
| `prescaler_mw`, `cmlbuf_mw`, `counter_mw` | power of each block in the same case |

A measure that finds no divider edge voids the run, so a stopped divider fails the bench. Run it at one corner with `make bench BENCH=divider CORNER=slow`, at tt, slow and fast with `make divider`, and at the crossings of the specification's ranges with `make crossings`. It takes 800 to 950 s of CPU a corner, so CI does not run it.

Results on the schematics (`signoff sim CONFIG divider --corner CORNER`):

| Corner | count_errors | gate_errors | Gated counts (expected 24.8) | mc_margin_mv | CPU |
|---|---|---|---|---|---|
| tt | 0 | 0 | 24 and 25 | 238 | 878 s |
| slow | 0 | 0 | 25 and 25 | 237 | 822 s |
| fast | 0 | 0 | 25 and 25 | 226 | 905 s |

The tt and slow runs used this bench and prescaler as committed. The fast run came before the bench fed its buffer from iref_buf, when the buffer's reference came from the bias block's vtoi output, and its buffer drew 1.00 mA (1.13 mA at tt with the committed bench). The crossings are in `doc/crossings.md`, where the divider bench gives the same counts at all four.

## Ring benches

The ring's master current is a bandgap current (a PTAT core and a VBE/R core, summed) across the bias cell's rppd resistors, so the stage current times the rppd load, which is the swing, holds over process and temperature. The band slices steer current between the switching and latch pairs. The two upper switching-pair slices are one finger in eight wider than their latch halves, so the lower bands, whose stages switch only about 86% of I x R because the latch current is small, run up to 3% more stage current and keep their swing at slow process, -40 C and 1.71 V. The fine currents from vtoi carry most of the remaining temperature correction: their reference falls by half from -40 to 125 C, which lowers the latch share when hot. The ring's own reference leans PTAT and rises about 16% over the range, which holds the swing while the fine currents fall and speeds the upper bands when hot.

Three command benches run the ring with its bias cell, vtoi and four loaded buffers. Each refuses a header that loads no corner and a ring with no HBT stages, and exits non-zero when ngspice fails or a point does not oscillate.

| Bench | What it runs | Figures |
|---|---|---|
| tuning | every band at vmid +- 0.2 V and vmid +- 0.25 V | f_low_ghz, f_high_ghz, overlap_pct (+- 0.25 V), overlap_0p2_pct (+- 0.2 V), swing_min_v, swing_max_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v |
| drift | the bands that serve 2.0 and 2.4 GHz, searched at one temperature extreme, then held at the other extreme at 1.71 and 1.89 V | drift_excursion_v |
| sensitivity | bands 0 and 31 at vmid, with the ring's reference moved by +-4% and vctrl by +-0.05 V | dlnf_dlni_b0, dlnf_dx_b0, dlnf_dlni_b31, dlnf_dx_b31 (run by hand) |

Every +-0.2 V point of the tuning bench starts from its own operating point, and the +-0.25 V point follows in the same run by a 0.05 V step. Each frequency is read over the first whole period that begins 0.25 ns after the 100 ps kick that starts the ring, or 0.4 ns after the step. The fine currents still settle after the step, with a time constant of about 1.2 ns, so the +-0.25 V point reads up to 1.7% nearer vmid than it is. Band 31 at vmid - 0.25 V at tt read 1.419 GHz, against 1.399 GHz from its own operating point and 1.398 GHz once settled after the step (124 time points a cycle). The range and the wide overlap therefore read small. The first period after the operating point still runs up to 0.4% slow, because the HBTs' self-heating settles over about 5 ns. K_vco is taken over vmid +- 0.2 V, the two points the gain count uses.

The drift bench keeps the corner's process and passives and sets the temperature and supplies itself. At the calibration extreme it searches for the band whose centre lies nearest the target and measures both neighbours. It then places the target half the neighbouring band step plus one search count (0.6%) above and below that centre, and finds the vctrl that reaches it at the other extreme with 1.71 V and 1.89 V supplies. Each point of that curve (vmid +- 0.15 V and +- 0.2 V) starts from its own operating point, because a point reached by a vctrl step is read while the fine currents still settle and would make an excursion beyond 0.15 V read too large.

At the crossings of the specification's ranges the tuning bench runs bands 0, 1, 30 and 31 (bench tuning_ends in `benches/crossings.toml`, run by hand with `signoff sim benches/crossings.toml tuning_ends --corner CORNER`):

| Crossing | Range | Swing | Overlap over +- 0.2 V | K_vco |
|---|---|---|---|---|
| slow_cold | 1.09 to 2.94 GHz | 0.306 to 0.359 V | 85.1% | 701 to 1010 MHz/V |
| fast_hot | 1.83 to 4.11 GHz | 0.350 to 0.399 V | 78.6% | 607 to 818 MHz/V |
| slow_fast_passives | 1.74 to 3.77 GHz | 0.334 to 0.379 V | 76.4% | 482 to 698 MHz/V |
| fast_slow_passives | 1.15 to 3.13 GHz | 0.346 to 0.396 V | 85.2% | 831 to 993 MHz/V |

The ring start-up run (`benches/ring_start.sp`, band 16, vctrl at vmid, supplies ramped in 2 ns, bias cell included) starts the ring 241 ns after the ramp at slow_cold and 133 ns at fast_hot (before the last change of the band slices), and 189 ns at slow_fast_passives and 164 ns at fast_slow_passives, and ends with 0.32, 0.37, 0.36 and 0.36 V single-ended swing.

The sensitivity bench gave d ln f / d ln I (over the master-derived tail current) of 0.20 in band 0 and 0.05 in band 31 at tt, and 0.19 and 0.05 at slow. d ln f / dx, with x the latch over switching-pair current from the drawn ratios and the measured pin currents, is -1.02 and -0.94 at tt and -0.95 and -0.85 at slow. Current common to both pairs therefore moves the frequency little, most of all in the lower bands.

CPU time a corner, each ngspice run on one thread, from `signoff sim` reruns while other simulations shared the machine (the same tuning run at tt took 283 s and 319 s):

| Bench | tt | slow | fast |
|---|---|---|---|
| tuning | 319 s | 362 s | 393 s |
| tuning with the ring slice fault | 299 s | 497 s | 558 s |
| drift | 224 s | 212 s | 166 s |
| supply | 357 s | 390 s | 472 s |

The ring deck (about 1,900 equations) costs about 13 ms a time point and 1 to 2 s for each operating point, which always needs dynamic gmin stepping. The benches therefore change their sources with alter between runs in one deck, read each frequency over one whole period, and take each run's window and time step from the period of the neighbouring band or from a measured one. A run that outgrows its window is rerun alone with a long first estimate. With the ring slice fault the band order breaks, and two or three runs a corner are rerun this way. The supply bench spends about 80% of its time in its two 50 ns stepped runs with the pump and filter.

## Loop filter

The filter is R1 = 5.06 kohm (rppd), C1 = 116.6 pF and C2 = 4.87 pF (cap_cmim), sized for an open-loop crossover of 1.35 MHz, with the zero at a fifth and the pole at five times the crossover. It holds that crossover while I_cp x K_vco / N = 1754 uA MHz/V (C1 + C2 = 5 I_cp K_vco / (N (2 pi f_c)^2), R1 = 5 / (2 pi f_c C1)). The tuning bench measures K_vco from 396 MHz/V (slow) to 1351 MHz/V (fast) over all bands. In the bands that serve 2.0 and 2.4 GHz the pump current that restores the design loop gain, 1754 N / K_vco, was as below before the last change of the band slices. On the present ring, band 7 at slow runs at 471 MHz/V and needs 89.4 uA, still inside the trim.

| Corner | N = 20 | N = 24 |
|---|---|---|
| tt | 40.7 uA (band 24, 862 MHz/V) | 49.9 uA (band 17, 843 MHz/V) |
| slow | 68.8 uA (band 16, 510 MHz/V) | 86.4 uA (band 7, 487 MHz/V) |
| fast | 25.6 uA (band 31, 1369 MHz/V) | 32.5 uA (band 25, 1296 MHz/V) |

The gains are the tuning bench's at vmid. The design loop gain is the geometric centre of that span in the pump's 25 to 100 uA, so that the trim covers every corner with both values of N. With the first filter (10 kohm, 58.9 pF, 2.5 pF, designed for 886 uA MHz/V) the span fell to 12.9 uA at fast and the logic raised cal_fail at tt with N = 20 and at fast. C1 takes about 0.078 mm2 of cap_cmim.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | block subcircuits and the top level |
| `logic/` | calibration logic, its d_cosim wrappers and build rules |
| `benches/` | sign-off benches (Python) and block testbenches (ngspice decks) |
| `model/` | Verilog-A oscillator, behavioural loop deck and loop equations |
| `measure/` | edge, period, duty, phase and raw-file routines used by the benches |
| `tests/` | pytest tests, with test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `doc/` | design review table and design notes |
