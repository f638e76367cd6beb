#!/usr/bin/env python3
# Supply step bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossings, read_raw  # noqa: E402
from measure.supply import disturbance_table, loss_of_lock, trim_code, window_average  # noqa: E402
from model.loop import DESIGN_GAIN  # noqa: E402
from model.run_model import edge_errors  # noqa: E402
import ring_deck  # noqa: E402

REFERENCE = 100e6
STEP_SHARE = 0.05
NOMINAL = {"vdd": 1.8, "vdd_cmos": 1.2}
BANDS = 32
SEARCH_SKIP = 1.5e-9
SEARCH_CYCLES = 2.0
GAIN_CYCLES = 3.0
GAIN_PERIODS = 2
RING_STEPS = 52
FIRST_PERIOD = 0.6e-9
GAIN_SPAN = 0.05
STEP_START = 8e-9
STEP_RISE = 10e-9
STEP_STOP = 50e-9
HOLD_AVERAGE = 6e-9
EXTEND_STEP = 20e-9
STEPS_PER_CYCLE = 50
AVERAGE = 2e-9
MODEL_SETTLE = 1e-6
MODEL_AFTER = 1.5e-6
PEAK_SHARE = 0.8
LOL_CYCLES = 4
LOOP_GAIN = DESIGN_GAIN
OSDI = ROOT / "build" / "model" / "vco.osdi"

# Ring with its vtoi, bias and loaded buffers, idle pump and filter on vctrl
RING = """* Supply step ring run
.include {header}
.include {netlist}
.include {root}/circuits/smira.spice
.param vctrl_start={vctrl} vdd_bench={vdd_level} vdd_cmos_bench={vdd_cmos_level}

* supplies, one of them stepped
Vvdd vdd 0 {vdd_source}
Vvdd_cmos vdd_cmos 0 {vdd_cmos_source}

* band and pump controls: pump enabled and idle, nothing forced
{band_sources}
Vprecharge precharge 0 0
Vup up 0 0
Vupb upb 0 {{vdd_cmos}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd_cmos}}
Ven en 0 {{vdd_cmos}}
Vforce force_en 0 0
Vsel0 force_sel0 0 0
Vsel1 force_sel1 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rpre iref_pre 0 10k
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos 0 cp
xlpf vctrl vc1 0 lpf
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
xbuf0 o0p o0n p0 p180 iref_buf vdd 0 cmlbuf
xbuf1 o1p o1n pre_p pre_n iref_buf vdd 0 cmlbuf
xbuf2 o2p o2n p90 p270 iref_buf vdd 0 cmlbuf
xbuf3 o3p o3n dummy_p dummy_n iref_buf vdd 0 cmlbuf
xload1 pre_p pre_n vdd 0 smira_dummy
xload3 dummy_p dummy_n vdd 0 smira_dummy
Cp0 p0 0 40f
Cp180 p180 0 40f
Cp90 p90 0 40f
Cp270 p270 0 40f
cw_vctrl vctrl 0 20f
cw_vc1 vc1 0 10f
cw_vmid vmid 0 10f

* Guess the balanced point and kick the ring to start
.nodeset {nodeset}
{buffers}
Ikick o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.ic v(vctrl)={{vctrl_start}} v(vc1)={{vctrl_start}}

.options method=trap
.control
set num_threads=1
{runs}
.endc
.end
"""

# Behavioural loop from model/loop.sp with the measured disturbance added to
# the oscillator's control input
DISTURBANCE = """* measured frequency disturbance, as an equivalent control voltage
Vdisturb disturb 0 pwl({points})
Btune vtune 0 V={{v(vctrl) + v(disturb)}}
"""


def parse_args():
    parser = argparse.ArgumentParser(description="Loop response to a 5% supply step")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "?"))
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", "22")))
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is required")
        setattr(args, name, str(Path(getattr(args, name)).resolve()))
    return args


def header_value(header_text, name):
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", header_text, re.I | re.M)
    if not found:
        raise MeasureError(f"header sets no .param {name}")
    return float(found.group(1))


def check_inputs(args):
    """Refuse a header with no corner and a netlist with no transistor blocks."""
    header_text = Path(args.header).read_text()
    if not re.search(r"^\s*\.temp\s", header_text, re.I | re.M) or \
            not re.search(r"^\s*\.lib\s", header_text, re.I | re.M):
        raise MeasureError("header sets no .temp or loads no corner library")
    netlist_text = Path(args.netlist).read_text()
    for name in ("ring", "vtoi", "bias", "cmlbuf", "cp", "lpf", "refbuf", "pfd"):
        if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text, re.I | re.M):
            raise MeasureError(f"netlist holds no subcircuit {name}")
    if "npn13g2" not in netlist_text.lower() or "sg13_lv_nmos" not in netlist_text.lower():
        raise MeasureError("netlist holds no kit HBTs or MOSFETs")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing, build it with make model")
    return header_value(header_text, "vdd"), header_value(header_text, "vdd_cmos")


