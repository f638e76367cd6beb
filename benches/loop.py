#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, crossings, cycle_counts, frequency, phase_error, read_raw  # noqa: E402
from model.fit import Corner, check_corner, filter_values, pump_currents  # noqa: E402
from model.loop import DESIGN_GAIN  # noqa: E402
from model.run_model import edge_errors, write_deck  # noqa: E402

REFERENCE = 100e6
BANDS = 32
TRIMS = 16
PUMP_UNIT = 25e-6
PUMP_STEP = 1.097
LOOP_GAIN = DESIGN_GAIN
FIT_OFFSET = 0.1
RING_STOP = 4e-9
RING_SKIP = 1.5e-9

RELEASE = 3e-9
RING_SETTLE = 2e-9
FIRST_PULSE = 8e-9

SETTLE_EDGE = 2.5e-9
SETTLE_ERROR = 0.3e-9
SETTLE_TIME = 1.0e-6
STEP = 0.5e-9
MIN_ERROR = 0.5e-9
MIN_SETTLE_ERROR = 0.1e-9
WINDOW = 10
MAX_CYCLES = 20
STEPS_PER_CYCLE = 50
MODEL_START = 2.5e-9

# Pump nodes that hold charge between pulses, taken in lock from the settling run
PUMP_NODES = ("vmid", "xcp.vmid_div", *(f"xcp.vmid_f{index}" for index in range(1, 8)),
              *(f"xcp.{node}" for node in ("nref", "dac_sum", "psum", "nsum", "pcas", "pb_mid", "pm", "ncas", "nb_mid",
                                           "pd_x", "pd_y", "cp_x", "cp_y", "nd_x", "nd_y", "up_x", "up_y", "up_z",
                                           "dn_x", "dn_y", "dn_z")))

OSDI = ROOT / "build" / "model" / "vco.osdi"
CPU = {"ring": 0.0, "blocks": 0.0, "settling": 0.0, "transistors": 0.0, "model": 0.0}


class SimulationError(Exception):
    pass


def ngspice(folder, name, text, account, stepping=False):
    """Run one deck in the bench folder and return its output. Only block decks may step gmin or sources."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for old in folder.glob(f"{name}*.raw"):
        old.unlink()
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    CPU[account] += after.children_user + after.children_system - before.children_user - before.children_system
    trouble = re.search(r"(?m)^\s*Error\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*|"
                        r".*no simulations run.*" + ("" if stepping else r"|.*gmin stepping.*|.*source stepping.*"),
                        output)
    if done.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed on {name} ({reason}); see {folder / name}.log")
    return output


def code_sources(ndiv, band, trim):
    """Bench sources for the logic's outputs: band, trim, pump and divider controls."""
    levels = {f"b{bit}": band >> bit & 1 for bit in range(5)}
    levels |= {f"trim{bit}": trim >> bit & 1 for bit in range(4)}
    levels |= {f"s{bit}": (ndiv - 20) >> bit & 1 for bit in range(3)}
    levels |= {"en": 1, "force_en": 0, "force_sel0": 0, "force_sel1": 0, "precharge": 0, "cal": 0, "gate": 0}
    return "\n".join(f"V{name} {name} 0 {'{vdd_cmos}' if level else '0'}" for name, level in levels.items())


def seconds(value):
    return f"{value * 1e9:.4f}n"


def state_lines(kind, state):
    """.nodeset or .ic lines for a dictionary of node voltages, six nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    return "\n".join(f"{kind} " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6))


def operating_point(path):
    """Node voltages of an operating point written to a raw file, internal device nodes left out."""
    wave = read_raw(path, plot="operating point")
    state = {}
    for name in wave.names:
        node = name.lower()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if "#" in node or "(" in node:
            continue
        state[node] = float(np.real(wave[name][0]))
    return state


# Ring with its vtoi, bias and four loaded buffers, as in the top level
RING = """* Smira ring in one band
.include %(header)s
.include %(netlist)s
.include %(root)s/circuits/smira.spice
.param level=%(vmid)g

Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Vvmid vmid 0 {vdd_cmos/2}
Vvctrl vctrl 0 {level}
Vprecharge precharge 0 0
%(bits)s

xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rpre iref_pre 0 5k
Rcp iref_cp 0 10k
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd_cmos 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring

* buffers, phases into 30 fF and 10 fF of wire
xbuf0 o0p o0n p0 p180 iref_buf vdd 0 cmlbuf
xbuf1 o1p o1n pre_p pre_n iref_buf vdd 0 cmlbuf
xbuf2 o2p o2n p90 p270 iref_buf vdd 0 cmlbuf
xbuf3 o3p o3n dummy_p dummy_n iref_buf vdd 0 cmlbuf
Cp0 p0 0 40f
Cp90 p90 0 40f
Cp180 p180 0 40f
Cp270 p270 0 40f
xload1 pre_p pre_n vdd 0 smira_dummy
xload3 dummy_p dummy_n vdd 0 smira_dummy
Cpre_p pre_p 0 8f
Cpre_n pre_n 0 8f
Cdummy_p dummy_p 0 8f
Cdummy_n dummy_n 0 8f

* Guess the balanced point and kick one node pair to start
.nodeset %(nodeset)s
Ikick o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.options method=trap
.control
%(runs)s
.endc
.end
"""
RING_SAVE = "v(o0p) v(o0n) v(xring.vb) v(iref_ring)"


def ring_run(options, band, levels):
    """Ring frequency in one band at each vctrl level, and the filtered bias it settles to."""
    bits = "\n".join(f"Vb{bit} b{bit} 0 {'{vdd_cmos}' if band >> bit & 1 else '0'}" for bit in range(5))
    nodeset = " ".join(f"v(o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    name = f"ring_b{band:02d}"
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alterparam level={level:.6g}", "reset", f"tran 2p {RING_STOP:g} 0 5p",
                 f"write {name}_{index}.raw {RING_SAVE}"]
    ngspice(options.folder, name, RING % dict(
        header=options.header, netlist=options.netlist, root=ROOT, vmid=options.vdd_cmos / 2, bits=bits,
        nodeset=nodeset, runs="\n".join(runs)), "ring", stepping=True)
    frequencies = []
    for index in range(len(levels)):
        wave = read_raw(options.folder / f"{name}_{index}.raw")
        frequencies.append(frequency(wave.time, wave["v(o0p)"] - wave["v(o0n)"], 0.0, skip=RING_SKIP))
    bias = {"vb": float(wave["v(xring.vb)"][0]), "vm": float(wave["v(iref_ring)"][0])}
    return np.array(frequencies), bias


def ring_state(options, band, vctrl):
    """Operating point of the ring deck in one band at vctrl, every node but the ring's outputs."""
    bits = "\n".join(f"Vb{bit} b{bit} 0 {'{vdd_cmos}' if band >> bit & 1 else '0'}" for bit in range(5))
    nodeset = " ".join(f"v(o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    ngspice(options.folder, "ring_state", RING % dict(
        header=options.header, netlist=options.netlist, root=ROOT, vmid=vctrl, bits=bits, nodeset=nodeset,
        runs="op\nwrite ring_state.raw"), "ring", stepping=True)
    return operating_point(options.folder / "ring_state.raw")


def core_guess(ring, idle):
    """Guess of the whole deck's nodes from the ring deck and the idle blocks, named as in the top level.

    The ring's outputs are left to the deck's own nodeset, the bias cell is taken from the ring deck,
    whose ring, buffer and vtoi loads are the real ones, and the pump, detector and reference path
    from the idle deck."""
    top = {"ref", "phase_ok"}
    guess = {}
    for node, value in ring.items():
        if (re.fullmatch(r"vdd|vdd_cmos|vctrl|vmid|precharge|b\d|o\d[pn]|iref_(cp|pre)|p\d+|(pre|dummy)_[pn]", node)
                or node.startswith("xload") or re.search(r"\.(t|dt|s1)$", node)):
            continue
        guess[f"xsmira.{node}"] = value
    for node, value in idle.items():
        if node.startswith(("xcp.", "xpfd.", "xrefbuf.")) or node in {"vmid", "up", "upb", "dn", "dnb", "fb", "iref_cp"} | top:
            if not re.search(r"\.(t|dt|s1)$", node):
                guess[node if node in top else f"xsmira.{node}"] = value
    return guess


