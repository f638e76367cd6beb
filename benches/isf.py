#!/usr/bin/env python3
"""Ring ISF bench"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import MeasureError, crossings, read_raw  # noqa: E402
from measure.isf import class_offsets, crossing_train, extract, settled_shifts  # noqa: E402
from model.fit import Corner, check_corner  # noqa: E402

REFERENCE = loop.REFERENCE
NODES = tuple(f"o{stage}{side}" for stage in range(4) for side in "pn")
BIAS_OUTPUTS = ("ring", "buf", "pre", "cp", "vtoi")
BIAS = "xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias"
LINES = ("xring.vb", "fine_main", "fine_latch", "xring.vcas",
         *(f"xring.{kind}{bit}" for kind in "gh" for bit in range(5)))

# Kicks: Gaussian charge pulses 7 ps wide at half height, two sizes at every phase
PHASES = 20
CHARGES = (1e-15, 2e-15)
KICK_WIDTH = 7e-12
TAU = KICK_WIDTH / (2 * math.sqrt(math.log(2)))
SPACING = 2
STEPS_PER_CYCLE = 400
FIRST_KICK = 3e-9
PERIOD_RUN = 3e-9

# Windows of the shift reading, in cycles, and the guard around a kick
QUIET = 2.5
SETTLE = 0.75
BEFORE = 1.0
AFTER = 1.75
GUARD = 3 * TAU
AGREEMENT = 0.05
STEADY = 1e-9

loop.CPU.setdefault("isf", 0.0)


def say(text):
    print(f"isf: {text}", flush=True)


def node_delay(node):
    """Delay of a ring node's waveform behind o0p, in cycles: a stage is an eighth, the n side a half."""
    if node not in NODES:
        raise MeasureError(f"{node} is not a ring node")
    return int(node[1]) / 8 + (0.5 if node[2] == "n" else 0.0)


def time_step(ndiv):
    """Fixed time step, a 400th of the target period or less, on a 10 fs grid."""
    return math.floor(1 / (ndiv * REFERENCE * STEPS_PER_CYCLE) * 1e14) / 1e14


def ring_deck(options, band, vctrl, runs, kick=""):
    """The lock bench's ring deck (ring, vtoi, bias and four loaded buffers) in one band at vctrl."""
    bits = "\n".join(f"Vb{bit} b{bit} 0 {'{vdd_cmos}' if band >> bit & 1 else '0'}" for bit in range(5))
    nodeset = " ".join(f"v(o{stage}{side})={{vdd-0.12}}" for stage in range(4) for side in "pn")
    text = loop.RING % dict(header=options.header, netlist=options.netlist, root=ROOT, vmid=vctrl, bits=bits,
                            nodeset=nodeset, runs=runs)

    # Meter the bias cell's outputs, which the frozen decks take over
    if BIAS not in text:
        raise MeasureError("the lock bench's ring deck no longer holds the bias cell line")
    meters = [f"xbias {' '.join(f'bias_{name}' for name in BIAS_OUTPUTS)} vdd 0 bias"]
    meters += [f"Vbias_{name} bias_{name} iref_{name} 0" for name in BIAS_OUTPUTS]
    text = text.replace(BIAS, "\n".join(meters))
    if kick:
        text = text.replace("\n.nodeset", f"\n{kick}\n.nodeset", 1)
    return text


def check_steps(time, step, start):
    """Fail when the time step changed anywhere after start. The last step, cut to end the run
    at its stop time, is left out."""
    steps = np.diff(time[time >= start])[:-1]
    off = np.flatnonzero(np.abs(steps - step) > 1e-6 * step)
    if len(off):
        where = time[time >= start][off[0]]
        raise MeasureError(f"the time step left {step * 1e12:.3f} ps at {where * 1e9:.4f} ns "
                           f"({steps[off[0]] * 1e12:.4f} ps), so the run is not at a fixed step")


def fixed_period(options, band, vctrl, step):
    """Period of the ring at the ISF run's fixed step, over the last two cycles of a short run."""
    saved = " ".join(f"v({node})" for node in ("o0p", "o0n"))
    runs = f"tran {step:.6g} {PERIOD_RUN:.6g} 0 {step:.6g}\nwrite period.raw {saved}"
    loop.ngspice(options.folder, "period", ring_deck(options, band, vctrl, runs), "isf", stepping=True)
    wave = read_raw(options.folder / "period.raw")
    check_steps(wave.time, step, STEADY)
    rises = crossings(wave.time, wave["v(o0p)"] - wave["v(o0n)"], 0.0, "rise")
    if len(rises) < 4:
        raise MeasureError(f"the period run gave {len(rises)} rising crossings")
    return float((rises[-1] - rises[-3]) / 2)


