# Smira

Smira is a clock IP for IHP SG13G2. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 20 to 24 and delivers four quadrature CML phases at 2.0 to 2.4 GHz, the transmit clock of a quarter-rate forwarded-clock serializer. The oscillator is a four-stage differential HBT ring whose stages switch fully. Each stage's tail current is shared between a switching pair and a cross-coupled latch pair on the same loads. 32 bands steer part of a constant stage current from the switching pair to the latch pair, and a vctrl-to-current cell (vtoi) mirrors the fine control into every stage. Logic on the reference clock chooses the band and the pump trim after reset and then watches lock.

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

Every analog block is a transistor-level SPICE subcircuit on the PDK's devices, one block a file under `circuits/`, with the reason for each size beside the device. You instantiate the top level `smira` of `circuits/smira.spice`, which holds the calibration logic (SystemVerilog under `logic/`) through d_cosim with Verilator. The ring with its bias filter is drawn by `layout/ring.py` (`make layout`, 41,661 um²), signed off as a block in `signoff/ring.toml`, and simulated from its extraction in every bench of the loop's configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 100 MHz reference, from a 50 ohm source |
| rst_n | in | reset, active low, released on the reference clock |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register writes, one reference cycle each |
| reg_rdata[7:0] | out | register read data, following reg_addr |
| p0, p90, p180, p270 | out | CML phases, each into 30 fF |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failure |
| band[4:0], cp_trim[4:0] | out | band code in use (0 is the fastest band) and pump trim in use |
| vdd, vdd_cmos, vss | supply | 1.8 V HBT supply, 1.2 V CMOS supply, ground |

The digital pins switch at vdd_cmos levels. Trim code k sets I_cp = 15 uA x 1.097^k for k = 0 to 20, and codes above 20 saturate. The registers, the start-up sequence and the port order of the subcircuit are in the logic guide, [Calibration logic](doc/logic.md).

## Results

Each row below is a row of the sign-off configuration, with its figure at tt, slow and fast (N = 20 / 24 where the row runs at both) and its margin, the distance of the worst figure from its limit. A negative margin is a miss, and a row that counts errors has no margin. Wherever the ring runs on transistors it is the extraction of the drawn cell (fingers merged, 10 fF route on each pin), and every other block is its schematic. Every figure comes from the clean-clone CI run of commit 5d2b043 (see "Getting started").

| Row | Limit | Figure (tt, slow, fast) | Margin | Run | Source |
|---|---|---|---|---|---|
| ring_high (signoff/ring.toml) | at least 2.4 GHz | 3.21, 2.59, 3.98 GHz | 0.19 GHz | ring bench | extracted ring alone, schematic vtoi, bias and buffers |
| range_low | at most 2.0 GHz | 1.16, 1.02, 1.34 GHz | 0.66 GHz | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| range_high | at least 2.4 GHz | 3.21, 2.59, 3.97 GHz | 0.19 GHz | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| band_overlap (vmid +- 0.25 V) | at least 10% | 80.4, 70.3, 84.4% | 60.3% | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| overlap_0p2 (vmid +- 0.2 V) | at least 10% | 77.2, 67.5, 81.8% | 57.5% | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| swing (smallest single-ended, all bands) | at least 0.3 V | 0.352, 0.376, 0.342 V | 0.042 V | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| drift (vctrl excursion over -40 to 125 C) | at most 0.2 V | 0.127, 0.156, 0.128 V | 0.044 V | drift bench | extracted ring, schematic vtoi, bias and buffers |
| supply_step_error (5% step) | at most 250 ps | 156.4, 219.6, 242.4 ps | 7.6 ps | supply bench | extracted ring, schematic vtoi, bias, pump and filter, loop in the model |
| supply_step_lol | 0 | 0, 0, 0 | count | supply bench | as above |
| offset (codes 0 and 20, vmid and vmid +- 0.2 V) | at most 15 ps | 7.5, 9.8, 3.2 ps | 5.2 ps | pump bench | schematic, vctrl held by a source |
| offset_loop (codes 0 and 20, vctrl free, vc1 held) | at most 5 ps | 2.85, 1.98, 1.02 ps | 2.15 ps | pump bench | schematic |
| bandwidth | 1.4 to 2.6 MHz | 2.27 / 2.27, 2.22 / 2.26, 2.16 / 2.31 MHz | 0.29 MHz (11%) | model bench | model fitted to runs of the extracted ring and schematic blocks |
| phase_margin | at least 55 deg | 64.4 / 64.4, 63.9 / 63.8, 64.3 / 64.3 deg | 8.8 deg | model bench | as above |
| lock_time (slow) | at most 20 us | 13.42 / 13.42 us at slow | 6.58 us | model bench | model with the logic in d_cosim |
| band_margin (codes to the nearer end) | at least 2 | 10 / 13, 13 / 3, 4 / 10 | 1 | model bench | model with the logic in d_cosim |
| trim_margin (codes to the nearer end) | at least 2 | 7 / 10, 6 / 2, 2 / 5 | 0 | model bench | model with the logic in d_cosim |
| lock and lock_tt (phase error in lock) | at most 50 ps | 21.6 / 24.9, 29.7 / 26.7, 29.4 / 27.9 ps | 20.3 ps | lock bench | settling run, model ring and divider around transistor refbuf, detector, pump, filter and bias |
| lock_count | 0 | 0 at all six points | count | lock bench | transistor run, extracted ring, logic in d_cosim |
| lock_sign | 0 | 0 at all six points | count | lock bench | as above |
| power (tt, N = 24) | at most 30 mW | 23.7 mW at tt | 6.3 mW | lock bench | as above |
| agreement (step response) | at most 20% | 8.8 / 7.7, 7.0 / 7.0, 26.3 / 19.2% | -6.3% (miss) | lock bench | transistor run against the model |
| logic_bench | 0 failures | 0 | count | logic bench | testbench in Icarus, and the behavioural loop with the logic in d_cosim |
| logic_reset | 0 unknown outputs | 0 | count | reset test | logic in Icarus |
| jitter and jitter_stretch (slow) | at most 8 ps, stretch 6 ps | 4.55 / 3.98 ps at slow | 3.45 ps (1.45 ps to the stretch) | jitter bench | estimate from the ISF, .noise device spectra and the fitted loop, extracted ring |
| ref_spur (N = 24, largest gain) | at most -35 dBc | -80.4, -86.2, -79.8 dBc | 44.8 dB | spur bench | schematic detector, pump, filter and bias around the model ring, gain from the extracted ring |
| quadrature (tt, 10 samples) | at most 3 ps | 1.92 to 5.89 / 1.89 to 5.10 ps | -2.89 ps (miss) | quadrature bench | extracted ring, schematic buffers, fixed-seed mismatch |
| duty (tt, 10 samples) | 48 to 52% | 48.78 to 51.28 / 48.80 to 51.48% | 0.52% | duty bench | extracted ring, schematic buffers, fixed-seed mismatch |
| setup_slack, hold_slack | at least 0 ns | 0.500 ns (slow), 0.115 ns (fast) | 0.115 ns | flow bench | routed logic, OpenROAD flow, 5% derate |
| route_violations | 0 | 0 | count | flow bench | routed logic |

