# Crossing runs

The corners in the sign-off configuration put slow transistors with slow passives, a low supply and heat, and fast ones with fast passives, a high supply and cold. The block benches were also run once, outside CI, at the crossings of those ranges, defined in `benches/crossings.toml` and run with `signoff sim benches/crossings.toml BENCH --corner CROSSING` (`make crossings` runs the divider's benches):

| Crossing | Process | Passives and HBT | vdd, vdd_cmos | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.71 V, 1.14 V | -40 C |
| fast_hot | ff | bcs | 1.71 V, 1.14 V | 125 C |
| slow_fast_passives | ss | bcs passives, wcs HBT | 1.71 V, 1.14 V | 125 C |
| fast_slow_passives | ff | wcs passives, bcs HBT | 1.89 V, 1.26 V | -40 C |

The ring rows and the loop model come from the ring's extraction, every other figure from the schematic. A row that misses is listed in `signoff/pending`.

## Ring, pump and detector

| Block and bench | Crossing | Result | Pass |
|---|---|---|---|
| ring, `tuning_ends` (bands 0, 1, 30 and 31) | slow_cold | 0.907 to 2.747 GHz, smallest single-ended swing 0.306 V against the 0.3 V row | yes |
| ring, `tuning_ends` | fast_hot | 1.499 to 3.769 GHz, largest swing 0.447 V | yes |
| ring, `tuning_ends` | slow_fast_passives | 1.423 to 3.409 GHz, swing 0.378 to 0.426 V | yes |
| ring, `tuning_ends` | fast_slow_passives | 0.926 to 2.957 GHz, swing 0.341 to 0.395 V | yes |
| ring, `ring_start` (800 ns from a supply ramp) | slow_cold | starts at 463 ns, swing 0.231 V at 750 ns and still rising | starts |
| ring, `ring_start` | fast_hot | starts at 220 ns, swing 0.358 V | yes |
| ring, `ring_start` | slow_fast_passives | starts at 285 ns, swing 0.348 V | yes |
| ring, `ring_start` | fast_slow_passives | starts at 338 ns, swing 0.256 V at 750 ns and still rising | starts |
| pump and detector, `pump` | slow_cold | the operating point fails (bias cell HBT xbias.xqa, time step too small), with the present pump and the one before it; in a copy with a 1 Tohm node shunt the held offset read 15.14 ps against 15 ps (15.08 ps before the coupler fix, code 0 at vmid - 0.2 V) and the free offset 7.15 ps at code 0 | no |
| pump and detector, `pump` | fast_hot | held offset 10.44 ps (18.03 ps before the coupler fix), free offset -6.58 ps | yes held, no free (5 ps) |
| pump and detector, `pump` | slow_fast_passives | held offset 8.30 ps, free offset -0.79 and 1.71 ps | yes |
| pump and detector, `pump` | fast_slow_passives | held offset 3.36 ps, free offset 0.85 ps | yes |
| detector, `pfd` | every crossing | on the balanced pump and detector, phase_ok high at plus and minus 0.5 ns at slow_cold, fast_hot and slow_fast_passives and low at fast_slow_passives, where the lock window is narrower than 0.5 ns; low at plus and minus 0.9 ns everywhere | no at fast_slow_passives |

The pump's earlier offset at slow_cold came from the steering nodes, whose capacitances differed by five times and whose gates switched on different edges (design notes).

The pump rows are runs of the present pump (five-bit trim, codes 0 and 20, couplers on vctrl) with `signoff sim benches/crossings.toml pump --corner CROSSING`, held offset against the offset row's 15 ps and free offset against the offset_loop row's 5 ps. The ring rows are runs of the drawn ring's extraction with its present bias and vtoi (`signoff sim benches/crossings.toml tuning_ends` or `ring_start --corner CROSSING`). The ring now starts later and its swing at 750 ns lies under its settled value at slow_cold and fast_slow_passives, because the vtoi's tail gates sit behind a 1 us filter and the ring's bias line behind 19.5 pF, so the fine and bias currents still rise when the bench reads. The settled swing at those crossings is the `tuning_ends` figure.

## Loop model and cold start

The model bench (`signoff sim benches/crossings.toml model --corner CROSSING --at ndiv=N`) fits the behavioural loop to runs of the blocks at the crossing and runs the cold start through the logic in d_cosim. The ring is the extraction of the drawn cell with its fingers merged (`make extracted`), the other blocks are schematics. Every run that finished calibrated and locked with cal_fail low.

| Crossing | N | Band (margin) | Trim (margin) | K_vco | Bandwidth | Phase margin | Lock time | CPU |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 20 | the detector's run failed at its operating point (bias cell HBT xbias.xqa, time step too small), as the pump bench's does at this crossing | | | | | | |
| slow_cold | 24 | 4 (4) | 9 (9) | 891 MHz/V | 2.38 MHz | 63.6 deg | 13.42 us | 116 s |
| fast_hot | 20 | 26 (5) | 9 (9) | 730 MHz/V | 2.18 MHz | 64.4 deg | 13.43 us | 105 s |
| fast_hot | 24 | 21 (10) | 11 (9) | 720 MHz/V | 2.12 MHz | 64.4 deg | 13.42 us | 95 s |
| slow_fast_passives | 20 | 24 (7) | 11 (9) | 594 MHz/V | 2.10 MHz | 64.3 deg | 13.42 us | 107 s |
| slow_fast_passives | 24 | 17 (14) | 14 (6) | 557 MHz/V | 2.18 MHz | 64.3 deg | 13.42 us | 105 s |
| fast_slow_passives | 20 | 16 (15) | 6 (6) | 1013 MHz/V | 2.41 MHz | 63.6 deg | 13.42 us | 123 s |
| fast_slow_passives | 24 | 8 (8) | 8 (8) | 988 MHz/V | 2.25 MHz | 64.1 deg | 13.42 us | 100 s |

Every chosen code lies four or more codes from either end of its range. The bandwidth comes nearest its 2.6 MHz limit at fast_slow_passives with N = 20 (2.41 MHz). The slow_cold run with N = 20 stands in `signoff/pending` (crossing_runs).

## Divider blocks

The divider's benches were rerun on the schematic with the prescaler's clock offset at 90 mV and the prescaler and divider benches' 1 Tohm node shunt (see the design notes). Every row comes from `signoff sim benches/crossings.toml BENCH --corner CROSSING`, or `signoff sim signoff/smira.toml BENCH --corner CORNER` at tt, slow and fast, each ngspice run on one thread while other runs shared the machine.

### Divider bench

The divider bench counts the input cycles of 16 divider periods (1.93, 2.07, 2.32 and 2.48 GHz, S = 0 and 4, 20 + S expected) and reads two cal-mode gates of 40 ns at 2.48 GHz (24.8 expected). The power columns are taken at 2.48 GHz with S = 4. In the runs marked (b) the buffer takes its share of iref_buf, as in the top level, and the bench is as committed. An earlier form of the bench, (a), took the buffer's reference from the bias block's vtoi output, which falls with temperature.

| Corner | Wrong periods | Gated counts | mc_margin_mv | prescaler_mw, cmlbuf_mw, counter_mw | CPU |
|---|---|---|---|---|---|
| tt (b) | 0 of 16 | 24 and 25 | 238 | 4.71, 2.03, 0.056 | 878 s |
| slow (b) | 0 of 16 | 25 and 25 | 237 | 4.13, 1.69, 0.050 | 822 s |
| fast (b) | 0 of 16 | 25 and 25 | 229 | 5.43, 2.42, 0.062 | 1,024 s |
| slow_cold (b) | 0 of 16 | 25 and 25 | 221 | 3.79, 1.73, 0.049 | 898 s |
| fast_hot (b) | 0 of 16 | 25 and 25 | 256 | 5.10, 2.07, 0.055 | 802 s |
| slow_fast_passives (b) | 0 of 16 | 25 and 25 | 243 | 4.97, 1.96, 0.051 | 861 s |
| fast_slow_passives (b) | 0 of 16 | 25 and 25 | 233 | 4.50, 2.01, 0.062 | 963 s |

With the vtoi feed the buffer drew only 0.36 mA at slow, and the bench counted 20 input cycles in every S = 4 period at 1.93 and 2.07 GHz there. At fast_hot and slow_fast_passives it counted 10 and 12, a prescaler dividing by 2 and 2.5. The slow run ended with those four wrong periods, the other two were stopped, and all three were rerun as (b). Every row of the table is now a (b) run on the committed bench.

The divider bench's table above came before vref was taken from the clock-pair replica. On the replica the divider bench gave 0 wrong periods and both gated counts right at tt, slow and fast (mc_margin_mv 254.5, 255.4 and 247.3, prescaler 4.79, 4.20 and 5.52 mW, 769, 815 and 1,092 s) and was not rerun at the crossings.

### Buffer, counter and prescaler benches

The prescaler bench's sweep starts at 1 GHz and gives the range up to the first frequency with a wrong period. Above that gap some higher frequencies divide right again, as noted for slow in the design notes. With the (a) feed the prescaler at fast divided right from 1 to 8 GHz (251 s).

| Bench | Corner | Result | CPU | Pass |
|---|---|---|---|---|
| cmlbuf, `cmlbuf` (2.4 GHz from the ring stand-in, 30 fF loads) | slow_fast_passives | 0.339 V single-ended swing, 50% duty, 11 ps delay, 1.18 mA | 3 s | yes |
| cmlbuf | fast_slow_passives | 0.359 V swing, 50% duty, 10 ps delay, 1.05 mA | 3 s | yes |
| counter, `counter` (600 MHz clock, S = 0 and 4, and cal mode) | slow_fast_passives | no count error, mc high in 20 of 25 clk periods with S = 4, cal count 48 of 48, clk to mc 160 ps rising and 180 ps falling | 207 s | yes |
| counter | fast_slow_passives | no count error, cal count 48 of 48, clk to mc 84 and 96 ps | 241 s | yes |
| prescaler, `prescaler` (buffer and ring stand-in, mc from a kit flip-flop), with vref from the clock-pair replica | fast | /4, /5 and 4-5-4-5 right, duty 50.5% and 40.4%, clk to mc 130 ps, out edges 28 and 38 ps, 2.73 mA from vdd, right from 1 to 8 GHz | 288 s | yes |
| prescaler | slow_cold | /4, /5 and 4-5-4-5 right, duty 54.2% and 43.5%, clk to mc 251 ps through the bench's kit flip-flop, right from 1 to 4.5 GHz | 229 s | yes |
| prescaler | fast_hot | /4, /5 and 4-5-4-5 right, duty 50.8% and 40.6%, clk to mc 166 ps, right from 1 to 7 GHz | 199 s | yes |
| prescaler | slow_fast_passives | /4, /5 and 4-5-4-5 right, duty 53.2% and 42.6%, clk to mc 257 ps, right from 1 to 5 GHz | 200 s | yes |
| prescaler | fast_slow_passives | /4, /5 and 4-5-4-5 right, duty 50.0% and 40.0%, clk to mc 131 ps, right from 1 to 7 GHz | 273 s | yes |

## Prescaler input swing

The prescaler swing bench (`benches/prescaler_swing.sp`) first runs the buffer into the prescaler to take its single-ended swing, then drives the clock inputs from a trapezoid source through the buffer's 350 ohm with the buffer's slower edge, at 2.4 and 2.5 GHz, S = 0 and 4 with mc toggled, and counts eight periods from 8 ns. It gives the smallest swing that divides right and checks a large swing of 1.5 times the buffer's, at least 0.5 V. The figures below are the worse of the two frequencies, on the schematic with vref from the clock-pair replica.

| Corner | Smallest swing | Buffer swing | Ratio | Largest swing run, all right | Ratio | CPU |
|---|---|---|---|---|---|---|
| tt | 137.8 mV | 335.6 mV | 2.44 | 514.2 mV | 1.53 | 363 s |
| slow | 39.6 mV | 326.5 mV | 8.24 | 502.9 mV | 1.54 | 361 s |
| fast | 149.0 mV | 343.5 mV | 2.30 | 523.7 mV | 1.52 | 408 s |
| slow_cold | 88.7 mV | 328.8 mV | 3.71 | 504.6 mV | 1.53 | 414 s |
| fast_hot | 147.3 mV | 329.8 mV | 2.24 | 504.1 mV | 1.53 | 301 s |
| slow_fast_passives | 128.0 mV | 312.1 mV | 2.44 | 503.1 mV | 1.61 | 319 s |
| fast_slow_passives | 138.9 mV | 343.6 mV | 2.47 | 523.6 mV | 1.52 | 404 s |

Before the replica, vref was a fixed level, and at fast and fast_slow_passives a source of 0.363 V, 6% above the buffer's swing, gave /4 in 6 or 7 of 8 periods (design notes). With 50 time steps an input cycle some source runs stopped with a time step too small at slow, fast_hot and slow_fast_passives. The bench now takes 64, as the prescaler bench does, and no run stopped at any corner.

## Open crossings

The crossings that fail are open: the detector's lock window at fast_slow_passives, which is too narrow to give phase_ok at 0.5 ns of phase error. The ring's swing 750 ns after the supply ramp at slow_cold and fast_slow_passives lies under 0.3 V while its bias settles (above), which the cold start does not see, because its bench starts from an operating point.