def kick_plan(period, phases=PHASES, charges=CHARGES):
    """(time, phase index, charge) of every kick: the sizes follow each other at one phase, and the
    phases rise in order, so that neighbouring phases drift apart by no more than one pair's shift."""
    order = [(phase, charge) for phase in range(phases) for charge in charges]
    return [(FIRST_KICK + number * SPACING * period + phase * period / phases, phase, charge)
            for number, (phase, charge) in enumerate(order)]


def kick_source(node, plan):
    """Behavioural current source of Gaussian pulses into a node, which sets no breakpoints."""
    terms = " + ".join(f"{charge / (TAU * math.sqrt(math.pi)):.6e}*exp(-((time-{time:.6e})/{TAU:.6e})^2)"
                       for time, _, charge in plan)
    return f"Bkick 0 {node} I={terms}"


def shifts_by_charge(plan, shifts):
    """Phases and shifts of the kicks of each size, in phase order, the smaller size first."""
    result = {}
    for charge in sorted({size for _, _, size in plan}):
        picked = sorted(((index, shift) for (_, index, size), shift in zip(plan, shifts) if size == charge),
                        key=lambda item: item[0])
        result[charge] = (np.array([shift.phase for _, shift in picked]),
                          np.array([shift.shift for _, shift in picked]),
                          np.array([shift.period for _, shift in picked]))
    return result


def agreement(small, large):
    """Largest difference between two kick sizes' ISF per unit charge, the smaller size's taken at the
    larger's phases, over the larger's peak, and the difference of their rms, both as shares."""
    peak = float(np.max(np.abs(large.values)))
    if peak == 0:
        raise MeasureError("the kicks moved no edge")
    worst = float(np.max(np.abs(large.values - small.at(large.phases))) / peak)
    return worst, float(abs(small.rms / large.rms - 1))


def run(options, band, vctrl, node="o0p", period=None):
    """Kick one node at every phase with both charges in one transient at a fixed step, and read the
    settled shifts. The ISF is returned per unit charge (q_max = 1 C), as Gamma / q_max in rad/C.
    A period already measured at the fixed step spares the period run."""
    step = time_step(options.ndiv)
    period = period or fixed_period(options, band, vctrl, step)
    say(f"{node}: fixed step {step * 1e12:.3f} ps, {period / step:.0f} steps a cycle, ring at "
        f"{1e-9 / period:.4f} GHz at that step (target {options.ndiv * REFERENCE / 1e9:.2f} GHz), "
        f"{loop.CPU['isf']:.0f} s of CPU so far")
    plan = kick_plan(period)
    stop = plan[-1][0] + SPACING * period
    saved = " ".join([f"v({item})" for item in NODES + LINES] + [f"i(vbias_{name})" for name in BIAS_OUTPUTS])
    name = f"kicks_{node}"
    runs = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\nwrite {name}.raw {saved}"
    loop.ngspice(options.folder, name, ring_deck(options, band, vctrl, runs, kick_source(node, plan)), "isf",
                 stepping=True)
    return read(options.folder / f"{name}.raw", node, plan, step, period, stop)


def read(raw, node, plan, step, period, stop):
    """Settled shifts, per-charge ISF of both kick sizes and the quiet cycle of an ISF run."""
    wave = read_raw(raw)
    if wave.time[-1] < 0.999 * stop:
        raise MeasureError(f"the ISF run stopped at {wave.time[-1] * 1e9:.3f} ns")
    quiet_start = FIRST_KICK - QUIET * period
    check_steps(wave.time, step, quiet_start)

    # Crossings of the four stages, both edges, on one line
    signals = [wave[f"v(o{stage}p)"] - wave[f"v(o{stage}n)"] for stage in range(4)]
    times, classes = crossing_train(wave.time, signals)
    offsets = class_offsets(times, classes, quiet_start, FIRST_KICK - GUARD)
    kicks = [time for time, _, _ in plan]
    shifts = settled_shifts(times, classes, offsets, kicks, SETTLE * period, GUARD, BEFORE * period,
                            AFTER * period)
    spread = max(shift.spread for shift in shifts) / max(abs(shift.shift) for shift in shifts)

    # Per-charge ISF of each size and their agreement
    results = {}
    for charge, (phases, values, periods) in shifts_by_charge(plan, shifts).items():
        results[charge] = extract(phases, values, charge, 1.0, float(np.mean(periods)))
    if len(results) != 2:
        raise MeasureError(f"the kick plan holds {len(results)} sizes, not two")
    small, large = results.values()
    worst, rms_difference = agreement(small, large)

    # Quiet cycle before the first kick: reference crossing, node swing and line levels
    rises = times[(classes == 0) & (times < FIRST_KICK - GUARD) & (times > quiet_start)]
    if len(rises) < 2:
        raise MeasureError("the quiet window holds fewer than two reference crossings")
    reference = float(rises[-2])
    cycle = (wave.time >= reference) & (wave.time <= reference + period)
    swing = float(np.ptp(np.asarray(wave[f"v({node})"])[cycle]))
    levels = {item: float(np.mean(np.asarray(wave[f"v({item})"])[cycle])) for item in LINES}
    currents = {name: float(np.mean(np.asarray(wave[f"i(vbias_{name})"])[cycle])) for name in BIAS_OUTPUTS}
    say(f"{node}: {len(shifts)} kicks of {', '.join(f'{charge * 1e15:g}' for charge in results)} fC, "
        f"{KICK_WIDTH * 1e12:g} ps wide, {SPACING} cycles apart; sizes agree within {100 * worst:.2f}% of the "
        f"largest shift ({100 * rms_difference:.2f}% in rms); settled shifts spread by at most {100 * spread:.1f}% of the largest")
    return SimpleNamespace(node=node, step=step, period=period, plan=plan, shifts=shifts, isf=results,
                           small=small, large=large, worst=worst, rms_difference=rms_difference, spread=spread,
                           raw=raw, reference=reference, swing=swing, levels=levels,
                           currents=currents)