The drawn ring's configuration (`signoff/ring.toml`) ends `SIGNOFF PASS`: DRC clean, LVS matched, the merged extraction matched, ring_high met at every corner, the area 41,661 um² and its layout fault caught. `signoff run signoff/ring.toml --release` also ended `SIGNOFF PASS`. In the loop's configuration every row is met except two, which stand in `signoff/pending`. Quadrature misses under the kit's HBT area mismatch, and three recorded attempts show it out of reach for this ring, so its best figure is printed. The model's agreement with the transistor step misses at fast with N = 20, since the drawn ring went in, and its cause is not traced. `signoff run signoff/smira.toml --release` was not run, because its pending list is not empty and a release run allows no open item. The model bench at the four crossings of the specification's ranges, on the extraction, chose every code four or more codes from either end and locked, except at slow_cold with N = 20, where its detector run does not reach an operating point (crossing table in the crossing runs guide).

![Tuning curves](doc/tuning.png)

The sign-off configuration is of kind models, and signoff does not check that a bench loads the corner, that its blocks are on transistors or that its figures were simulated. Each command bench therefore refuses a header without the corner's library and temperature and a netlist without its blocks on the kit's devices, simulates everything it prints at its own corner, and fails when a simulation fails. The [Bench guide](doc/bench_guide.md) gives each bench's method and the runs behind these figures, the [Crossing runs](doc/crossings.md) the block benches at the crossings of the specification's ranges, and the [Smira datasheet](doc/datasheet.md) the figures by corner.

## Getting started

The project needs the sign-off tool `signoff` on the PATH (only its last line `SIGNOFF PASS` signs a design off), ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with a Python that imports its `klayout` module named by `$PYTHON_EXE`, g++ and the IHP SG13G2 PDK under `$PDK_ROOT`. Both commands below first run `make all`, which installs the Python packages into `build/venv`, compiles the oscillator model and builds the logic's d_cosim libraries into `build/logic/`, so on a fresh machine they are all you need.

Run the closed loop at the typical corner for N = 20 and 24:

```
make lock
```

The two points run at once. signoff prints a bench's lines only when the bench ends, so `make lock` follows each point's own log (`build/lock/spec/lock/tt_ndiv_N/command.log`) and prints every new line as it appears, prefixed with the elapsed minutes and seconds and the point. The transistor run is the longest step, and it prints one line as it starts and its cycle table when it ends. When signoff ends, `make lock` prints signoff's own output (`build/lock.out`, every figure and whether each row is met) and returns signoff's exit status. In the clean-clone CI run the two tt points took 944 and 914 s of CPU, so `make lock` needs about 16 minutes on two free cores once the tree is built and the ring extracted. That time comes from the CI run; `make lock` itself was last timed on an earlier version of the bench, at 21 minutes on a shared machine.

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make check` runs pytest, the behavioural loop at N = 20 and 24 and `signoff run` on every configuration under `signoff/`, which prints as it goes, and it ends by printing `signoff/pending`. `bash .ci/run` installs the system packages it needs, checks for the tools above and then runs `make check`. Either takes about 35 minutes on 8 cores (below). The last line of each `signoff run` is its verdict. Only `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` (exit status 0) means that every item that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` (exit status 1) that an item failed that is not listed there.