def choose_band(options):
    """Band whose frequency at vmid lies nearest N x 100 MHz, and that frequency."""
    target = options.ndiv * REFERENCE
    vmid = options.vdd_cmos / 2
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = ring_run(options, band, [vmid])[0][0]
            print(f"lock: ring run, band {band:2d} at vmid: {measured[band] / 1e9:.4f} GHz", flush=True)
        return measured[band]

    # Higher codes run slower by a near-constant ratio a step. Narrow the bracket by interpolating
    # the logarithm of the frequency in the code.
    low, high = 0, BANDS - 1
    if at_vmid(low) <= target:
        return low, measured[low]
    if at_vmid(high) >= target:
        return high, measured[high]
    while high - low > 1:
        share = math.log(measured[low] / target) / math.log(measured[low] / measured[high])
        guess = min(max(round(low + share * (high - low)), low + 1), high - 1)
        if at_vmid(guess) > target:
            low = guess
        else:
            high = guess
    band = min((low, high), key=lambda code: abs(measured[code] - target))
    return band, measured[band]


def fit_ring(options, band, at_vmid):
    """f0 at vmid and K_vco of one band, from its frequency at vmid and two more vctrl levels."""
    vmid = options.vdd_cmos / 2
    (below, above), bias = ring_run(options, band, [vmid - FIT_OFFSET, vmid + FIT_OFFSET])
    if not below < at_vmid < above:
        raise MeasureError(f"band {band} does not rise with vctrl: {below / 1e9:.4f}, {at_vmid / 1e9:.4f} "
                           f"and {above / 1e9:.4f} GHz")
    kvco = (above - below) / (2 * FIT_OFFSET)
    fit = SimpleNamespace(band=band, f0=at_vmid, kvco=kvco, vmid=vmid, **bias)
    print(f"lock: ring run, band {band}: f0 {fit.f0 / 1e9:.4f} GHz at vmid {vmid:.3f} V, "
          f"K_vco {kvco / 1e6:.0f} MHz/V, vb {fit.vb:.4f} V", flush=True)
    return fit


def choose_trim(kvco, ndiv):
    """Trim code whose pump current lies nearest the one that restores the design loop gain."""
    wanted = LOOP_GAIN * ndiv / kvco
    code = round(math.log(wanted / PUMP_UNIT) / math.log(PUMP_STEP))
    return min(max(code, 0), TRIMS - 1), wanted


# Reference path, detector, pump, filter and bias, as the idle and settling decks both hold them
BLOCKS = """xrefbuf ref_in ref vdd_cmos 0 refbuf
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos 0 cp
xlpf vctrl vc1 0 lpf
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rring iref_ring 0 5k
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 10k
Rvtoi iref_vtoi 0 10k
"""


# Reference path, detector, pump, filter and bias idle at the start vctrl, for the initial state
IDLE = """* Smira detector and pump idle
.include %(header)s
.include %(netlist)s

Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}
Vref ref_in 0 0
Vfb fb 0 0
Vhold vctrl 0 %(vctrl)g
%(codes)s

""" + BLOCKS + """
.control
op
write idle.raw
.endc
.end
"""
IDLE_SKIP = {"vdd", "vdd_cmos", "ref_in", "iref_ring", "iref_buf", "iref_pre", "iref_vtoi"}


def idle_state(options, trim, vctrl):
    """Operating point of the reference path, detector, pump, filter and bias idle at vctrl."""
    codes = code_sources(options.ndiv, 0, trim)
    codes = "\n".join(line for line in codes.splitlines() if re.match(r"V(trim|en|force)", line))
    ngspice(options.folder, "idle", IDLE % dict(
        header=options.header, netlist=options.netlist, vctrl=vctrl, codes=codes), "blocks", stepping=True)
    state = {node: value for node, value in operating_point(options.folder / "idle.raw").items()
             if node not in IDLE_SKIP and not re.fullmatch(r"(b|trim|s)\d|en|force_\w+|cal|gate|precharge", node)}
    if "xcp.nref" not in state or "xpfd.rstb" not in state:
        raise MeasureError("the idle operating point lacks the pump or detector nodes")
    return state


