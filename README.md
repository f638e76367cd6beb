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

Each row below is a row of the sign-off configuration, with its figure at tt, slow and fast (N = 20 / 24 where the row runs at both) and its margin, the distance of the worst figure from its limit. A negative margin is a miss, and a row that counts errors has no margin. Nothing is drawn yet, so every figure comes from the schematic or from the model fitted to schematic runs. Every figure comes from the clean-clone CI run under "Getting started".

| Row | Limit | Figure (tt, slow, fast) | Margin | Run | Source |
|---|---|---|---|---|---|
| range_low | at most 2.0 GHz | 1.23, 1.08, 1.45 GHz | 0.55 GHz | tuning bench | schematic |
| range_high | at least 2.4 GHz | 3.41, 2.72, 4.26 GHz | 0.32 GHz | tuning bench | schematic |
| band_overlap (vmid +- 0.25 V) | at least 10% | 78.9, 71.8, 82.1% | 61.8% | tuning bench | schematic |
| overlap_0p2 (vmid +- 0.2 V) | at least 10% | 75.2, 68.5, 78.8% | 58.5% | tuning bench | schematic |
| swing (smallest single-ended, all bands) | at least 0.3 V | 0.340, 0.337, 0.349 V | 0.037 V | tuning bench | schematic |
| drift (vctrl excursion over -40 to 125 C) | at most 0.2 V | 0.149, 0.195, 0.131 V | 0.006 V | drift bench | schematic |
| supply_step_error (5% step) | at most 250 ps | 105.7, 109.0, 152.4 ps | 98 ps | supply bench | ring, vtoi, bias, pump and filter on transistors, loop in the model |
| supply_step_lol | 0 | 0, 0, 0 | count | supply bench | as above |
| offset (codes 0 and 20, vmid and vmid +- 0.2 V) | at most 15 ps | 7.5, 10.0, 3.2 ps | 5.0 ps | pump bench | schematic, vctrl held by a source |
| offset_loop (codes 0 and 20, vctrl free, vc1 held) | at most 5 ps | 2.85, 1.89, 1.06 ps | 2.15 ps | pump bench | schematic |
| bandwidth | 1.4 to 2.6 MHz | 2.35 / 2.24, 2.09 / 2.28, 2.28 / 2.38 MHz | 0.22 MHz (8%) | model bench | model fitted to schematic runs |
| phase_margin | at least 55 deg | 64.3 / 64.5, 64.3 / 63.7, 64.3 / 64.3 deg | 8.7 deg | model bench | model fitted to schematic runs |
| lock_time (slow) | at most 20 us | 13.42 / 13.42 us at slow | 6.58 us | model bench | model with the logic in d_cosim |
| band_margin (codes to the nearer end) | at least 2 | 9 / 15, 14 / 5, 3 / 8 (bands 22 / 15, 14 / 5, 28 / 23) | 1 | model bench | model with the logic in d_cosim |
| trim_margin (codes to the nearer end) | at least 2 | 8 / 10, 7 / 4, 3 / 6 (trims 8 / 10, 13 / 16, 3 / 6 of 0 to 20) | 1 | model bench | model with the logic in d_cosim |
| lock and lock_tt (phase error in lock) | at most 50 ps | 24.1 / 24.9, 24.7 / 29.0, 27.9 / 25.4 ps | 21.0 ps | lock bench | settling run, with the model ring and divider around transistor refbuf, detector, pump, filter and bias |
| lock_count | 0 | 0 at all six points | count | lock bench | schematic with the logic in d_cosim |
| lock_sign | 0 | 0 at all six points | count | lock bench | schematic with the logic in d_cosim |
| power (tt, N = 24) | at most 30 mW | 23.4 mW at tt | 6.6 mW | lock bench | schematic |
| agreement (step response) | at most 20% | 7.0 / 6.7, 7.0 / 6.6, 6.2 / 6.2% | 13.0% | lock bench | schematic against the model |
| logic_bench | 0 failures | 0 of 63 cases failed | count | logic bench | testbench in Icarus, and the behavioural loop with the logic in d_cosim |
| logic_reset | 0 unknown outputs | 0 | count | reset test | logic in Icarus |
| jitter and jitter_stretch (slow) | at most 8 ps, stretch 6 ps | 5.25 / 4.47 ps at slow | 2.75 ps (0.75 ps to the stretch) | jitter bench | estimate from the ISF, .noise device spectra and the fitted loop, schematic |
| ref_spur (N = 24, largest gain) | at most -35 dBc | -81.3, -91.3, -77.4 dBc | 42.4 dB | spur bench | schematic detector, pump, filter and bias around the model ring |
| quadrature (tt, 10 samples) | at most 3 ps | 1.57 to 5.80 / 1.21 to 5.26 ps | -2.80 ps (miss) | quadrature bench | schematic ring and buffers, fixed-seed mismatch |
| duty (tt, 10 samples) | 48 to 52% | 48.90 to 50.94 / 48.76 to 50.86% | 0.76% | duty bench | schematic ring and buffers, fixed-seed mismatch |
| setup_slack, hold_slack | at least 0 ns | 0.500 ns (slow), 0.115 ns (fast) | 0.115 ns | flow bench | routed logic, OpenROAD flow, 5% derate |
| route_violations | 0 | 0 | count | flow bench | routed logic |

