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
TRIMS = 21
PUMP_UNIT = 15e-6
PUMP_STEP = 1.097
LOOP_GAIN = DESIGN_GAIN
FIT_OFFSET = 0.1
RING_STOP = 4e-9
RING_SKIP = 1.5e-9

# The lower half of the bands runs longer, because the slowest band of the drawn
# ring runs near 1.0 GHz at slow and 0.91 GHz at ss and -40 C, which left two
# crossings after the skip in 4 ns
SLOW_BANDS = 16
SLOW_RING_STOP = 6e-9

RING_SETTLE = 2e-9
FIRST_PULSE = 9e-9
HOLD_RELEASE = 1e-9
HOLD_CONDUCTANCE = 1.0
SHUNTS = (1e12, 1e11, 1e10)

# Keep the holds on for BAND_SETTLE after the writes, because a band bit of the reset band falls
# about 8.5 ns after its write at slow. The extra edge comes after the detector's reset and early
# enough that the divider edge after the one that clears it finds the holds released.
BAND_SETTLE = 10e-9
LAST_EDGE_GAP = 3e-9

# Register writes in manual mode, one a configuration edge from the third after reset release
RESET_RELEASE = 0.2e-9
CONFIG_EDGES = tuple((index + 1) * 1e-9 for index in range(5))
BAND_ADDRESS, TRIM_ADDRESS, CTRL_ADDRESS = 1, 2, 0
MANUAL_BIT = 1 << 5

SETTLE_EDGE = 2.5e-9
SETTLE_ERROR = 0.3e-9
SETTLE_TIME = 1.0e-6
STEP = 0.5e-9
MIN_ERROR = 0.5e-9
MIN_SETTLE_ERROR = 0.1e-9
WINDOW = 10
MAX_CYCLES = 20
CYCLES_PAST_HALF = 1
PAST_EDGE = 2e-9

# At 40 steps a cycle the whole deck at tt with N = 20 stopped on a time step too small at 14 to
# 62 ns, at every node shunt, with the present ring. It runs through at 50.
STEPS_PER_CYCLE = 50
MODEL_START = 2.5e-9

# Pump nodes that hold charge between pulses, taken in lock from the settling run
PUMP_NODES = ("vmid", "xcp.vmid_div", *(f"xcp.vmid_f{index}" for index in range(1, 8)),
              *(f"xcp.{node}" for node in ("nref", "dac_sum", "psum", "nsum", "pcas", "pb_mid", "pm", "ncas", "nb_mid",
                                           "pd_x", "cp_x", "nd_x", "up_x", "up_y", "up_z", "dn_x", "dn_y", "dn_z",
                                           "pgate", "dump", "bf_s", "bf_d", "bf_o", "rep", "rep_ux", "rep_uy",
                                           "rep_nx", "rep_ny", "ra_s", "ra_d", "ra_pa", "ra_pb")))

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
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    CPU[account] += cpu
    print(f"lock: {deck.name} took {cpu:.1f} s of CPU", flush=True)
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
    levels |= {f"trim{bit}": trim >> bit & 1 for bit in range(5)}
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
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring
* top-level route from each ring node to its buffer, estimated
Croute_o0p o0p 0 10f
Croute_o0n o0n 0 10f
Croute_o1p o1p 0 10f
Croute_o1n o1n 0 10f
Croute_o2p o2p 0 10f
Croute_o2n o2n 0 10f
Croute_o3p o3p 0 10f
Croute_o3n o3n 0 10f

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


def step_cap(ndiv):
    """Largest time step of the ring runs and the transistor run, STEPS_PER_CYCLE a cycle at N x 100 MHz.

    The ring runs take the transistor run's cap, because trap integration at this cap runs the ring
    fast (band 31 at fast read 2.0040 GHz at 40 steps a cycle and 1.9954 GHz at 50), and the settling
    run must hold the ring that the whole deck simulates."""
    return 1 / (ndiv * REFERENCE * STEPS_PER_CYCLE)


