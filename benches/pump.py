#!/usr/bin/env python3
# Pump and detector bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, crossings, read_raw  # noqa: E402
from measure.charge import charge_zero, pulse_overlap, window_charge, worst_offset, zero_at  # noqa: E402

SPANS = (-0.2, 0.0, 0.2)
CODES = (0, 20)
PERIOD = 10e-9
FIRST_EDGE = 2e-9
# The pump's cascodes conduct all the time, so its nodes start at their
# pulsed levels and the third cycle is measured. The drift check below
# refuses a cycle that still moves. The gain is taken from the first cycle
# with fb late, which lay within about 2% of the second at every corner.
SETTLE_EDGES = 3
STEP_EDGES = 1
STEP_OFFSET = 40e-12
PRE_EDGE = 3e-9
RAMP = 150e-12
MAXSTEP = 40e-12
HALF_PERIOD_PS = 5000.0
DRIFT_LIMIT_PS = 1.5
SIGNALS = "v(vdd_cmos) v(ref) v(fb) v(up) v(dn) v(xpfd.refd) v(phase_ok) v(vctrl) i(Vsense)"

# Vhold holds either vctrl or, as in the loop, vc1, where C1 (24 times C2)
# hardly moves in a cycle. Vsense meters the pump's own charge in both cases.
DECK = """* Pump and detector bench
.include {header}
.include {netlist}
.param step=0 span=0 code={code}

* supplies
Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}

* reference and feedback, each from a 50 ohm source through its own receiver
Vref ref_source 0 pwl({ref_edges})
Rref ref_source ref_pad 50
Cref_pad ref_pad 0 200f
xrefbuf ref_pad ref vdd_cmos 0 refbuf
Vfb fb_source 0 pwl({fb_edges})
Rfb fb_source fb_pad 50
Cfb_pad fb_pad 0 200f
xfbbuf fb_pad fb vdd_cmos 0 refbuf

* detector and pump with the top level's wire loads, pump current metered
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 pump_out vc1 vmid iref_cp vdd_cmos 0 cp
Vsense pump_out vctrl 0
Vhold {hold} 0 {{vdd_cmos/2+span}}
xlpf vctrl vc1 0 lpf
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rring iref_ring 0 5k
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 10k
Rvtoi iref_vtoi 0 10k
cw_ref ref 0 15f
cw_fb fb 0 15f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vc1 vc1 0 10f
cw_vmid vmid 0 10f
cw_iref_cp iref_cp 0 20f
Cok phase_ok 0 5f

* controls: pump on, nothing forced
Ven en 0 {{vdd_cmos}}
Vforce force_en 0 0
Vsel0 force_sel0 0 0
Vsel1 force_sel1 0 0
Vtrim0 trim0 0 {{vdd_cmos*(code-2*floor(code/2))}}
Vtrim1 trim1 0 {{vdd_cmos*(floor(code/2)-2*floor(code/4))}}
Vtrim2 trim2 0 {{vdd_cmos*(floor(code/4)-2*floor(code/8))}}
Vtrim3 trim3 0 {{vdd_cmos*(floor(code/8)-2*floor(code/16))}}
Vtrim4 trim4 0 {{vdd_cmos*floor(code/16)}}

* The pump's charges are far below the default chgtol (10 fC), so time-step
* control would not see them. With the 20 ps step limit alone the net charge
* at tt was 0.16 fC off a 5 ps run, and with chgtol=1e-17 it lies within 0.02 fC.
.options method=trap chgtol=1e-17
.control
set num_threads=1
{runs}
.endc
.end
"""

# The charge is integrated from the written time points, because the
# integral of .meas differed from the trapezoid rule by 0.09 to 0.25 fC a
# cycle on these runs.
RUN = """alterparam span = {span}
alterparam step = {step}
reset
tran 2p {stop} 0 {maxstep}
write {raw} {signals}
"""


def edge_list(offsets, level="{vdd_cmos}"):
    """PWL points of a clock whose k-th rising edge is delayed by offsets[k]."""
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        rise = f"{FIRST_EDGE + index * PERIOD:.4e}+{offset}"
        points += [f"{{{rise}}} 0", f"{{{rise}+{RAMP:g}}} {level}",
                   f"{{{rise}+{PERIOD / 2:g}}} {level}", f"{{{rise}+{PERIOD / 2 + RAMP:g}}} 0"]
    return " ".join(points)


def parse_args():
    parser = argparse.ArgumentParser(description="Static phase offset of detector and pump")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "?"))
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    parser.add_argument("--modes", default="held,free", help="held, free or both, comma separated")
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is required")
        setattr(args, name, str(Path(getattr(args, name)).resolve()))
    args.codes = [int(code) for code in args.codes.split(",")]
    args.modes = set(args.modes.split(","))
    if not args.modes or not args.modes <= {"held", "free"}:
        parser.error("--modes takes held, free or both")
    return args


