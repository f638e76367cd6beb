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

Every analog block is a transistor-level SPICE subcircuit on the PDK's devices, one block a file under `circuits/`, with the reason for each size beside the device. `circuits/smira.spice` wires them. The calibration logic is not built yet, so the band, trim and pump controls are preset by sources in the benches.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or the extraction. The tuning and lock figures come from `signoff sim signoff/smira.toml BENCH --corner CORNER` on the schematics of this version, and `signoff run` repeats them. Nothing is drawn yet, so no figure comes from an extraction.

| Figure | Value | Run | Source |
|---|---|---|---|
| Output range at tt | 1.43 to 3.48 GHz | tuning bench at tt | schematic |
| Output range at slow and fast | 1.24 to 2.78 GHz and 1.65 to 4.30 GHz | tuning bench at slow and fast | schematic |
| Smallest band overlap over vmid +- 0.25 V (tt, slow, fast) | 82.6%, 76.3%, 86.3% | tuning bench | schematic |
| Smallest band overlap over vmid +- 0.2 V (tt, slow, fast) | 81.3%, 76.3%, 84.8% | tuning bench | schematic |
| Single-ended ring swing over all bands (tt, slow, fast) | 0.331 to 0.388 V, 0.318 to 0.376 V, 0.341 to 0.395 V | tuning bench | schematic |
| K_vco at vmid over the bands (tt, slow, fast) | 675 to 900, 407 to 533, 1079 to 1366 MHz/V | tuning bench | schematic |
| Largest vctrl excursion that holds codes from one temperature extreme at the other (tt, slow, fast) | 0.105 V, 0.185 V, 0.079 V | drift bench | schematic |
| Phase error over the last ten reference cycles at tt | 28.8 ps (N = 20), 29.6 ps (N = 24), from 587 ps at the start | lock bench at tt, settling run | model of the ring and divider, transistor detector, pump and filter |
| Ring cycles per divider period at tt | N in every one of the last ten periods, N = 20 and 24 | lock bench at tt, ten-cycle run | schematic |
| First correction at tt | right sign, N = 20 and 24 (vctrl +5.1 and +4.5 mV for a 75 ps late divider edge) | lock bench at tt, ten-cycle run | schematic |
| Power at tt, N = 24 | 21.0 mW (22.0 mW at N = 20) | lock bench at tt, ten-cycle run | schematic |
| Phase error at slow and fast | 4.8 and 18.0 ps at slow; 52.9 ps (N = 20, over the 50 ps row) and 45.1 ps at fast | lock bench, settling run | model of the ring and divider, transistor detector, pump and filter |
| Ring cycles per divider period at slow and fast | slow N = 24 counts 20 in every period (the prescaler stays at /4); N elsewhere | lock bench, ten-cycle run | schematic |
| Jitter, spur, bandwidth, phase margin, quadrature, duty, lock time, model agreement | not measured yet | listed in `signoff/pending` | |

The slow and fast tuning figures come from this version. The tt tuning figures and the drift figures come from runs made just before the last two changes to the ring's reference (a 20 uA start-up trickle in the CTAT core and two fewer CTAT fingers, about -2% on the ring current together), and were not repeated. The lock figures come from the first-loop ring, with its 16 bands and VBE/R bias.

Only `SIGNOFF PASS` from the sign-off tool signs the design off. The current verdict is `SIGNOFF OPEN`: every row, cell and fault that is not met or not built stands in `signoff/pending` with its reason, and CI prints that list.

## Getting started

The project needs the sign-off command `signoff` (the project's sign-off tool, on the machine's PATH), ngspice 45, OpenVAF and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` by the Makefile.

Run the closed loop at the typical corner and print its figures:

```
make lock
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`bash .ci/run` installs the system packages it needs, checks for the tools above and then runs `make check`.

Other targets:

| Target | What it does |
|---|---|
| `make tuning` | tuning bench at tt: every band at vmid +- 0.2 V and vmid +- 0.25 V |
| `make model-lock` | behavioural loop alone, N = 20 and 24 |
| `make lock-full` | the whole transistor loop settling from a 0.75 ns phase error at tt, N = 20 (long) |
| `make bench BENCH=cp CORNER=slow` | one block testbench (cp, pfd, cmlbuf, prescaler, counter, divider, ring_start, drift, sensitivity) at one corner |
| `make test` | pytest only |

## Closed-loop bench