def ring_run(options, band, levels, stop=None):
    """Ring frequency in one band at each vctrl level, and the filtered bias it settles to."""
    if stop is None:
        stop = SLOW_RING_STOP if band >= SLOW_BANDS else RING_STOP
    bits = "\n".join(f"Vb{bit} b{bit} 0 {'{vdd_cmos}' if band >> bit & 1 else '0'}" for bit in range(5))
    nodeset = " ".join(f"v(o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    name = f"ring_b{band:02d}"
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alterparam level={level:.6g}", "reset", f"tran 2p {stop:g} 0 {step_cap(options.ndiv):.4g}",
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
    """Guess of the whole deck's nodes from the ring deck and the idle blocks, named inside the top level.

    The ring's outputs are left to the deck's own nodeset, the bias cell is taken from the ring deck,
    whose ring, buffer and vtoi loads are the real ones, and the pump, detector and reference path
    from the idle deck. Nodes that follow the band codes are left to the operating point, because the
    logic drives band 0 and trim 0 there, and so is the pump, whose lock state the deck holds apart."""
    top = {"ref", "phase_ok"}
    guess = {}
    for node, value in ring.items():
        if (re.fullmatch(r"vdd|vdd_cmos|vctrl|vmid|precharge|b\d|o\d[pn]|iref_(cp|pre)|p\d+|(pre|dummy)_[pn]", node)
                or node.startswith("xload") or re.search(r"\.(t|dt|s1)$", node)
                or re.fullmatch(r"xring\.([gh]\d|s\d|s\db|xl\d[._]nb)", node)):
            continue
        guess[f"xcore.{node}"] = value
    for node, value in idle.items():
        if node.startswith(("xcp.", "xpfd.", "xrefbuf.")) or node in {"vmid", "up", "upb", "dn", "dnb", "fb", "iref_cp"} | top:
            if re.search(r"\.(t|dt|s1)$", node) or node.startswith("xcp."):
                continue
            guess[node if node in top else f"xcore.{node}"] = value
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
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos 0 cp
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
    for task, cpu in corner.cpu.items():
        print(f"lock: {task}.sp took {cpu:.1f} s of CPU", flush=True)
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

""" + BLOCKS + """
* The model's divider drives fb through the counter's kit buffer, as on the chip,
* because the detector's flops time the model's slow ideal edge differently.
xfbbuf fb divided vdd_cmos 0 sg13g2_buf_2
cw_ref ref 0 15f
cw_fb fb 0 15f

.model ring_model smira_vco f0=%(f0)g kvco=%(kvco)g v0=%(v0)g ndiv=%(ndiv)d level=%(level)g phase0=%(phase0)g
Nring vctrl ring_p ring_n divided phase ring_model

* Start from the idle blocks' own operating point, vctrl and the ring phase held
%(nodeset)s
.ic v(phase)=0 v(vctrl)=%(vctrl)g v(vc1)=%(vctrl)g
.options method=trap
.control
pre_osdi %(osdi)s
tran 10p %(stop)s 0 50p
write settle.raw v(ref) v(fb) v(divided) v(vctrl) v(vc1) v(up) v(dn) %(pump)s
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


def settling_deck(options, fit, trim, vctrl):
    """Settling deck text, with the divider edge late by SETTLE_ERROR at the model's output."""
    phase0 = -2 * np.pi * REFERENCE * (SETTLE_EDGE + SETTLE_ERROR)
    idle = {node: value for node, value in options.blocks.idle.items() if node not in ("fb", "vctrl", "vc1")}
    return SETTLING % dict(
        header=options.header, netlist=options.netlist, ref_delay=seconds(SETTLE_EDGE),
        codes=code_sources(options.ndiv, fit.band, trim), f0=fit.f0, kvco=fit.kvco, v0=fit.vmid,
        ndiv=options.ndiv, level=options.vdd_cmos, phase0=phase0, nodeset=state_lines(".nodeset", idle),
        vctrl=vctrl, stop=seconds(SETTLE_TIME), osdi=OSDI,
        pump=" ".join(f"v({node})" for node in PUMP_NODES))


def settle(options, fit, trim):
    """Settling run from the vctrl that gives N x 100 MHz, with the divider edge late."""
    vctrl = fit.vmid + (options.ndiv * REFERENCE - fit.f0) / fit.kvco
    ngspice(options.folder, "settle", settling_deck(options, fit, trim, vctrl), "settling", stepping=True)
    wave = read_raw(options.folder / "settle.raw")
    if wave.time[-1] < 0.999 * SETTLE_TIME:
        raise SimulationError(f"the settling run stopped at {wave.time[-1] * 1e9:.1f} ns")
    ref, errors = edge_errors(wave, options.vdd_cmos / 2, 1 / REFERENCE)
    if len(ref) < 2 * WINDOW:
        raise MeasureError(f"the settling run paired only {len(ref)} edges")
    window = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])

    # Delays of the fb buffer and the reference path
    half = options.vdd_cmos / 2
    buffer_delay = float(phase_error(crossings(wave.time, wave["divided"], half, "rise"),
                                     crossings(wave.time, wave["fb"], half, "rise"))[0])

    state = lock_state(wave, ref, ("vctrl", "vc1") + PUMP_NODES)
    settled = SimpleNamespace(
        start_vctrl=vctrl, initial_error=float(errors[0]), phase_error=float(np.max(np.abs(errors[-WINDOW:]))),
        final_error=float(np.mean(errors[-WINDOW:])), vctrl=state["vctrl"], vc1=state["vc1"], pump=state,
        reference_delay=SETTLE_ERROR + buffer_delay - float(errors[0]))
    print(f"lock: settling run: {settled.initial_error * 1e12:.0f} ps at the first reference edge, "
          f"{settled.phase_error * 1e12:.1f} ps at most over the last {WINDOW} cycles (mean "
          f"{settled.final_error * 1e12:.1f} ps), vctrl {vctrl:.4f} V to {settled.vctrl:.4f} V, vc1 "
          f"{settled.vc1:.4f} V, fb buffer {buffer_delay * 1e12:.0f} ps, reference path "
          f"{settled.reference_delay * 1e12:.0f} ps, {CPU['settling']:.0f} s of CPU", flush=True)
    print("lock: settling run, error every tenth cycle: "
          + " ".join(f"{error * 1e12:.0f}" for error in errors[::10]) + " ps", flush=True)
    return settled