def ngspice(folder, name, text):
    """Run one deck and return its log and CPU seconds."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)|simulation\(s\) aborted", log, re.M):
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}), see {folder / name}.log")
    return log, after.children_user + after.children_system - before.children_user - before.children_system


BUFFER_OUTPUTS = [("p0", "p180"), ("pre_p", "pre_n"), ("p90", "p270"), ("dummy_p", "dummy_n")]


def step_deck(args, supplies, band, vctrl, runs, stepped=None, guess=0):
    """Ring deck text, with one supply stepped at STEP_START when asked."""
    sources = {}
    for name, level in supplies.items():
        if name == stepped:
            target = stepped_level(supplies, name)
            sources[name] = (f"pwl(0 {level:.4f} {STEP_START * 1e9:g}n {level:.4f} "
                             f"{(STEP_START + STEP_RISE) * 1e9:g}n {target:.4f})")
        else:
            sources[name] = f"{{{name}_bench}}"
    band_sources = "\n".join(f"Vb{bit} b{bit} 0 {{{band >> bit & 1}*vdd_cmos}}" for bit in range(5))
    nodeset = " ".join(f"v(o{k}{side})={{vdd-0.12}}" for k in range(4) for side in "pn")
    return RING.format(header=args.header, netlist=args.netlist, root=ROOT, vctrl=f"{vctrl:.5f}",
                       vdd_level=f"{supplies['vdd']:.4f}", vdd_cmos_level=f"{supplies['vdd_cmos']:.4f}",
                       vdd_source=sources["vdd"], vdd_cmos_source=sources["vdd_cmos"],
                       band_sources=band_sources, nodeset=nodeset, runs=runs,
                       buffers="\n".join(ring_deck.buffer_nodeset(guess, BUFFER_OUTPUTS)))


def ring_points(args, name, runs, hints, periods, cycles):
    """Ring frequency of each (band, vctrl offset from vmid) run on the ring
    bench's deck, from an operating point and one window, and the CPU used."""
    work = Path(args.dir)
    before = os.times()
    stem = ring_deck.simulate(work, name, lambda guess: ring_deck.deck_text(
        args.header, args.netlist, [(band, (offset, None), ()) for band, offset in runs],
        work / name, cycles=cycles, guess=guess, steps_per_cycle=RING_STEPS,
        first_period=FIRST_PERIOD, hints=hints, alter=True))
    after = os.times()
    frequencies = [ring_deck.measure_run(Path(f"{stem}_{index}.raw"), band, periods=periods,
                                         windows=1)[0]["frequency"]
                   for index, (band, _) in enumerate(runs)]
    return frequencies, after.children_user + after.children_system - \
        before.children_user - before.children_system


def stepped_level(supplies, name):
    """Level a supply steps to: 5% of nominal, towards nominal."""
    level = supplies[name]
    return level + np.sign(NOMINAL[name] - level + 1e-9) * STEP_SHARE * NOMINAL[name]


def choose_band(args):
    """Binary search for the band whose frequency at vmid lies nearest N x 100 MHz."""
    target = args.ndiv * REFERENCE
    low, high = 0, BANDS - 1
    cpu = 0.0
    measured = {}

    def measure(band):
        hint = ring_deck.period_hint(measured, band, ring_deck.BAND_RATIO)
        (measured[band],), used = ring_points(args, f"search_b{band:02d}", [(band, 0.0)], [hint],
                                              1, SEARCH_CYCLES)
        print(f"supply: band {band:2d} runs at {measured[band] / 1e9:.4f} GHz", flush=True)
        return used

    while low < high:
        band = (low + high) // 2
        cpu += measure(band)
        # a higher band code is slower
        if measured[band] > target:
            low = band + 1
        else:
            high = band
    if low not in measured:
        cpu += measure(low)
    best = min(measured, key=lambda band: abs(measured[band] - target))
    return best, measured[best], cpu


