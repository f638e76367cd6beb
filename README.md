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

Each figure names the run that made it and whether it comes from the model, the schematic or the extraction. Nothing is drawn yet, so no figure comes from an extraction.

| Figure | Value | Run | Source |
|---|---|---|---|
| RESULTS | | | |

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
| `make lock-full` | the whole transistor loop settling from a 0.6 ns phase error at tt, N = 20 (long) |
| `make test` | pytest only |

## Closed-loop bench

The lock bench (`benches/loop.py lock`) uses the two-run form, because the whole transistor deck settling from a 0.6 ns phase error takes longer than 30 minutes of CPU time at the typical corner (see the timing below).

1. The ring, with its vtoi, bias and four loaded buffers, is simulated in the preset band at this corner, and its frequency against vctrl is fitted near the target.
2. The settling run places transistor refbuf, pfd, cp, lpf, bias and vtoi around the Verilog-A oscillator and divider (`model/vco.va`) with that fit. It starts from the preset vctrl with a 0.6 ns phase error and runs 1.2 us. `phase_error_ps` is the largest error over its last ten reference cycles.
3. The whole transistor deck is started in lock at the settled vctrl, with the first reference edge 60 ps ahead of the divider's first edge, for ten reference cycles. It gives `count_errors` (divider periods whose ring cycle count is not N), `wrong_sign` (1 when the pump's first correction moves vctrl the wrong way) and `power_mw` (both supplies over the ten cycles).

The bench checks that its header loads a corner and that the ring holds HBT stages, and it fails when a simulation fails, a band misses the target or the initial error is under 0.5 ns.

TIMING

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