def measure_blocks(options, trim, vctrl):
    """Pump current at the trim and vctrl, the filter's R1, C1 and C2, and the idle state at this corner."""
    corner = Corner(options.header, options.netlist, options.folder, options.corner, options.vdd, options.vdd_cmos)
    pump = pump_currents(corner, codes=[trim])
    r1, c1, c2 = filter_values(corner)
    CPU["blocks"] += sum(corner.cpu.values())
    blocks = SimpleNamespace(icp=pump.current(trim, vctrl), vmid=pump.vmid, r1=r1, c1=c1, c2=c2,
                             idle=idle_state(options, trim, vctrl))
    print(f"lock: pump run, trim {trim}: {blocks.icp * 1e6:.2f} uA at vctrl {vctrl:.3f} V, up/down mismatch "
          f"{pump.mismatch(trim, vctrl) * 100:.1f}%, vmid {blocks.vmid:.4f} V", flush=True)
    print(f"lock: filter run: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF", flush=True)
    return blocks


# Detector, pump and filter on transistors around the behavioural ring and divider
SETTLING = """* Smira settling run, behavioural ring and divider
.include %(header)s
.include %(netlist)s

* supplies
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* reference from a 50 ohm source with real edges
Vref ref_source 0 pulse(0 {vdd_cmos} %(ref_delay)s 150p 150p 4.85n 10n)
Rref ref_source ref_in 50
Cpad ref_in 0 200f
%(codes)s

""" + BLOCKS + """Cfb fb 0 15f

.model ring_model smira_vco f0=%(f0)g kvco=%(kvco)g v0=%(v0)g ndiv=%(ndiv)d level=%(level)g phase0=%(phase0)g
Nring vctrl ring_p ring_n fb phase ring_model

* Start from the idle blocks' own operating point, vctrl and the ring phase held
%(nodeset)s
.ic v(phase)=0 v(vctrl)=%(vctrl)g v(vc1)=%(vctrl)g
.options method=trap
.control
pre_osdi %(osdi)s
tran 10p %(stop)s 0 50p
write settle.raw v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn) %(pump)s
.endc
.end
"""


def lock_state(wave, ref, nodes):
    """Node voltages in lock, as long before the last reference edge as the transistor run spends before its
    first pulse, because the pump's cascode sources drift toward vctrl between pulses."""
    sample = ref[-1] - FIRST_PULSE
    if sample < wave.time[0] or len(ref) > 1 and sample < ref[-2]:
        raise MeasureError(f"no full reference cycle before {ref[-1] * 1e9:.2f} ns to take the lock state from")
    missing = [node for node in nodes if f"v({node})" not in wave]
    if missing:
        raise MeasureError(f"the settling run did not save {', '.join(missing)}")
    return {node: float(np.interp(sample, wave.time, wave[f"v({node})"])) for node in nodes}