# The whole transistor deck, with the logic in d_cosim
TRANSISTORS = """* Smira closed loop on transistors
.include %(header)s
.include %(netlist)s
.include %(root)s/circuits/smira.spice

* supplies
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* reference from a 50 ohm source with real edges: the configuration edges, then the
* 100 MHz reference placed once the divider runs
Vconfig ref_config 0 pwl(%(config)s)
Vstep ref_source ref_config pulse(0 {vdd_cmos} 1u 150p 150p 4.85n 10n)
Rref ref_source ref_in 50
Cpad ref_in 0 200f

* reset release and register writes
Vrst rst_n 0 pwl(0 0 %(release)s 0 %(release_end)s {vdd_cmos})
%(registers)s

xsmira ref_in rst_n reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ p0 p90 p180 p270 lock lol cal_fail band0 band1 band2 band3 band4
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 vdd vdd_cmos 0 smira

* serializer inputs
Cp0 p0 0 30f
Cp90 p90 0 30f
Cp180 p180 0 30f
Cp270 p270 0 30f

* The logic starts with band 0 and trim 0, takes its reset codes at the first edge and keeps the
* pump off until the writes are in, so hold the filter, the pump's bias and cascode nodes, its
* reference current and the ring's filtered bias line at their lock values until the divider
* edge after the writes has cleared the detector. Without the holds the pump's bias needs about
* 50 ns to come back from a few nanoseconds off, and the band codes on the way take charge from
* the ring's bias filter.
Vhold hold 0 pulse(1 1 0 100p 100p 1 2)
%(holds)s

* Hold every other node that the block runs know in the operating point, then release it at
* the start. Guess the ring's balanced point and kick the ring to start.
%(state)s
.nodeset %(nodeset)s
Ikick xsmira.xcore.o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)

* A shunt of 10 Gohm or more on every node lets gmin stepping finish at slow, and draws
* under 0.1 nA from vctrl
.options method=trap rshunt=%(shunt)g
.control

* The logic's XSPICE devices make ngspice cut trtol from 7 to 1. Keep 7, as in the ring runs,
* which have none, so that both decks integrate the ring alike at the coarse step limit.
set xtrtol=7
stop when time > %(config_done)g
tran %(step)s %(limit)s 0 %(step)s

* Release the holds once a divider edge has cleared the detector after the writes, and no
* sooner than %(band_settle)s after the last write, so that the ring's band lines have settled
delete all
stop when v(xsmira.xcore.xpfd.qu) < %(half)g
resume
meas tran clear_edge when v(xsmira.xcore.xpfd.qu)=%(half)g fall=1 td=%(last_edge)g
let release_at = clear_edge + %(hold_release)g
if release_at < %(earliest)g
  let release_at = %(earliest)g
end
alter @vhold[pulse] = [ 1 0 $&release_at 100p 100p 1 2 ]
delete all
stop when time > $&release_at
resume

* Place the reference edge the step after the first divider edge after the release. Wait for fb
* to be low first, because the release can fall while fb is high, which would stop the run at once.
delete all
stop when v(xsmira.xcore.fb) < %(half)g
resume
delete all
stop when v(xsmira.xcore.fb) > %(half)g
resume
meas tran step_edge when v(xsmira.xcore.fb)=%(half)g rise=1 td=$&release_at
let source_edge = step_edge + %(offset)g
alter @vstep[pulse] = [ 0 %(level)g $&source_edge 150p 150p 4.85n 10n ]
delete all

* Run cycle by cycle until the error has fallen to half of the step, and a little beyond
let cycle = 0
let first = 0
let half_at = -1
let running = 1
while running > 0
  let until = source_edge + cycle * %(period)g + %(late)g
  stop when time > $&until
  resume
  delete all
  let window = until - %(period)g + %(early)g
  meas tran ref_edge when v(xsmira.ref)=%(half)g rise=1 td=$&window
  meas tran fb_edge when v(xsmira.xcore.fb)=%(half)g rise=1 td=$&window
  let error = fb_edge - ref_edge
  if cycle = 0
    let first = error
  end
  if half_at < 0
    if abs(error) <= abs(first) / 2
      let half_at = cycle
    end
  end
  let cycle = cycle + 1
  if cycle >= %(max_cycles)d
    let running = 0
  end
  if half_at >= 0
    if cycle > half_at + %(past_half)d
      if cycle >= %(min_cycles)d
        let running = 0
      end
    end
  end
end
echo "transistor run: $&cycle cycles, half at cycle $&half_at"
write %(raw)s v(xsmira.ref) v(xsmira.xcore.fb) v(p0) v(p180) v(xsmira.xcore.vctrl) v(xsmira.xcore.vc1)
+ v(xsmira.phase_ok) v(lock) v(band0) v(band1) v(band2) v(band3) v(band4) v(cp_trim0) v(cp_trim1) v(cp_trim2)
+ v(cp_trim3) v(cp_trim4) v(xsmira.en) v(hold) i(vvdd) i(vvdd_cmos) v(xsmira.xcore.xcp.up_y) v(xsmira.xcore.xcp.dn_y)
+ v(xsmira.xcore.xpfd.qu) v(xsmira.xcore.xpfd.qd) v(xsmira.xcore.xring.s4) v(xsmira.xcore.xring.vb)
.endc
.end
"""