def lock_window(args, supplies):
    """Delay from ref to the detector's sampling clock, the lock window."""
    deck = f"""* Lock window
.include {args.header}
.include {args.netlist}
Vvdd_cmos vdd_cmos 0 {supplies['vdd_cmos']:.4f}
Vref ref_source 0 pulse(0 {supplies['vdd_cmos']:.4f} 2n 150p 150p 4.85n 10n)
Rref ref_source ref_pad 50
Cref_pad ref_pad 0 200f
xrefbuf ref_pad ref vdd_cmos 0 refbuf
Vfb fb_source 0 pulse(0 {supplies['vdd_cmos']:.4f} 2n 150p 150p 4.85n 10n)
Rfb fb_source fb_pad 50
Cfb_pad fb_pad 0 200f
xfbbuf fb_pad fb vdd_cmos 0 refbuf
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
Cok phase_ok 0 5f
cw_ref ref 0 15f
cw_fb fb 0 15f
.options method=trap
.control
set num_threads=1
tran 2p 16n 0 10p
let half = {supplies['vdd_cmos'] / 2:.4f}
meas tran t_ref when v(ref)=half rise=2
meas tran t_refd when v(xpfd.refd)=half rise=2
meas tran t_fb when v(fb)=half rise=2
meas tran t_fbd when v(xpfd.fbd)=half rise=2
let window = min(t_refd - t_ref, t_fbd - t_fb)
echo "window $&window"
.endc
.end
"""
    log, cpu = ngspice(Path(args.dir), "window", deck)
    found = re.search(r"^window\s+(\S+)", log, re.M)
    if not found:
        raise MeasureError("the window run printed no window")
    window = float(found.group(1))
    if not 0.1e-9 < window < 5e-9:
        raise MeasureError(f"lock window {window * 1e12:.0f} ps is not plausible")
    return window, cpu


def step_run(args, supplies, band, vctrl, stepped):
    """Ring, vtoi, bias, pump and filter through one supply step."""
    period = 1 / (args.ndiv * REFERENCE)
    step = period / STEPS_PER_CYCLE
    name = f"step_{stepped}"
    runs = "\n".join([f"tran {step * 1e12:.3f}p {STEP_STOP * 1e9:g}n 0 {step * 1e12:.3f}p",
                      f"write {name}.raw v(o0p) v(o0n) v(vctrl) v(vmid) v(vdd) v(vdd_cmos)"])

    # Try each guess of the buffers' loops until the operating point converges
    cpu = 0.0
    for guess in range(ring_deck.GUESSES):
        try:
            _, spent = ngspice(Path(args.dir), name, step_deck(args, supplies, band, vctrl, runs, stepped, guess))
            cpu += spent
            break
        except MeasureError as error:
            if guess == ring_deck.GUESSES - 1:
                raise
            print(f"{name}: ngspice failed with guess {guess}, trying the next ({error})", flush=True)
    waves = read_raw(Path(args.dir) / f"{name}.raw")
    differential = np.asarray(waves["o0p"]) - np.asarray(waves["o0n"])
    edges = crossings(waves.time, differential, 0.0, "rise")
    times, frequency = window_average(edges, AVERAGE, start=SEARCH_SKIP)
    before = frequency[times < STEP_START]
    if len(before) < 1:
        raise MeasureError(f"{name}: no ring cycles before the step")
    shift = frequency - np.mean(before)

    # Hold the shift at its value over the end of the run
    held = float(np.mean(shift[times >= times[-1] - HOLD_AVERAGE]))
    extra = times[-1] + EXTEND_STEP * np.arange(1, int(MODEL_AFTER / EXTEND_STEP) + 1)
    extended = np.full(len(extra), held)
    vctrl_wave = np.asarray(waves["vctrl"]) - np.asarray(waves["vmid"])
    settled = vctrl_wave[waves.time < STEP_START][-1]
    vctrl_shift = float(np.max(np.abs(vctrl_wave[waves.time >= STEP_START] - settled)))
    return (np.concatenate([times, extra]), np.concatenate([shift, extended]), shift,
            vctrl_shift, cpu)