def settle(options, fit, trim):
    """Settling run from the vctrl that gives N x 100 MHz, with the divider edge late."""
    vctrl = fit.vmid + (options.ndiv * REFERENCE - fit.f0) / fit.kvco
    phase0 = -2 * np.pi * REFERENCE * (SETTLE_EDGE + SETTLE_ERROR)
    idle = {node: value for node, value in options.blocks.idle.items() if node not in ("fb", "vctrl", "vc1")}
    ngspice(options.folder, "settle", SETTLING % dict(
        header=options.header, netlist=options.netlist, ref_delay=seconds(SETTLE_EDGE),
        codes=code_sources(options.ndiv, fit.band, trim), f0=fit.f0, kvco=fit.kvco, v0=fit.vmid,
        ndiv=options.ndiv, level=options.vdd_cmos, phase0=phase0, nodeset=state_lines(".nodeset", idle),
        vctrl=vctrl, stop=seconds(SETTLE_TIME), osdi=OSDI,
        pump=" ".join(f"v({node})" for node in PUMP_NODES)), "settling", stepping=True)
    wave = read_raw(options.folder / "settle.raw")
    if wave.time[-1] < 0.999 * SETTLE_TIME:
        raise SimulationError(f"the settling run stopped at {wave.time[-1] * 1e9:.1f} ns")
    ref, errors = edge_errors(wave, options.vdd_cmos / 2, 1 / REFERENCE)
    if len(ref) < 2 * WINDOW:
        raise MeasureError(f"the settling run paired only {len(ref)} edges")
    window = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])

    state = lock_state(wave, ref, ("vctrl", "vc1") + PUMP_NODES)
    settled = SimpleNamespace(
        start_vctrl=vctrl, initial_error=float(errors[0]), phase_error=float(np.max(np.abs(errors[-WINDOW:]))),
        final_error=float(np.mean(errors[-WINDOW:])), vctrl=state["vctrl"], vc1=state["vc1"], pump=state,
        reference_delay=SETTLE_ERROR - float(errors[0]))
    print(f"lock: settling run: {settled.initial_error * 1e12:.0f} ps at the first reference edge, "
          f"{settled.phase_error * 1e12:.1f} ps at most over the last {WINDOW} cycles (mean "
          f"{settled.final_error * 1e12:.1f} ps), vctrl {vctrl:.4f} V to {settled.vctrl:.4f} V, vc1 "
          f"{settled.vc1:.4f} V, {CPU['settling']:.0f} s of CPU", flush=True)
    print("lock: settling run, error every tenth cycle: "
          + " ".join(f"{error * 1e12:.0f}" for error in errors[::10]) + " ps", flush=True)
    return settled


# The whole transistor deck
TRANSISTORS = """* Smira closed loop on transistors
.include %(header)s
.include %(netlist)s
.include %(root)s/circuits/smira.spice

* supplies
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* reference from a 50 ohm source with real edges, placed once the divider runs
Vref ref_source 0 pulse(0 {vdd_cmos} 1u 150p 150p 4.85n 10n)
Rref ref_source ref_in 50
Cpad ref_in 0 200f
%(codes)s
Vrst rst_n 0 pwl(0 0 %(release)s 0 %(release_end)s {vdd_cmos})

* analog core of the top level, its logic pins driven by the bench
xsmira ref_in rst_n ref phase_ok q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 precharge cal gate s0 s1 s2
+ p0 p90 p180 p270 vdd vdd_cmos 0 smira_core

* serializer inputs
Cp0 p0 0 30f
Cp90 p90 0 30f
Cp180 p180 0 30f
Cp270 p270 0 30f

* Hold every node that the block runs know in the operating point, so that only the devices'
* own nodes, the divider and the ring are solved, then release them at the start. The filter
* and the pump's cascode sources take their values in lock from the settling run. Without
* the pump's state its first pulses only charge the cascode sources, which sit at vctrl
* when the pump idles. Guess the ring's balanced point and kick the ring to start.
%(state)s
.nodeset %(nodeset)s
Ikick xsmira.o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.options method=trap
.control
stop when v(xsmira.fb) > %(half)g
tran %(step)s %(limit)s 0 %(step)s

* Place the reference edge the step after the divider's first edge
meas tran divider_edge when v(xsmira.fb)=%(half)g rise=1
let source_edge = divider_edge + %(offset)g
let stop_time = divider_edge + %(span)g
alter @vref[pulse] = [ 0 %(level)g $&source_edge 150p 150p 4.85n 10n ]
delete all
stop when time > $&stop_time
resume
write %(raw)s v(ref) v(xsmira.fb) v(p0) v(p180) v(xsmira.vctrl) v(xsmira.vc1) v(phase_ok) i(vvdd) i(vvdd_cmos)
+ v(xsmira.xcp.up_y) v(xsmira.xcp.dn_y)
.endc
.end
"""