Every row is met except quadrature, which misses under the kit's HBT area mismatch and stands in `signoff/pending` with its reason and its first attempt. The lock row at fast with N = 20, missed before, reads 27.9 ps since the pump's switch charge into vctrl was cancelled. The ring is not yet drawn in this version, so the area is not stated and the layout fault is not planted (`signoff/pending`). The model bench at the four crossings of the specification's ranges chose every code three or more codes from either end and locked at N = 20 and 24 (crossing table in the crossing runs guide).

![Tuning curves](doc/tuning.png)

The sign-off configuration is of kind models, and signoff does not check that a bench loads the corner, that its blocks are on transistors or that its figures were simulated. Each command bench therefore refuses a header without the corner's library and temperature and a netlist without its blocks on the kit's devices, simulates everything it prints at its own corner, and fails when a simulation fails. The [Bench guide](doc/bench_guide.md) gives each bench's method and the runs behind these figures, the [Crossing runs](doc/crossings.md) the block benches at the crossings of the specification's ranges, and the [Smira datasheet](doc/datasheet.md) the figures by corner.

## Getting started

The project needs the sign-off tool `signoff` on the PATH (only its last line `SIGNOFF PASS` signs a design off), ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with a Python that imports its `klayout` module named by `$PYTHON_EXE`, g++ and the IHP SG13G2 PDK under `$PDK_ROOT`. Both commands below first run `make all`, which installs the Python packages into `build/venv`, compiles the oscillator model and builds the logic's d_cosim libraries into `build/logic/`, so on a fresh machine they are all you need.

Run the closed loop at the typical corner for N = 20 and 24:

```
make lock
```

The two points run at once. signoff prints a bench's lines only when the bench ends, so `make lock` follows each point's own log (`build/lock/spec/lock/tt_ndiv_N/command.log`) and prints every new line as it appears, prefixed with the elapsed minutes and seconds and the point. The transistor run is the longest step, and it prints one line as it starts and its cycle table when it ends. When signoff ends, `make lock` prints signoff's own output (`build/lock.out`, every figure and whether each row is met) and returns signoff's exit status. In the clean-clone CI run the two tt points took 736 and 769 s of CPU, so `make lock` needs about 13 minutes on two free cores once the tree is built. That time comes from the CI run; `make lock` itself was last timed on an earlier version of the bench, at 21 minutes on a shared machine.

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make check` runs pytest, the behavioural loop at N = 20 and 24 and `signoff run` on every configuration under `signoff/`, which prints as it goes, and it ends by printing `signoff/pending`. `bash .ci/run` installs the system packages it needs, checks for the tools above and then runs `make check`. Either takes about 25 minutes on 8 cores (below). The last line of each `signoff run` is its verdict. Only `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` (exit status 0) means that every item that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` (exit status 1) that an item failed that is not listed there.

CI runs every bench at every corner, each ngspice run on one thread, and reruns the row of each planted fault (`tests/faults/`): C1 a decade low (lock_time row), a swapped pump (offset row) and a band search that steps the wrong way (logic bench). A run of `bash .ci/run` on a clean clone of commit d5c4eb1 with an empty HOME and 8 cores took 1,579 s (26 minutes) and 9,590 s of CPU (user 9,506 s, system 84 s, from `time`), under the 12,000 s that CI is held to. It ended `SIGNOFF OPEN`, with every row met except quadrature, which stands in `signoff/pending` with the items not built yet, and all three faults caught. Each bench prints its own CPU time, and the table gives each bench's share from that run, summed over its corners, values of N and samples, beside its share in the architecture's CPU budget.

| Bench | CPU in the CI run | Budget |
|---|---|---|
| lock (6 points) | 4,825 s (736 to 924 s a point) | 3,600 s |
| model (6 runs) | 536 s | 700 s |
| tuning, drift, supply, pump (3 corners each) | 384, 251, 459 and 385 s, 1,479 s in all | 1,300 s |
| logic | 299 s | 400 s with reset |
| faults (C1 at slow twice, the pump at three corners, the logic once) | 264 s | 800 s |
| quadrature (10 samples, N = 20 and 24) | 391 s | 800 s |
| duty (10 samples, N = 20 and 24) | 159 s | 200 s |
| jitter (slow, N = 20 and 24) | 525 s | 800 s |
| spur (3 corners) | 359 s | 400 s |
| flow (one run) | 284 s | 600 s |
| build, pytest and the behavioural loop | the rest of the 9,590 s | 300 s |

The lock bench and the ring benches are over their shares. The lock bench runs at 50 steps a ring cycle, because at 40 the whole deck at tt with N = 20 stopped on its time step (bench guide, Closed-loop bench), and its transistor run takes about 46 ms of CPU a time step over the whole deck.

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