def model_run(args, name, kvco, icp, vmid, times, shift):
    """Behavioural loop in lock, with the frequency disturbance from STEP_START on."""
    template = (ROOT / "model" / "loop.sp").read_text()
    values = {"ndiv": args.ndiv, "f0": args.ndiv * REFERENCE, "kvco": kvco, "vmid": vmid,
              "icp": icp, "perr": 0.0}
    for key, value in values.items():
        template, found = re.subn(rf"(?m)(^\.param\b.*?\b{key}=)(\S+)", rf"\g<1>{value:.10g}", template)
        if found != 1:
            raise MeasureError(f"model/loop.sp has no .param {key}")
    template, found = re.subn(r"(?m)^(Nvco\s+)vctrl\b", r"\1vtune", template)
    if found != 1:
        raise MeasureError("model/loop.sp has no oscillator instance Nvco on vctrl")
    offset = MODEL_SETTLE - STEP_START
    points = disturbance_table(times + offset, shift / kvco)
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    template = template.replace("* loop filter", DISTURBANCE.format(points=text) + "\n* loop filter", 1)
    stop = MODEL_SETTLE + MODEL_AFTER
    template = re.sub(r"(?m)^\.tran .*$", f".tran 10p {stop:.6g} 0 50p uic", template)
    template = re.sub(r"(?m)^pre_osdi .*$", f"pre_osdi {OSDI}", template)
    template = template.replace("write loop.raw", f"write {name}.raw")
    _, cpu = ngspice(Path(args.dir), name, template)
    waves = read_raw(Path(args.dir) / f"{name}.raw")
    ref, errors = edge_errors(waves, 0.6, 1 / REFERENCE)
    if waves.time[-1] < 0.999 * stop or ref[-1] < stop - 2 / REFERENCE:
        raise MeasureError(f"{name}: the model run stopped early")
    after = ref >= MODEL_SETTLE
    return ref[after], errors[after], cpu


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        vdd, vdd_cmos = check_inputs(args)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    supplies = {"vdd": vdd, "vdd_cmos": vdd_cmos}
    print(f"supply: corner {args.corner}, N = {args.ndiv}, vdd {vdd} V, vdd_cmos {vdd_cmos} V", flush=True)

    total = 0.0
    try:
        # Find the band and gain that serve N
        band, centre, cpu = choose_band(args)
        total += cpu
        vmid = vdd_cmos / 2
        (low, high), cpu = ring_points(args, "gain", [(band, -GAIN_SPAN), (band, GAIN_SPAN)],
                                       [1 / centre, 1 / centre], GAIN_PERIODS, GAIN_CYCLES)
        total += cpu
        kvco = (high - low) / (2 * GAIN_SPAN)
        centre = (low + high) / 2
        vctrl = vmid + (args.ndiv * REFERENCE - centre) / kvco
        code, icp = trim_code(LOOP_GAIN * args.ndiv / kvco)
        print(f"supply: band {band}, K_vco {kvco / 1e6:.0f} MHz/V, vctrl {vctrl:.3f} V for "
              f"{args.ndiv * REFERENCE / 1e9:.1f} GHz, trim {code} ({icp * 1e6:.1f} uA), ring runs", flush=True)
        window, cpu = lock_window(args, supplies)
        total += cpu
        print(f"supply: lock window {window * 1e12:.0f} ps (transistor detector)", flush=True)

        # Step each supply on transistors, then close the loop in the model
        peaks = []
        lols = []
        for stepped in ("vdd", "vdd_cmos"):
            times, shift, measured, vctrl_shift, cpu = step_run(args, supplies, band, vctrl, stepped)
            total += cpu
            largest = measured[np.argmax(np.abs(measured))]
            print(f"supply: {stepped} step on transistors: ring moves {largest / 1e6:+.2f} MHz at most "
                  f"({100 * largest / (args.ndiv * REFERENCE):+.3f}%), {measured[-1] / 1e6:+.2f} MHz at "
                  f"{STEP_STOP * 1e9:.0f} ns, vctrl - vmid moves {vctrl_shift * 1e3:.2f} mV at most, "
                  f"{cpu:.0f} s of CPU", flush=True)
            ref, errors, cpu = model_run(args, f"model_{stepped}", kvco, icp, vmid, times, shift)
            total += cpu
            worst = int(np.argmax(np.abs(errors)))
            peak = float(abs(errors[worst]))
            after = ref[worst] - MODEL_SETTLE

            # Refuse a peak late in the run, which the run may have cut short
            if after > PEAK_SHARE * MODEL_AFTER:
                raise MeasureError(f"{stepped}: the phase error peaks {after * 1e6:.2f} us after "
                                   "the step, too near the end of the model run")
            lol = loss_of_lock(errors, window, LOL_CYCLES)
            print(f"supply: {stepped} step in the model: peak phase error {peak * 1e12:.1f} ps "
                  f"{after * 1e6:.2f} us after the step, lol {lol}", flush=True)
            peaks.append(peak)
            lols.append(lol)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    print(f"supply: {total:.0f} s of CPU in all", flush=True)
    print(f"peak_error_ps = {max(peaks) * 1e12:.1f}")
    print(f"lol = {max(lols)}")
    print(f"lock_window_ps = {window * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