def transistor_deck(options, fit, trim, settled, cycles, name):
    state = dict(settled.guess)
    state |= {"xsmira.vctrl": settled.vctrl, "xsmira.vc1": settled.vc1,
              "xsmira.xcp.up_y": settled.pump["xcp.up_y"], "xsmira.xcp.dn_y": settled.pump["xcp.dn_y"]}
    step = 1 / (options.ndiv * REFERENCE * STEPS_PER_CYCLE)
    span = (cycles + 0.5) / REFERENCE
    nodeset = " ".join(f"v(xsmira.o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    return TRANSISTORS % dict(
        header=options.header, netlist=options.netlist, root=ROOT, codes=code_sources(options.ndiv, fit.band, trim),
        release=seconds(RELEASE), release_end=seconds(RELEASE + 0.1e-9), state=state_lines(".ic", state),
        nodeset=nodeset, half=options.vdd_cmos / 2, step=f"{step * 1e12:.3f}p",
        limit=seconds(RELEASE + 30e-9 + span), offset=STEP, span=span, level=options.vdd_cmos, raw=f"{name}.raw")


def judge_transistors(options, wave, kvco):
    """Phase error in every cycle, ring counts, first correction and power of the transistor run."""
    level = options.vdd_cmos / 2
    ref = crossings(wave.time, wave["v(ref)"], level, "rise")
    fb = crossings(wave.time, wave["v(xsmira.fb)"], level, "rise")
    ring = crossings(wave.time, wave["v(p0)"] - wave["v(p180)"], 0.0, "rise")
    if len(fb) < WINDOW + 1 or len(ref) < WINDOW:
        raise MeasureError(f"the transistor run gave {len(ref)} reference and {len(fb)} divider edges")
    ref = ref[ref < fb[-1] + 0.5 / REFERENCE]
    errors = phase_error(ref, fb)
    pairs = fb[np.searchsorted(fb, ref - 0.5 / REFERENCE)]

    # vctrl just before each pulse starts, the pump's kick after a reset having spread by then
    vctrl = wave["v(xsmira.vctrl)"]
    starts = np.minimum(ref, pairs) - 0.2e-9
    samples = np.interp(starts, wave.time, vctrl)

    # Ring frequency at the start vctrl, from the two cycles after the first divider edge less the
    # loop's own pull. The ring is still settling from its kick before that edge.
    inside = ring[(ring > fb[0] + RING_SETTLE) & (ring < fb[2])]
    if len(inside) < 10:
        raise MeasureError(f"the ring gave {len(inside)} cycles in the two cycles after the divider's first edge")
    middles = (inside[1:] + inside[:-1]) / 2
    pulled = kvco * (np.interp(middles, wave.time, vctrl) - samples[0])
    ring_frequency = float(np.mean(1 / np.diff(inside) - pulled))

    # Ring cycles in every divider period
    counts = cycle_counts(ring, fb)
    count_errors = int(np.sum(counts != options.ndiv))

    start_vc1 = float(np.interp(starts[0], wave.time, wave["v(xsmira.vc1)"]))
    wrong_sign = int(np.sign(samples[1] - samples[0]) != np.sign(errors[0]))

    # Power from both supplies over the last ten reference cycles
    span = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])
    supply = -(wave["i(vvdd)"] * options.vdd + wave["i(vvdd_cmos)"] * options.vdd_cmos)
    power = np.trapezoid(supply[span], wave.time[span]) / (wave.time[span][-1] - wave.time[span][0])

    # phase_ok at the end of every cycle
    phase_ok = np.interp(np.append(ref[1:], ref[-1] + 1 / REFERENCE) - 0.5e-9, wave.time, wave["v(phase_ok)"]) > level
    return SimpleNamespace(ref=ref, errors=errors, counts=counts, count_errors=count_errors, wrong_sign=wrong_sign,
                           power=float(power), phase_ok=phase_ok, vctrl=samples, ring_frequency=ring_frequency,
                           start_vctrl=float(samples[0]), start_vc1=start_vc1)


