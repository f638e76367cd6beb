#!/usr/bin/env python3
# Pump and detector bench

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.charge import charge_zero, parse_points, worst_offset  # noqa: E402

SPANS = (-0.2, 0.0, 0.2)
OFFSETS = (-20e-12, 0.0, 20e-12)
CODES = (0, 15)
PERIOD = 10e-9
FIRST_EDGE = 2e-9
CYCLES = 3
MAXSTEP = 20e-12
HALF_PERIOD_PS = 5000.0

DECK = """* Pump and detector bench
.include {header}
.include {netlist}
.param offset=0 span=0 code={code}

* supplies
Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}

* reference and feedback, each from a 50 ohm source through its own receiver
Vref ref_source 0 pulse(0 {{vdd_cmos}} {first} 150p 150p 4.85n {period})
Rref ref_source ref_pad 50
Cref_pad ref_pad 0 200f
xrefbuf ref_pad ref vdd_cmos 0 refbuf
Vfb fb_source 0 pulse(0 {{vdd_cmos}} {{{first}+offset}} 150p 150p 4.85n {period})
Rfb fb_source fb_pad 50
Cfb_pad fb_pad 0 200f
xfbbuf fb_pad fb vdd_cmos 0 refbuf

* detector, pump and filter with the top level's wire loads
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 pump_out vc1 vmid iref_cp vdd_cmos 0 cp
Vsense pump_out vctrl 0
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
cw_vctrl vctrl 0 20f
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
Vtrim3 trim3 0 {{vdd_cmos*floor(code/8)}}

.ic v(vctrl)={{vdd_cmos/2+span}} v(vc1)={{vdd_cmos/2+span}}
.options method=trap

.control
set num_threads=1
foreach span {spans}
  foreach offset {offsets}
    alterparam span = $span
    alterparam offset = $offset
    reset
    tran 2p {stop} 0 {maxstep}
    let half = v(vdd_cmos)[0]/2

    * Take the net charge over the last two cycles
    meas tran q_last integ i(Vsense) from={last_from} to={stop}
    meas tran q_before integ i(Vsense) from={before_from} to={last_from}

    * Time the last edges at the detector inputs
    meas tran t_ref when v(ref)=half rise={cycles}
    meas tran t_fb when v(fb)=half rise={cycles}
    meas tran t_up_rise when v(up)=half rise={cycles}
    meas tran t_dn_rise when v(dn)=half rise={cycles}
    meas tran t_up_fall when v(up)=half fall={cycles}
    meas tran t_dn_fall when v(dn)=half fall={cycles}
    meas tran ok_min min v(phase_ok) from={ok_from} to={stop}
    let skew = t_fb - t_ref
    let overlap = min(t_up_fall, t_dn_fall) - max(t_up_rise, t_dn_rise)
    let ok = ok_min > half
    echo "point $span $offset $&q_last $&q_before $&skew $&overlap $&ok"
  end
end
.endc
.end
"""


def parse_args():
    parser = argparse.ArgumentParser(description="Static phase offset of detector and pump")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "?"))
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is required")
        setattr(args, name, str(Path(getattr(args, name)).resolve()))
    args.codes = [int(code) for code in args.codes.split(",")]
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


def run_code(args, code):
    """Run every span and offset at one trim code and return the point lines."""
    work = Path(args.dir)
    stop = FIRST_EDGE + (CYCLES - 0.5) * PERIOD
    deck = DECK.format(
        header=args.header, netlist=args.netlist, code=code, first=f"{FIRST_EDGE * 1e9:g}n",
        period=f"{PERIOD * 1e9:g}n", spans=" ".join(f"{span:g}" for span in SPANS),
        offsets=" ".join(f"{offset:g}" for offset in OFFSETS), stop=f"{stop:g}",
        maxstep=f"{MAXSTEP:g}", last_from=f"{stop - PERIOD:g}", before_from=f"{stop - 2 * PERIOD:g}",
        cycles=CYCLES, ok_from=f"{stop - 2 * PERIOD:g}")
    path = work / f"pump_code{code:02d}.sp"
    path.write_text(deck)
    started = time.process_time()
    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    del started
    if done.returncode != 0 or re.search(r"^\s*Error|doAnalyses|aborted", log, re.M):
        raise MeasureError(f"ngspice failed at code {code} (exit {done.returncode}), see {path.with_suffix('.log')}")
    points = parse_points(log)
    if len(points) != len(SPANS) * len(OFFSETS):
        raise MeasureError(f"code {code}: {len(points)} points, expected {len(SPANS) * len(OFFSETS)}")
    return points, cpu


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        check_inputs(args.header, args.netlist)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"pump: corner {args.corner}, codes {args.codes}", flush=True)

    offsets = []
    overlaps = []
    phase_ok = []
    total_cpu = 0.0
    for code in args.codes:
        try:
            points, cpu = run_code(args, code)
        except MeasureError as error:
            print(f"error: {error}")
            return 1
        total_cpu += cpu
        print(f"pump: code {code} took {cpu:.1f} s of CPU", flush=True)
        for span in SPANS:
            rows = [point for point in points if abs(point["span"] - span) < 1e-9]
            at_pfd = [point["offset"] + point["skew"] for point in rows]
            charges = [point["charge"] for point in rows]
            drift = max(abs(point["charge"] - point["charge_before"]) for point in rows)
            zero, slope = charge_zero(at_pfd, charges)
            centre = min(rows, key=lambda point: abs(point["offset"]))
            overlaps.append(centre["overlap"])
            phase_ok.append(centre["phase_ok"])
            text = " ".join(f"{charge * 1e15:+.3f}" for charge in charges)
            print(f"code {code:2d} vctrl vmid{span:+.1f} V: charge {text} fC at offsets "
                  + " ".join(f"{offset * 1e12:+.1f}" for offset in at_pfd)
                  + f" ps, pump {slope * 1e6:.1f} uA, zero at {zero * 1e12:+.2f} ps, "
                  f"overlap {centre['overlap'] * 1e12:.0f} ps, phase_ok {centre['phase_ok']:.0f}, "
                  f"cycle-to-cycle change {drift * 1e15:.3f} fC", flush=True)
            if slope <= 0:
                print(f"code {code} vmid{span:+.1f} V: net charge falls as fb lags, so the loop has "
                      f"no stable lock point and the offset is printed as half a period")
                offsets.append(HALF_PERIOD_PS * 1e-12)
            else:
                offsets.append(zero)

    worst, _ = worst_offset(offsets)
    print(f"pump: {total_cpu:.0f} s of CPU in all", flush=True)
    print(f"offset_abs_ps = {worst * 1e12:.2f}")
    print(f"reset_overlap_ps = {max(overlaps) * 1e12:.1f}")
    print(f"phase_ok_at_zero = {min(phase_ok):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