def config_edges():
    """Configuration edges, and one more edge after the writes. A divider edge just before the
    last write can leave the detector in reset at that write's edge, which is then lost and leaves
    nothing for a divider edge to clear."""
    return CONFIG_EDGES + (CONFIG_EDGES[-1] + LAST_EDGE_GAP,)


def config_writes(ndiv, band, trim):
    """Register writes for manual mode: BAND, TRIM, then CTRL with manual and N."""
    return [(BAND_ADDRESS, band), (TRIM_ADDRESS, trim), (CTRL_ADDRESS, MANUAL_BIT | (ndiv - 20))]


def register_sources(writes, edges, level="{vdd_cmos}"):
    """Sources for reg_we, reg_addr and reg_wdata, each write held from half a cycle before its
    edge to half a cycle after, starting at the third edge."""
    if len(edges) < len(writes) + 2:
        raise MeasureError(f"{len(edges)} configuration edges cannot carry {len(writes)} writes after the reset sync")
    spacing = edges[1] - edges[0]
    times = [edges[2] + (index - 0.5) * spacing for index in range(len(writes) + 1)]
    ramp = 50e-12

    def pwl(values):
        points = [(0.0, 0)]
        for time, value in zip(times, values + [0]):
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + ramp, value)]
        return " ".join(f"{seconds(time)} {level if value else 0}" for time, value in points)

    def source(name, node, values):
        return f"V{name} {node} 0 pwl({pwl(values)})" if any(values) else f"V{name} {node} 0 0"

    lines = [source("we", "reg_we", [1] * len(writes))]
    lines += [source(f"addr{bit}", f"reg_addr{bit}", [address >> bit & 1 for address, _ in writes]) for bit in range(4)]
    lines += [source(f"wdata{bit}", f"reg_wdata{bit}", [data >> bit & 1 for _, data in writes]) for bit in range(8)]
    return "\n".join(lines)