def check_agreement(result):
    """Fail when the two kick sizes disagree by more than AGREEMENT in proportion (design review C6)."""
    if result.worst > AGREEMENT or result.rms_difference > AGREEMENT:
        raise MeasureError(f"the kick sizes disagree by {100 * result.worst:.2f}% of the largest shift and "
                           f"{100 * result.rms_difference:.2f}% in rms, over {100 * AGREEMENT:.0f}%")


def symmetry(first, second):
    """Largest difference between a second node's ISF and the first node's moved by the stage symmetry,
    over the first's peak, and the difference of their rms, both as shares."""
    delay = 2 * math.pi * (node_delay(second.node) - node_delay(first.node))
    moved = first.large.at(second.large.phases - delay)
    peak = float(np.max(np.abs(first.large.values)))
    return (float(np.max(np.abs(second.large.values - moved)) / peak),
            float(abs(second.large.rms / first.large.rms - 1)))


def place(options):
    """Band and vctrl that put the ring at N x 100 MHz, from short ring runs as the lock bench takes them."""
    band, at_vmid = loop.choose_band(options)
    fit = loop.fit_ring(options, band, at_vmid)
    vctrl = fit.vmid + (options.ndiv * REFERENCE - fit.f0) / fit.kvco
    say(f"band {band}, vctrl {vctrl:.4f} V for {options.ndiv * REFERENCE / 1e9:.2f} GHz, K_vco "
        f"{fit.kvco / 1e6:.0f} MHz/V, {loop.CPU['ring']:.0f} s of CPU")
    return fit, vctrl


def prepare(options, name):
    loop.prepare(options, name)
    check_corner(Corner(options.header, options.netlist, options.folder, options.corner, options.vdd,
                        options.vdd_cmos))


def print_isf(result):
    print(f"isf: {result.node}, shift per fC at each phase, both kick sizes")
    print("  phase_deg  small_ps_per_fc  large_ps_per_fc")
    for phase, small, large in zip(result.large.phases, result.small.at(result.large.phases), result.large.values):
        scale = -result.period / (2 * math.pi) * 1e12 * 1e-15
        print(f"  {math.degrees(phase):9.1f}  {small * scale:15.4f}  {large * scale:15.4f}")


def main():
    parser = loop.bench_options(__doc__)
    parser.add_argument("--symmetry", choices=[node for node in NODES if node != "o0p"],
                        help="kick this node as well and compare its ISF with o0p's moved by the stage symmetry")
    options = parser.parse_args()
    try:
        prepare(options, "isf")
        say(f"corner {options.corner}, N = {options.ndiv}")
        fit, vctrl = place(options)
        first = run(options, fit.band, vctrl)
        print_isf(first)
        check_agreement(first)
        figures = {"isf_agreement_pct": 100 * first.worst, "isf_rms_per_fc": first.large.rms * 1e-15,
                   "isf_mean_per_fc": first.large.mean * 1e-15}
        if options.symmetry:
            second = run(options, fit.band, vctrl, options.symmetry, first.period)
            print_isf(second)
            worst, rms = symmetry(first, second)
            say(f"{options.symmetry} against o0p moved by {node_delay(options.symmetry) * 360:.0f} deg: largest "
                f"difference {100 * worst:.2f}% of the peak, rms {100 * rms:.2f}% apart")
            figures |= {"symmetry_pct": 100 * worst, "symmetry_rms_pct": 100 * rms}
    except (MeasureError, loop.SimulationError) as error:
        sys.exit(f"isf: {error}")
    say(f"{loop.CPU['ring']:.0f} s of CPU in ring runs, {loop.CPU['isf']:.0f} s in ISF runs")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