The lock bench (`benches/loop.py lock`) uses the two-run form, because the whole transistor deck is too slow to settle within 30 minutes. At tt it costs about 3.3 s of CPU for every nanosecond (about 4 Newton iterations a time point, almost all of it in device evaluation), and settling from a 0.75 ns phase error to within 50 ps takes about 1.5 us, so one whole run takes over 80 minutes. A whole run at tt with N = 20 (`make lock-full`) was started to record its time and was stopped after about an hour of CPU, before it finished, so no figure of it is recorded.

The band and pump trim are preset from a table in the bench, read off the tuning bench at each corner, until the calibration logic exists.

1. The ring, with its vtoi, bias and four loaded buffers, is simulated in the preset band, and its gain is fitted near the target frequency.
2. Two short runs of the whole transistor deck, with the reference held off, measure the ring's frequency in place at two values of vctrl. They fix the behavioural ring's frequency and gain.
3. The settling run places transistor refbuf, pfd, cp, lpf and bias around the Verilog-A ring and divider (`model/vco.va`) with that fit. It starts from the vctrl that gives N x 100 MHz, with the first divider edge 0.75 ns after the reference edge (about 0.59 ns at the detector), and runs 1.6 us. `phase_error_ps` is the largest error over its last ten reference cycles.
4. The whole transistor deck is started in lock at the settled vctrl, with the first reference edge 150 ps ahead of the divider's first edge at the detector, for ten reference cycles. A probe run with one late reference edge times the divider's first edge and the reference path first. The run gives `count_errors` (divider periods whose ring cycle count is not N), `wrong_sign` (1 when vctrl just before the second reference edge has moved the wrong way from its value before the first) and `power_mw` (both supplies over the ten cycles, all four phases loaded with 30 fF).

Every printed figure names its run in the bench's log. The bench fails when a simulation fails, when a band misses the target, or when the initial error at the detector is under 0.5 ns. The tuning bench refuses a header that loads no corner or a ring that holds no HBT stages, so that each figure comes from transistors at its own corner. The sign-off tool's kind models does not check these itself.

CPU time of the lock bench at tt (`signoff sim signoff/smira.toml lock --corner tt`, each ngspice run on one thread):

| Run | N = 20 | N = 24 |
|---|---|---|
| settling run, 1.6 us | 681 s | 704 s |
| transistor runs (two fit probes, one start probe, ten reference cycles) | 764 s | 892 s |

`bash .ci/run` on a clean clone of this version, with an empty HOME and 8 cores, took 2073 s (34.5 minutes) and ended `SIGNOFF OPEN`. In that run the lock bench at tt gave 28.9 ps (N = 20) and 29.8 ps (N = 24), 0 count errors, the right sign and 21.0 mW.

## Ring benches

The ring's master current is a bandgap current (a PTAT core and a VBE/R core, summed) across the bias cell's rppd resistors, so the stage current times the rppd load, which is the swing, holds over process and temperature. The band slices steer current between the switching and latch pairs at a constant stage current. The fine currents from vtoi carry most of the remaining temperature correction: their reference falls by half from -40 to 125 C, which lowers the latch share when hot. The ring's own reference leans PTAT and rises about 16% over the range, which holds the swing while the fine currents fall and speeds the upper bands when hot.

Three command benches run the ring with its bias cell, vtoi and four loaded buffers. Each refuses a header that loads no corner and a ring with no HBT stages, and exits non-zero when ngspice fails or a point does not oscillate.

| Bench | What it runs | Figures |
|---|---|---|
| tuning | every band at vmid +- 0.2 V and vmid +- 0.25 V | f_low_ghz, f_high_ghz, overlap_pct (+- 0.25 V), overlap_0p2_pct (+- 0.2 V), swing_min_v, swing_max_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v |
| drift | the bands that serve 2.0 and 2.4 GHz, searched at one temperature extreme, then held at the other extreme at 1.71 and 1.89 V | drift_excursion_v |
| sensitivity | bands 0 and 31 at vmid, with the ring's reference moved by +-4% and vctrl by +-0.05 V | dlnf_dlni_b0, dlnf_dx_b0, dlnf_dlni_b31, dlnf_dx_b31 (run by hand) |