def subcircuit(netlist_text, name):
    """Body of one subcircuit, or None."""
    found = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return found.group(0) if found else None


def check_inputs(header, netlist):
    """Refuse a header with no corner and blocks with no transistors."""
    header_text = Path(header).read_text()
    if not re.search(r"^\s*\.temp\s", header_text, re.I | re.M) or \
            not re.search(r"^\s*\.lib\s", header_text, re.I | re.M):
        raise MeasureError("header sets no .temp or loads no corner library")
    netlist_text = Path(netlist).read_text()
    for name in ("refbuf", "pfd", "cp", "lpf", "bias"):
        if subcircuit(netlist_text, name) is None:
            raise MeasureError(f"netlist holds no subcircuit {name}")
    for name in ("pfd", "cp"):
        body = subcircuit(netlist_text, name)
        if not re.search(r"sg13_lv_[np]mos|sg13g2_dfrbp", body, re.I):
            raise MeasureError(f"subcircuit {name} holds no kit transistors or flops")


def run_code(args, code, free=False):
    """Run one trim code and return the raw file of each span, with the CPU time.

    Held, vctrl sits at vmid and vmid +- 0.2 V. Free, vctrl is left on the
    filter with vc1 at vmid. The run at vmid carries the offset step.
    """
    work = Path(args.dir)
    settle_edges = ["0"] * SETTLE_EDGES
    step_edges = settle_edges + ["step"] * STEP_EDGES
    spans = (0.0,) if free else SPANS
    name = f"pump_code{code:02d}" + ("_free" if free else "")
    runs = []
    raws = {}
    for index, span in enumerate(spans):
        edges = len(step_edges) if span == 0 else SETTLE_EDGES
        stop = FIRST_EDGE + edges * PERIOD - PRE_EDGE + 1e-9
        raw = work / f"{name}_span{index}.raw"
        raw.unlink(missing_ok=True)
        raws[span] = raw
        runs.append(RUN.format(span=f"{span:g}", step=f"{STEP_OFFSET:g}", stop=f"{stop:.4e}",
                               maxstep=f"{MAXSTEP:g}", raw=raw.name, signals=SIGNALS))
    deck = DECK.format(header=args.header, netlist=args.netlist, code=code, hold="vc1" if free else "vctrl",
                       ref_edges=edge_list(["0"] * len(step_edges)), fb_edges=edge_list(step_edges),
                       runs="".join(runs))
    path = work / f"{name}.sp"
    path.write_text(deck)

    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    if done.returncode != 0 or re.search(r"^\s*Error|doAnalyses:|simulation\(s\) aborted", log, re.M):
        raise MeasureError(f"ngspice failed at code {code} (exit {done.returncode}), "
                           f"see {path.with_suffix('.log')}")
    for span, raw in raws.items():
        if not raw.is_file():
            raise MeasureError(f"code {code}: ngspice wrote no waveforms at vmid{span:+g} V")
    return raws, cpu


def cycle_point(raw, cycles, wanted):
    """Skew, net charge, overlap and window of some reference cycles in one run.

    A cycle runs from PRE_EDGE before its reference edge at the detector input to
    PRE_EDGE before the next one. cycles is the count of reference edges in the
    run and wanted the indices of the cycles to take. Returns a dict of
    dicts by index, and the lowest phase_ok over the last two cycles.
    """
    waves = read_raw(raw)
    time = waves.time
    level = float(np.asarray(waves["v(vdd_cmos)"]).real[0]) / 2
    edges = {name: crossings(time, np.asarray(waves[f"v({name})"]).real, level, "rise")
             for name in ("ref", "fb", "up", "dn", "xpfd.refd")}
    falls = {name: crossings(time, np.asarray(waves[f"v({name})"]).real, level, "fall")
             for name in ("up", "dn")}
    for name in ("ref", "fb"):
        if len(edges[name]) != cycles:
            raise MeasureError(f"{raw.name}: {len(edges[name])} {name} edges, {cycles} expected")
    current = np.asarray(waves["i(vsense)"]).real

    points = {}
    for index in wanted:
        ref, fb = edges["ref"][index], edges["fb"][index]
        start, stop = ref - PRE_EDGE, ref + PERIOD - PRE_EDGE
        delayed = edges["xpfd.refd"][edges["xpfd.refd"] > ref]
        if len(delayed) == 0:
            raise MeasureError(f"{raw.name}: the delayed reference never follows the edge at {ref:.4e} s")
        points[index] = {
            "skew": fb - ref,
            "charge": window_charge(time, current, start, stop),
            "overlap": pulse_overlap(edges["up"], falls["up"], edges["dn"], falls["dn"], start, stop),
            "window": delayed[0] - ref,
        }

    # phase_ok over the last two cycles
    recent = time >= edges["ref"][-2] - PRE_EDGE
    phase_ok = float(np.min(np.asarray(waves["v(phase_ok)"]).real[recent])) > level
    return points, phase_ok