def config_pulses(edges, width=0.5e-9, ramp=100e-12):
    """PWL points of one pulse at each configuration edge."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{seconds(edge)} 0", f"{seconds(edge + ramp)} {{vdd_cmos}}",
                   f"{seconds(edge + width)} {{vdd_cmos}}", f"{seconds(edge + width + ramp)} 0"]
    return " ".join(points)


def hold_lines(values):
    """Behavioural conductances that hold nodes at their values while v(hold) is 1."""
    return "\n".join(f"Bhold{index} {node} 0 i={HOLD_CONDUCTANCE:g}*v(hold)*(v({node})-{value:.6g})"
                     for index, (node, value) in enumerate(values.items()))


def transistor_deck(options, fit, trim, settled, name, shunt=1e12):
    held = {"xcore.vctrl": settled.vctrl, "xcore.vc1": settled.vc1}
    held |= {f"xcore.{node}": settled.pump[node] for node in PUMP_NODES}
    for node in ("xcore.iref_cp", "xcore.xring.vb"):
        if node not in settled.guess:
            raise MeasureError(f"the block runs give no value for {node}")
        held[node] = settled.guess[node]
    state = {f"xsmira.{node}": value for node, value in settled.guess.items() if node not in held}
    held = {f"xsmira.{node}": value for node, value in held.items()}
    period = 1 / REFERENCE
    step = step_cap(options.ndiv)
    nodeset = " ".join(f"v(xsmira.xcore.o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    min_cycles = WINDOW + 1
    edges = config_edges()
    return TRANSISTORS % dict(
        header=options.header, netlist=options.netlist, root=ROOT, config=config_pulses(edges),
        release=seconds(RESET_RELEASE), release_end=seconds(RESET_RELEASE + 0.1e-9),
        registers=register_sources(config_writes(options.ndiv, fit.band, trim), CONFIG_EDGES),
        holds=hold_lines(held), state=state_lines(".ic", state), nodeset=nodeset, half=options.vdd_cmos / 2,
        step=f"{step * 1e12:.3f}p", limit=seconds(edges[-1] + (MAX_CYCLES + 4) * period),
        config_done=edges[-1] + 0.5e-9, last_edge=edges[-1], earliest=CONFIG_EDGES[-1] + BAND_SETTLE,
        band_settle=f"{BAND_SETTLE * 1e9:g} ns",
        hold_release=HOLD_RELEASE, offset=STEP, level=options.vdd_cmos, period=period,
        late=PAST_EDGE, early=0.05 * period, max_cycles=MAX_CYCLES, past_half=CYCLES_PAST_HALF,
        min_cycles=min_cycles, shunt=shunt, raw=f"{name}.raw")


def logic_codes(wave, level, time):
    """Band and trim that the logic drives at a time."""
    band = sum(int(np.interp(time, wave.time, wave[f"v(band{bit})"]) > level) << bit for bit in range(5))
    trim = sum(int(np.interp(time, wave.time, wave[f"v(cp_trim{bit})"]) > level) << bit for bit in range(5))
    return band, trim


def judge_transistors(options, wave, kvco, edges=len(CONFIG_EDGES)):
    """Phase error in every cycle, ring counts, first correction and power of the transistor run."""
    level = options.vdd_cmos / 2
    ref = crossings(wave.time, wave["v(xsmira.ref)"], level, "rise")
    fb = crossings(wave.time, wave["v(xsmira.xcore.fb)"], level, "rise")
    ring = crossings(wave.time, wave["v(p0)"] - wave["v(p180)"], 0.0, "rise")
    if len(fb) < WINDOW + 2 or len(ref) < WINDOW:
        raise MeasureError(f"the transistor run gave {len(ref)} reference and {len(fb)} divider edges")

    # The holds let go after the configuration, with the detector idle and the pump on, and before
    # the divider edge of the step
    released = crossings(wave.time, wave["v(hold)"], 0.5, "fall")
    if len(released) != 1:
        raise MeasureError(f"the holds were released {len(released)} times")
    configuration = ref[ref < released[0]]
    if len(configuration) != edges:
        raise MeasureError(f"{len(configuration)} reference edges before the holds' release, "
                           f"{edges} configuration edges placed")
    idle = [name for name in ("v(xsmira.xcore.xpfd.qu)", "v(xsmira.xcore.xpfd.qd)")
            if np.interp(released[0], wave.time, wave[name]) > level]
    if idle or np.interp(released[0], wave.time, wave["v(xsmira.en)"]) < level:
        raise MeasureError(f"at the holds' release the detector holds {', '.join(idle) or 'no pulse'} and en is "
                           f"{np.interp(released[0], wave.time, wave['v(xsmira.en)']):.2f} V")

    # Divider periods from the last configuration edge on, the step from the first edge after the release
    fb = fb[fb > configuration[-1]]
    after = fb[fb > released[0]]
    if len(after) < WINDOW + 1:
        raise MeasureError(f"the transistor run gave {len(after)} divider edges after the holds' release")
    step_edge = after[0]
    ref = ref[(ref > released[0]) & (ref < fb[-1] + 0.5 / REFERENCE)]
    errors = phase_error(ref, fb)
    pairs = fb[np.searchsorted(fb, ref - 0.5 / REFERENCE)]

    # vctrl just before each pulse starts, the pump's kick after a reset having spread by then
    vctrl = wave["v(xsmira.xcore.vctrl)"]
    starts = np.minimum(ref, pairs) - 0.2e-9
    samples = np.interp(starts, wave.time, vctrl)

    # Ring frequency at the start vctrl, from the two cycles after the first divider edge less the
    # loop's own pull
    following = fb[fb >= step_edge]
    inside = ring[(ring > step_edge + RING_SETTLE) & (ring < following[2])]
    if len(inside) < 10:
        raise MeasureError(f"the ring gave {len(inside)} cycles in the two cycles after the divider's first edge")
    middles = (inside[1:] + inside[:-1]) / 2
    pulled = kvco * (np.interp(middles, wave.time, vctrl) - samples[0])
    ring_frequency = float(np.mean(1 / np.diff(inside) - pulled))

    # Ring cycles in every divider period
    counts = cycle_counts(ring, fb)
    count_errors = int(np.sum(counts != options.ndiv))
    periods = np.searchsorted(fb, pairs)
    cycle_count = np.array([counts[index] if index < len(counts) else -1 for index in periods])

    start_vc1 = float(np.interp(starts[0], wave.time, wave["v(xsmira.xcore.vc1)"]))
    wrong_sign = int(np.sign(samples[1] - samples[0]) != np.sign(errors[0]))

    # Power from both supplies over the last ten reference cycles
    span = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])
    supply = -(wave["i(vvdd)"] * options.vdd + wave["i(vvdd_cmos)"] * options.vdd_cmos)
    power = np.trapezoid(supply[span], wave.time[span]) / (wave.time[span][-1] - wave.time[span][0])

    # phase_ok and the logic's lock flag at the end of every cycle
    ends = np.append(ref[1:], ref[-1] + 1 / REFERENCE) - 0.5e-9
    phase_ok = np.interp(ends, wave.time, wave["v(xsmira.phase_ok)"]) > level
    lock = np.interp(np.minimum(ends, wave.time[-1]), wave.time, wave["v(lock)"]) > level
    codes = logic_codes(wave, level, starts[0])
    return SimpleNamespace(ref=ref, errors=errors, counts=counts, count_errors=count_errors, wrong_sign=wrong_sign,
                           power=float(power), phase_ok=phase_ok, lock=lock, vctrl=samples,
                           ring_frequency=ring_frequency, start_vctrl=float(samples[0]), start_vc1=start_vc1,
                           codes=codes, step_edge=float(step_edge), cycle_count=cycle_count, configuration=configuration,
                           released=float(released[0]))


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


def early_failure(message, configured):
    """True for a failed operating point, or a time step too small before the configuration is done."""
    if "op failed" in message:
        return True
    stopped = re.search(r"[Tt]imestep too small; time = ([-+0-9.eE]+)", message)
    return bool(stopped) and float(stopped.group(1)) < configured


def step_response(options, fit, trim, settled):
    """Transistor run started in lock with the phase step, and the model started from the same state."""
    writes = config_writes(options.ndiv, fit.band, trim)
    edges = config_edges()
    print("lock: transistor run: reset released at " f"{RESET_RELEASE * 1e9:.1f} ns, configuration edges at "
          + ", ".join(f"{edge * 1e9:.0f}" for edge in edges) + " ns, writes from the third: "
          + ", ".join(f"address {address} = 0x{data:02x}" for address, data in writes), flush=True)
    # Step the node shunt down only where the operating point fails with the larger one, or the run
    # stops on its time step before the configuration is done, as it did once at 26 ps at fast
    for shunt in SHUNTS:
        try:
            ngspice(options.folder, "transistors", transistor_deck(options, fit, trim, settled, "transistors", shunt),
                    "transistors", stepping=True)
            break
        except SimulationError as error:
            if not early_failure(str(error), edges[-1]) or shunt == SHUNTS[-1]:
                raise
            print(f"lock: transistor run: failed at the start with rshunt={shunt:g} ({error}), "
                  f"{CPU['transistors']:.0f} s of CPU so far", flush=True)
    print(f"lock: transistor run: rshunt={shunt:g}", flush=True)
    wave = read_raw(options.folder / "transistors.raw")
    run = judge_transistors(options, wave, fit.kvco, len(edges))
    if run.codes != (fit.band, trim):
        raise MeasureError(f"the logic drives band {run.codes[0]} and trim {run.codes[1]} at the step, "
                           f"not the written {fit.band} and {trim}")
    print(f"lock: transistor run: the logic drives band {run.codes[0]} and trim {run.codes[1]} at the step; "
          f"holds released at {run.released * 1e9:.2f} ns, step at the divider edge at {run.step_edge * 1e9:.2f} ns",
          flush=True)
    print(f"lock: transistor run: ring at {run.ring_frequency / 1e9:.4f} GHz in place at the step's vctrl "
          f"(target {options.ndiv * REFERENCE / 1e9:.2f}), {CPU['transistors']:.0f} s of CPU", flush=True)
    print("lock: transistor run, every reference cycle:")
    print(" cycle  error_ps  phase_ok  lock  vctrl_v  ring_cycles")
    for index, error in enumerate(run.errors):
        count = run.cycle_count[index]
        print(f" {index:5d}  {error * 1e12:8.1f}  {int(run.phase_ok[index]):8d}  {int(run.lock[index]):4d}  "
              f"{run.vctrl[index]:.5f}  {count:11d}")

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


BENCH_KEYS = ("header", "netlist", "dir", "corner", "ndiv", "vdd", "vdd_cmos")


def bench_options(description, ndiv=True):
    """Options of a bench that signoff runs, each defaulting to its SIGNOFF_ variable."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    if ndiv:
        parser.add_argument("--ndiv", type=lambda text: int(float(text)), default=os.environ.get("SIGNOFF_NDIV"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vdd-cmos", type=float, default=os.environ.get("SIGNOFF_VDD_CMOS"))
    return parser


def prepare(options, name, keys=BENCH_KEYS):
    """Refuse a missing option, resolve the paths and set up the run folder."""
    missing = [key for key in keys if getattr(options, key) is None]
    if missing:
        sys.exit(f"{name}: missing {', '.join(missing)} (set the SIGNOFF_ variables or give the options)")
    options.folder = Path(options.dir).resolve()
    options.folder.mkdir(parents=True, exist_ok=True)
    options.header = Path(options.header).resolve()
    options.netlist = Path(options.netlist).resolve()
    ensure_spiceinit(options.folder)


def main():
    parser = bench_options(__doc__)
    parser.add_argument("mode", choices=["lock"])
    options = parser.parse_args()
    prepare(options, "lock")
    if not OSDI.is_file():
        sys.exit(f"lock: {OSDI} is missing, run make model first")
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
    print(f"lock: CPU of the point: ring runs {CPU['ring']:.0f} s, block runs {CPU['blocks']:.0f} s, settling run "
          f"{CPU['settling']:.0f} s, transistor run {CPU['transistors']:.0f} s, model {CPU['model']:.1f} s, "
          f"total {total:.0f} s", flush=True)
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