def run_model(options, fit, blocks, name, vctrl, vc1, ring_frequency, error, cycles):
    """Behavioural loop from a vctrl, ring frequency and phase error, with the blocks measured at this corner."""
    values = {"ndiv": options.ndiv, "f0": ring_frequency + fit.kvco * (blocks.vmid - vctrl), "kvco": fit.kvco,
              "vmid": blocks.vmid, "icp": blocks.icp, "r1": blocks.r1, "c1": blocks.c1,
              "c2": blocks.c2, "perr": error, "tstart": MODEL_START, "vlogic": options.vdd_cmos}
    folder = options.folder / name
    write_deck(folder, values, MODEL_START + (cycles + 1.5) / REFERENCE, 50e-12, OSDI)

    # Start at the transistors' vctrl and vc1, whatever frequency that gives
    deck, found = re.subn(r"(?m)^\.param vpre=.*$", f".param vpre={vctrl:.6g}", (folder / "loop.sp").read_text())
    deck, plates = re.subn(r"v\(vc1\)=\{vpre\}", f"v(vc1)={vc1:.6g}", deck)
    if found != 1 or plates != 1:
        raise MeasureError("the model deck has no single .param vpre line or vc1 start")
    ngspice(folder, "loop", deck, "model")
    wave = read_raw(folder / "loop.raw")
    _, errors = edge_errors(wave, options.vdd_cmos / 2, 1 / REFERENCE)
    if len(errors) < cycles:
        raise MeasureError(f"the model gave {len(errors)} phase errors, {cycles} needed")
    return errors


def cycles_to_half(errors):
    """Reference cycles until the phase error has fallen to half the step, None if never."""
    inside = np.flatnonzero(np.abs(errors) <= abs(errors[0]) / 2)
    return int(inside[0]) if len(inside) else None


def step_error(transistors, model):
    """Largest difference between the model's and the transistors' phase errors, as a share of the step."""
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(transistors) < 2 or len(model) < len(transistors):
        raise MeasureError(f"{len(model)} model cycles cannot cover {len(transistors)} transistor cycles")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))) or transistors[0] == 0:
        raise MeasureError("phase errors hold a NaN, or the step is zero")
    return float(np.max(np.abs(model[:len(transistors)] - transistors)) / abs(transistors[0]))


