# Smira

Smira is a clock IP for IHP SG13G2. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 20 to 24 and delivers four quadrature CML phases at 2.0 to 2.4 GHz, the transmit clock of a quarter-rate forwarded-clock serializer. The oscillator is a four-stage differential HBT ring whose stages switch fully. Its frequency is set by how each stage's tail current is shared between the switching pair and a cross-coupled latch pair on the same loads: sixteen bands are chosen by slices of latch current, and the fine control comes from a vctrl-to-current cell (vtoi) whose currents are mirrored into every stage.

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
| Output range at tt | 1.45 to 3.37 GHz | tuning bench at tt | schematic |
| Output range at slow and fast | 1.20 to 2.53 GHz and 1.80 to 4.37 GHz | tuning bench at slow and fast | schematic |
| Smallest band overlap (tt, slow, fast) | 32.6%, 36.2%, 28.8% | tuning bench | schematic |
| K_vco over the bands (tt, slow, fast) | 374 to 453, 270 to 335, 498 to 603 MHz/V | tuning bench | schematic |
| Phase error over the last ten reference cycles at tt | 28.8 ps (N = 20), 29.6 ps (N = 24), from 587 ps at the start | lock bench at tt, settling run | model of the ring and divider, transistor detector, pump and filter |
| Ring cycles per divider period at tt | N in every one of the last ten periods, N = 20 and 24 | lock bench at tt, ten-cycle run | schematic |
| First correction at tt | right sign, N = 20 and 24 (vctrl +5.1 and +4.5 mV for a 75 ps late divider edge) | lock bench at tt, ten-cycle run | schematic |
| Power at tt, N = 24 | 21.0 mW (22.0 mW at N = 20) | lock bench at tt, ten-cycle run | schematic |
| Phase error at slow and fast | 4.8 and 18.0 ps at slow; 52.9 ps (N = 20, over the 50 ps row) and 45.1 ps at fast | lock bench, settling run | model of the ring and divider, transistor detector, pump and filter |
| Ring cycles per divider period at slow and fast | slow N = 24 counts 20 in every period (the prescaler stays at /4, before the fix of its modulus switch); N elsewhere | lock bench, ten-cycle run | schematic |
| Divider count errors, 1.93 to 2.48 GHz, S = 0 and 4 | 0 of 16 periods wrong at tt, slow, slow_cold and fast_hot; gated counts right at tt, slow and fast_hot | divider bench | schematic |
| Prescaler and buffer power at tt, 2.48 GHz, S = 4 | prescaler 4.41 mW, each cmlbuf 1.96 mW, counter 0.06 mW | divider bench at tt | schematic |
| Prescaler input range (divides by 4 and 5 alternately) | 1 GHz (lowest tested) to 4 GHz at slow, with a gap at 4.5 and 5 GHz and passes again from 5.5 to 7 GHz; not measured at fast, where the bench's operating point fails | prescaler bench sweep | schematic |
| Jitter, spur, bandwidth, phase margin, quadrature, duty, lock time, model agreement | not measured yet | listed in `signoff/pending` | |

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
| `make tuning` | tuning bench at tt: every band at vctrl = vmid - 0.25 V to vmid + 0.25 V |
| `make model-lock` | behavioural loop alone, N = 20 and 24 |
| `make lock-full` | the whole transistor loop settling from a 0.75 ns phase error at tt, N = 20 (long) |
| `make bench BENCH=cp CORNER=slow` | one block testbench (cp, pfd, cmlbuf, prescaler, counter, divider, ring_start) at one corner |
| `make divider` | divider bench at tt, slow and fast, about 30 minutes a corner |
| `make crossings` | cmlbuf, prescaler, counter and divider benches at the four crossing corners of `benches/crossings.toml` |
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

## Divider bench

The divider bench (`benches/divider.sp`) runs cmlbuf, prescaler and counter on transistors, with their reference currents from the bias block. A ring-stage stand-in drives the buffer: 600 ohm loads switched by 0.5 mA, which gives the 0.3 V single-ended swing that is the least a ring stage may have, with edges of 15% of a period. It runs eight cases, at 1.93, 2.07, 2.32 and 2.48 GHz (the ends of the bands that serve N = 20 and N = 24, plus or minus 3.5%) with S = 0 and S = 4, and counts the input cycles in two divider periods of each. It then runs the counter in cal mode at 2.48 GHz with S = 4 and reads the ripple counter before and after two 40 ns gates.

| Figure | Meaning |
|---|---|
| `count_errors` | divider periods, of 16, whose input-cycle count is not 20 + S |
| `gate_errors` | gated counts that differ from 40 ns x f_in / 4 by one or more, plus 1 if mc rises in cal mode |
| `mc_margin_mv` | how far mcb falls below vref at 2.48 GHz with S = 4 |
| `prescaler_mw`, `cmlbuf_mw`, `counter_mw` | power of each block in the same case |

A measure that finds no divider edge voids the run, so a stopped divider fails the bench. Run it at one corner with `make bench BENCH=divider CORNER=slow`, at tt, slow and fast with `make divider`, and at the crossings of the specification's ranges with `make crossings`. It takes about 1,600 s of CPU a corner (tt: 1,610 s), so CI does not run it.

Results on the schematics (`signoff sim CONFIG divider --corner CORNER`):

| Corner | count_errors | gate_errors | Gated counts (expected 24.8) | mc_margin_mv | CPU |
|---|---|---|---|---|---|
| tt | 0 | 0 | 25 and 25 | 236 | 1,610 s |
| slow | 0 | 0 | 25 and 25 | 211 | 1,499 s |
| slow_cold | 0 (all 16 periods counted) | not run | not run | 219 | stopped |
| fast_hot | 0 | 0 | 25 and 25 | 195 | 1,618 s |

The tt run used the prescaler with its HBT modulus pair but before its clock bias and self-heating changes, and an earlier form of the bench that held cal high from the operating point. At slow_cold one transient (2.32 GHz, S = 0) stopped with a time step too small at the bias block's core HBT, a step before its end and after both of its periods had been counted, and the run was stopped before its cal-mode part. The fast corner and the two passive crossings were not run. The slow and fast_hot runs used this bench and prescaler as committed.

## Loop filter

The filter is R1 = 10 kohm (rppd), C1 = 58.9 pF and C2 = 2.5 pF (cap_cmim), sized for an open-loop crossover of 1.35 MHz, with the zero at a fifth and the pole at five times the crossover. It holds that crossover while I_cp x K_vco / N = 886 uA MHz/V (C1 + C2 = 5 I_cp K_vco / (N (2 pi f_c)^2), R1 = 5 / (2 pi f_c C1)). The tuning bench measured K_vco from 270 MHz/V (slow) to 603 MHz/V (fast) over all bands. The pump current that restores the design loop gain, 886 N / K_vco, then runs from 29.4 uA (fast, N = 20) to 78.8 uA (slow, N = 24), inside the pump's 25 to 100 uA, so the filter keeps its values and the trim absorbs the spread.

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