def pump_gain(code, raw, label):
    """Pump gain (A) from the offset step of the run at vmid."""
    last = SETTLE_EDGES + STEP_EDGES - 1
    cycles, _ = cycle_point(raw, last + 1, (SETTLE_EDGES - 1, last))
    settled, stepped = cycles[SETTLE_EDGES - 1], cycles[last]
    _, slope = charge_zero([settled["skew"], stepped["skew"]], [settled["charge"], stepped["charge"]])
    print(f"code {code:2d} {label}: {settled['charge'] * 1e15:+.3f} fC at {settled['skew'] * 1e12:+.1f} ps, "
          f"{stepped['charge'] * 1e15:+.3f} fC at {stepped['skew'] * 1e12:+.1f} ps, "
          f"pump gain {slope * 1e6:.1f} uA", flush=True)
    return slope


def span_offset(code, raw, span, slope, label):
    """Zero-charge offset of the measured cycle of one run, with that cycle's figures and phase_ok."""
    cycles, ok = cycle_point(raw, SETTLE_EDGES + (STEP_EDGES if span == 0 else 0),
                             (SETTLE_EDGES - 2, SETTLE_EDGES - 1))
    point, previous = cycles[SETTLE_EDGES - 1], cycles[SETTLE_EDGES - 2]
    if slope <= 0:
        print(f"code {code} {label}: net charge falls as fb lags, so the loop "
              f"has no stable lock point and the offset is printed as half a period")
        return HALF_PERIOD_PS * 1e-12, point, ok

    # Refuse a cycle that still carries the start-up charge
    drift = (point["charge"] - previous["charge"]) / slope
    if abs(drift) > DRIFT_LIMIT_PS * 1e-12:
        raise MeasureError(f"code {code} {label}: the net charge still moves by "
                           f"{drift * 1e12:+.2f} ps of offset a cycle, over {DRIFT_LIMIT_PS} ps")
    zero = zero_at(point["skew"], point["charge"], slope)
    print(f"code {code:2d} {label}: net {point['charge'] * 1e15:+.3f} fC "
          f"at {point['skew'] * 1e12:+.1f} ps, zero at {zero * 1e12:+.2f} ps "
          f"(drift {drift * 1e12:+.2f} ps a cycle), overlap {point['overlap'] * 1e12:.0f} ps, "
          f"window {point['window'] * 1e12:.0f} ps, phase_ok {ok:d}", flush=True)
    return zero, point, ok


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        check_inputs(args.header, args.netlist)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"pump: corner {args.corner}, codes {args.codes}, vctrl held at vmid and vmid +- 0.2 V "
          f"and free on the filter with vc1 at vmid, cycle {SETTLE_EDGES} of each run", flush=True)

    offsets = []
    loop_offsets = []
    overlaps = []
    windows = []
    phase_ok = []
    held_cpu = free_cpu = 0.0
    try:
        for code in args.codes:
            # Held vctrl
            if "held" in args.modes:
                raws, cpu = run_code(args, code)
                held_cpu += cpu
                print(f"pump: code {code}, vctrl held, took {cpu:.0f} s of CPU", flush=True)
                slope = pump_gain(code, raws[0.0], "vctrl held")
                for span in SPANS:
                    zero, point, ok = span_offset(code, raws[span], span, slope, f"vctrl vmid{span:+.1f} V")
                    offsets.append(zero)
                    overlaps.append(point["overlap"])
                    windows.append(point["window"])
                    phase_ok.append(ok)

            # vctrl free on the filter
            if "free" in args.modes:
                raws, cpu = run_code(args, code, free=True)
                free_cpu += cpu
                print(f"pump: code {code}, vctrl free, took {cpu:.0f} s of CPU", flush=True)
                slope = pump_gain(code, raws[0.0], "vctrl free")
                zero, _, _ = span_offset(code, raws[0.0], 0.0, slope, "vctrl free, vc1 vmid")
                loop_offsets.append(zero)
        worst = worst_offset(offsets)[0] if offsets else None
        loop_worst = worst_offset(loop_offsets)[0] if loop_offsets else None
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    print(f"pump: {held_cpu + free_cpu:.0f} s of CPU in all, {held_cpu:.0f} s held and "
          f"{free_cpu:.0f} s free", flush=True)
    if worst is not None:
        print(f"offset_abs_ps = {worst * 1e12:.2f}")
        print(f"reset_overlap_ps = {max(overlaps) * 1e12:.1f}")
        print(f"lock_window_ps = {min(windows) * 1e12:.0f}")
        print(f"phase_ok_at_zero = {min(phase_ok):d}")
    if loop_worst is not None:
        print(f"offset_loop_ps = {loop_worst * 1e12:.2f}")
        print(f"offset_loop_cpu_s = {free_cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