CI draws and extracts the ring, signs it off in `signoff/ring.toml` with its layout fault (a load's via stack one level too high, caught by LVS), runs every bench of `signoff/smira.toml` at every corner, each ngspice run on one thread, and reruns the row of each planted fault (`tests/faults/`): C1 a decade low (lock_time row), a swapped pump (offset row) and a band search that steps the wrong way (logic bench). A run of `bash .ci/run` on a clean clone of commit 1ac4558 with an empty HOME and 8 cores took 34 minutes and ended green, with `signoff/ring.toml` at `SIGNOFF PASS`, `signoff/smira.toml` at `SIGNOFF OPEN` (quadrature and agreement failed, both listed in `signoff/pending`) and all three faults caught. `time` printed 12,402 s of user and 110 s of system CPU, 12,512 s in all, over the 12,000 s that CI may take, and `signoff/pending` lists that too. Each bench prints its own CPU time, and the table gives each bench's share from that run, summed over its corners, values of N and samples, beside its share in the architecture's CPU budget.

| Bench | CPU in the CI run | Budget |
|---|---|---|
| lock (6 points) | 6,017 s (867 to 1,181 s a point) | 3,600 s |
| model (6 runs) | 786 s | 700 s |
| tuning, drift, supply, pump (3 corners each) | 554, 336, 616 and 435 s, 1,941 s in all | 1,300 s |
| logic | 317 s | 400 s with reset |
| faults (C1 at slow twice, the pump at three corners, the logic once) | 679 s | 800 s |
| quadrature (10 samples, N = 20 and 24) | 641 s | 800 s |
| duty (10 samples, N = 20 and 24) | 202 s | 200 s |
| jitter (slow, N = 20 and 24) | 792 s | 800 s |
| spur (3 corners) | 630 s | 400 s |
| drawn ring: DRC, LVS, extraction, ring bench at 3 corners, its fault | under 60 s of signoff's own time | 400 s |
| flow (one run) | 310 s | 600 s |
| build, pytest and the behavioural loop | the rest | 300 s |

The lock bench, the ring benches, the spur bench, the model bench and the duty bench are over their shares, and so is the whole run, and `signoff/pending` lists them. The clean-clone run of commit 5d2b043, whose benches are the same code, took 11,686 s in all, with 603 s for the model bench and 181 s for the duty bench, so the model bench's CPU time moved by 30% between the two runs. The lock bench runs at 50 steps a ring cycle, because at 40 the whole deck at tt with N = 20 stopped on its time step (bench guide, Closed-loop bench), and its transistor run takes about 46 ms of CPU a time step over the whole deck. The drawn ring added about 20% to the ring benches and the transistor run, although its extraction's parallel fingers are merged (the tuning bench at slow took 537 s of CPU on Magic's netlist of every finger and 144 s on the merged one).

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
| `make layout` | draws the ring into `build/gds/ring.gds` |
| `make extracted` | draws the ring, extracts it with `signoff extract` and merges its parallel fingers into `build/ring/ring.spice` |
| `make layout-plot` | redraws `doc/layout.png` from the GDS |
| `make test` | pytest only |

## Documents and layout

| Document | Contents |
|---|---|
| [Bench guide](doc/bench_guide.md) | how to run each bench and read its figures, with the runs behind them |
| [Calibration logic](doc/logic.md) | start-up sequence, registers, ports, logic bench and reset test |
| [Detector, pump and mid reference](doc/pump.md) | detector, pump, vmid, the pump bench and the supply step bench |
| [Crossing runs](doc/crossings.md) | block benches at the crossings of the specification's ranges |
| [Smira datasheet](doc/datasheet.md) | figures by corner, blocks and plots |
| [Design notes](doc/design_notes.md) | every design failure met, with its cause, fix and figure |
| [Design review](doc/design_review.rst) | review findings and the test or run that covers each |

| Folder | Contents |
|---|---|
| `circuits/` | block subcircuits and the top level |
| `logic/` | calibration logic, its d_cosim wrappers and build rules |
| `benches/` | sign-off benches (Python) and block testbenches (ngspice decks) |
| `model/` | Verilog-A oscillator, behavioural loop deck and loop equations |
| `layout/` | the ring's layout script, its picture script and the extraction's finger merge |
| `measure/` | edge, period, duty, phase and raw-file routines used by the benches |
| `tests/` | pytest tests, with test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `doc/` | guides, datasheet, design notes and design review |