Every +-0.2 V point starts from its own operating point, because the HBTs' self-heating settles over about 5 ns and would bias a point reached by a large vctrl step. The +-0.25 V point is then reached by a 0.05 V step in the same run. The heat lags that step, so that point reads a little nearer vmid than it is, which makes the range and the wide overlap read slightly small. K_vco is taken over vmid +- 0.2 V, the two points the gain count uses.

The drift bench keeps the corner's process and passives and sets the temperature and supplies itself. At the calibration extreme it searches for the band whose centre lies nearest the target and measures both neighbours. It then places the target half the neighbouring band step plus one search count (0.6%) above and below that centre, and finds the vctrl that reaches it at the other extreme with 1.71 V and 1.89 V supplies. Its curve points at +-0.2 V are reached by a 0.05 V step from +-0.15 V, so a needed excursion can read larger than it is, never smaller.

At the crossings of the specification's ranges the tuning bench runs bands 0, 1, 30 and 31 (bench tuning_ends in `benches/crossings.toml`, run by hand with `signoff sim benches/crossings.toml tuning_ends --corner CORNER`):

| Crossing | Range | Swing | Overlap over +- 0.2 V | K_vco |
|---|---|---|---|---|
| slow_cold | 1.08 to 2.93 GHz | 0.295 to 0.359 V, under the 0.3 V row in band 0 | 84.6% | 731 to 1021 MHz/V |
| fast_hot | 1.81 to 4.08 GHz | 0.339 to 0.400 V | 77.7% | 630 to 825 MHz/V |
| slow_fast_passives | 1.73 to 3.75 GHz | 0.323 to 0.378 V | 75.4% | 503 to 702 MHz/V |
| fast_slow_passives | 1.14 to 3.12 GHz | 0.337 to 0.396 V | 85.3% | 862 to 1002 MHz/V |

The ring start-up run (`benches/ring_start.sp`, band 16, vctrl at vmid, supplies ramped in 2 ns, bias cell included) starts the ring 241 ns after the ramp at slow_cold and 133 ns at fast_hot, and ends with 0.32 and 0.37 V single-ended swing. The other two crossings were not run with it.

The sensitivity bench gave d ln f / d ln I (over the master-derived tail current) of 0.20 in band 0 and 0.05 in band 31 at tt, and 0.19 and 0.05 at slow. d ln f / dx, with x the latch over switching-pair current from the drawn ratios and the measured pin currents, is -1.02 and -0.94 at tt and -0.95 and -0.85 at slow. Current common to both pairs therefore moves the frequency little, most of all in the lower bands.

CPU time a corner, each ngspice run on one thread:

| Bench | tt | slow | fast |
|---|---|---|---|
| tuning | 355 s | 378 s | 416 s |
| drift | 434 s | 384 s | 376 s |

Both benches run over the aim of about 300 s a corner. An operating point of the ring deck costs about 1.7 s (the bias and buffer loops need gmin stepping), and every point needs its own.

## Loop filter

The filter is R1 = 10 kohm (rppd), C1 = 58.9 pF and C2 = 2.5 pF (cap_cmim), sized for an open-loop crossover of 1.35 MHz, with the zero at a fifth and the pole at five times the crossover. It holds that crossover while I_cp x K_vco / N = 886 uA MHz/V (C1 + C2 = 5 I_cp K_vco / (N (2 pi f_c)^2), R1 = 5 / (2 pi f_c C1)). With the revised ring the tuning bench measures K_vco from 407 MHz/V (slow) to 1366 MHz/V (fast) over all bands. In the bands that serve 2.0 and 2.4 GHz the pump current that restores the design loop gain, 886 N / K_vco, is:

| Corner | N = 20 | N = 24 |
|---|---|---|
| tt | 20.6 uA (band 24, 862 MHz/V) | 25.2 uA (band 17, 843 MHz/V) |
| slow | 34.7 uA (band 16, 510 MHz/V) | 43.7 uA (band 7, 487 MHz/V) |
| fast | 12.9 uA (band 31, 1369 MHz/V) | 16.4 uA (band 25, 1296 MHz/V) |

That span lies below the pump's present 25 to 100 uA, so the trim range must move down, with the same 1.097 ratio.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | block subcircuits and the top level |
| `benches/` | sign-off benches (Python) and block testbenches (ngspice decks) |
| `model/` | Verilog-A oscillator, behavioural loop deck and loop equations |
| `measure/` | edge, period, duty, phase and raw-file routines used by the benches |
| `tests/` | pytest tests, with test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `doc/` | design review table and design notes |