def step_response(options, fit, trim, settled):
    """Transistor run started in lock with the phase step, and the model started from the same state."""
    expected = -(STEP + settled.reference_delay)
    preview = run_model(options, fit, options.blocks, "model_preview", settled.vc1, settled.vc1,
                        options.ndiv * REFERENCE, expected, MAX_CYCLES)
    half = cycles_to_half(preview)
    cycles = MAX_CYCLES if half is None else min(max(WINDOW + 1, half + 3), MAX_CYCLES)
    print(f"lock: model preview: a {expected * 1e12:.0f} ps step falls to half in "
          f"{half} cycles, so the transistor run lasts {cycles} cycles", flush=True)

    ngspice(options.folder, "transistors", transistor_deck(options, fit, trim, settled, cycles, "transistors"),
            "transistors", stepping=True)
    wave = read_raw(options.folder / "transistors.raw")
    run = judge_transistors(options, wave, fit.kvco)
    print(f"lock: transistor run: ring at {run.ring_frequency / 1e9:.4f} GHz in place at the step's vctrl "
          f"(target {options.ndiv * REFERENCE / 1e9:.2f}), {CPU['transistors']:.0f} s of CPU", flush=True)
    print("lock: transistor run, every reference cycle:")
    print(" cycle  error_ps  phase_ok  vctrl_v  ring_cycles")
    for index, error in enumerate(run.errors):
        count = run.counts[index] if index < len(run.counts) else -1
        print(f" {index:5d}  {error * 1e12:8.1f}  {int(run.phase_ok[index]):8d}  {run.vctrl[index]:.5f}  {count:11d}")

    model = run_model(options, fit, options.blocks, "model", run.start_vctrl, run.start_vc1, run.ring_frequency,
                      float(run.errors[0]), len(run.errors))
    run.step_error = step_error(run.errors, model)
    run.half = cycles_to_half(run.errors)
    print(" cycle  transistors_ps  model_ps")
    lines = ["cycle,transistors_ps,model_ps"]
    for index in range(len(run.errors)):
        print(f" {index:5d}  {run.errors[index] * 1e12:14.1f}  {model[index] * 1e12:8.1f}")
        lines.append(f"{index},{run.errors[index] * 1e12:.2f},{model[index] * 1e12:.2f}")
    (options.folder / "step.csv").write_text("\n".join(lines) + "\n")
    return run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ndiv", type=lambda text: int(float(text)), default=os.environ.get("SIGNOFF_NDIV"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vdd-cmos", type=float, default=os.environ.get("SIGNOFF_VDD_CMOS"))
    options = parser.parse_args()
    missing = [name for name, value in vars(options).items() if value is None]
    if missing:
        sys.exit(f"lock: missing {', '.join(missing)} (set the SIGNOFF_ variables or give the options)")
    if not OSDI.is_file():
        sys.exit(f"lock: {OSDI} is missing, run make model first")
    options.folder = Path(options.dir).resolve()
    options.folder.mkdir(parents=True, exist_ok=True)
    options.header = Path(options.header).resolve()
    options.netlist = Path(options.netlist).resolve()
    ensure_spiceinit(options.folder)
    print(f"lock: corner {options.corner}, N = {options.ndiv}", flush=True)

    try:
        check_corner(Corner(options.header, options.netlist, options.folder, options.corner, options.vdd,
                            options.vdd_cmos))

        # Preset band and trim from the ring at this corner
        band, at_vmid = choose_band(options)
        fit = fit_ring(options, band, at_vmid)
        trim, wanted = choose_trim(fit.kvco, options.ndiv)
        print(f"lock: preset band {band}, trim {trim} (I_cp {PUMP_UNIT * PUMP_STEP ** trim * 1e6:.1f} uA "
              f"for {wanted * 1e6:.1f} uA), {CPU['ring']:.0f} s of CPU", flush=True)

        start = fit.vmid + (options.ndiv * REFERENCE - fit.f0) / fit.kvco
        options.blocks = measure_blocks(options, trim, start)
        settled = settle(options, fit, trim)
        if abs(settled.initial_error) < MIN_SETTLE_ERROR:
            raise MeasureError(f"the settling run starts {settled.initial_error * 1e12:.0f} ps off, under "
                               f"{MIN_SETTLE_ERROR * 1e12:.0f} ps")
        settled.guess = core_guess(ring_state(options, band, settled.vctrl), options.blocks.idle)
        run = step_response(options, fit, trim, settled)
    except (MeasureError, SimulationError) as error:
        sys.exit(f"lock: {error}")
    if abs(run.errors[0]) < MIN_ERROR:
        sys.exit(f"lock: the transistor run starts {run.errors[0] * 1e12:.0f} ps off, under 0.5 ns")
    if run.half is None:
        print(f"lock: the transistors' phase error did not fall to half of {run.errors[0] * 1e12:.0f} ps "
              f"in {len(run.errors)} cycles, so the comparison covers only the start of the response")

    # Report each figure with the run that made it
    print(f"lock: corner {options.corner}, N = {options.ndiv}, band {band}, trim {trim}")
    print("lock: phase_error_ps and initial_error_ps from the settling run (behavioural ring and divider, "
          "transistor refbuf, pfd, cp, lpf and bias)")
    print("lock: count_errors, wrong_sign, power_mw and step_ps from the transistor run (whole deck on transistors)")
    print("lock: step_error_pct from the transistor run against the model (behavioural loop with the ring, pump "
          "and filter measured at this corner)")
    total = sum(CPU.values())
    figures = {
        "phase_error_ps": settled.phase_error * 1e12,
        "initial_error_ps": settled.initial_error * 1e12,
        "count_errors": run.count_errors,
        "wrong_sign": run.wrong_sign,
        "power_mw": run.power * 1e3,
        "step_ps": run.errors[0] * 1e12,
        "half_cycles": -1 if run.half is None else run.half,
        "step_error_pct": run.step_error * 100,
        "ring_cpu_s": CPU["ring"] + CPU["blocks"],
        "settle_cpu_s": CPU["settling"],
        "transistor_cpu_s": CPU["transistors"],
        "model_cpu_s": CPU["model"],
        "total_cpu_s": total,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ensure_spiceinit(folder):
    """Load the kit's OSDI models in a bench folder that lacks a .spiceinit."""
    path = folder / ".spiceinit"
    if path.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
