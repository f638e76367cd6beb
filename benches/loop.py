#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossings, cycle_counts, phase_error, read_raw  # noqa: E402
import tuning  # noqa: E402
from model.run_model import edge_errors  # noqa: E402

# Preset band and pump trim for each corner and N until the calibration logic
# exists. The band is the one whose middle lies nearest N x 100 MHz in the
# tuning bench's table at that corner, and the trim is the code nearest
# I_cp = 886 uA MHz/V x N / K_vco, the loop gain the filter was designed for.
PRESETS = {
    "tt": {20: (20, 6), 21: (18, 7), 22: (16, 7), 23: (14, 7), 24: (12, 7)},
    "slow": {20: (10, 9), 21: (8, 9), 22: (4, 9), 23: (2, 10), 24: (0, 10)},
    "fast": {20: (28, 4), 21: (26, 4), 22: (26, 5), 23: (24, 5), 24: (22, 5)},
}

REFERENCE = 100e6
RELEASE = 20e-9
INITIAL_ERROR = 0.75e-9
SETTLE_TIME = 1.6e-6
FULL_SETTLE_TIME = 1.6e-6
WINDOW = 10
STEPS_PER_CYCLE = 50
START_OFFSET = 150e-12
OSDI = ROOT / "build" / "model" / "vco.osdi"

SUPPLIES = """* supplies
Vvdd vdd 0 {vdd}
Vvdd_cmos vdd_cmos 0 {vdd_cmos}

* reference from a 50 ohm source with real edges
Vref ref_source 0 pulse(0 {vdd_cmos} %(ref_delay)s 150p 150p 4.85n 10n)
Rref ref_source ref_in 50
Cpad ref_in 0 200f
"""

# Detector, pump and filter on transistors around the behavioural ring and
# divider, fitted to the ring at this corner.
SETTLING = """* Smira settling run, behavioural ring and divider
.include %(header)s
.include %(netlist)s
""" + SUPPLIES + """
%(codes)s

xrefbuf ref_in ref vdd_cmos 0 refbuf
xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos 0 cp
xlpf vctrl vc1 0 lpf
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rring iref_ring 0 5k
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 10k
Rvtoi iref_vtoi 0 10k
Cfb fb 0 15f

.model ring_model smira_vco f0=%(f0)g kvco=%(kvco)g v0=%(v0)g ndiv=%(ndiv)d level=%(level)g phase0=%(phase0)g
Nring vctrl ring_p ring_n fb phase ring_model

.ic v(phase)=0 v(vctrl)=%(vctrl)g v(vc1)=%(vctrl)g
.options method=trap chgtol=1e-18 noopiter
.tran 10p %(stop)s 0 50p
.control
pre_osdi %(osdi)s
run
write %(raw)s v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
"""

# The whole transistor deck
TRANSISTORS = """* Smira closed loop on transistors
.include %(header)s
.include %(netlist)s
.include %(root)s/circuits/smira.spice
""" + SUPPLIES + """
%(codes)s
Vrst rst_n 0 pwl(0 0 %(release)s 0 %(release_end)s {vdd_cmos})

xsmira ref_in rst_n b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1
+ precharge cal gate s0 s1 s2 p0 p90 p180 p270 phase_ok
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vdd_cmos 0 smira

* serializer inputs
Cp0 p0 0 30f
Cp90 p90 0 30f
Cp180 p180 0 30f
Cp270 p270 0 30f

* Guess the ring's balanced point, kick it to start, and preset the filter
.nodeset %(nodeset)s
Ikick xsmira.o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)
.ic v(xsmira.vctrl)=%(vctrl)g v(xsmira.vc1)=%(vctrl)g

.options method=trap noopiter
.tran %(step)s %(stop)s 0 %(step)s
.control
run
write %(raw)s v(xsmira.ref) v(xsmira.fb) v(p0) v(p180) v(xsmira.vctrl) i(vvdd) i(vvdd_cmos)
.endc
.end
"""


def code_sources(ndiv, band, trim):
    """Bench sources for the logic's outputs: band, trim, pump and divider controls."""
    levels = {f"b{bit}": band >> bit & 1 for bit in range(5)}
    levels |= {f"trim{bit}": trim >> bit & 1 for bit in range(4)}
    levels |= {f"s{bit}": (ndiv - 20) >> bit & 1 for bit in range(3)}
    levels |= {"en": 1, "force_en": 0, "force_sel0": 0, "force_sel1": 0, "precharge": 0, "cal": 0, "gate": 0}
    return "\n".join(f"V{name} {name} 0 {'{vdd_cmos}' if level else '0'}" for name, level in levels.items())


def nanoseconds(seconds):
    return f"{seconds * 1e9:.4f}n"


def ngspice(folder, name, text):
    """Run one deck in the bench's folder and return its raw file and CPU seconds."""
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not raw.exists():
        sys.exit(f"lock: ngspice failed on {name} (exit {done.returncode}); see {folder / name}.log")
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return read_raw(raw), cpu


def fit_ring(options, band):
    """f0 at vmid and K_vco from the ring with its vtoi, bias and buffers at this corner."""
    tuning.ensure_spiceinit(options.folder)
    points = tuning.run_band(SimpleNamespace(header=str(options.header), netlist=str(options.netlist),
                                             dir=str(options.folder)), band)
    vctrl = np.array([point[0] for point in points])
    vmid = points[0][1]
    frequency = np.array([point[2] for point in points])
    target = options.ndiv * REFERENCE
    if not frequency[0] <= target <= frequency[-1]:
        sys.exit(f"lock: band {band} spans {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz "
                 f"and misses {target / 1e9:.2f} GHz")

    # Fit the two points either side of the target
    upper = int(np.searchsorted(frequency, target))
    upper = min(max(upper, 1), len(frequency) - 1)
    kvco = (frequency[upper] - frequency[upper - 1]) / (vctrl[upper] - vctrl[upper - 1])
    f0 = frequency[upper - 1] + kvco * (vmid - vctrl[upper - 1])
    print(f"lock: ring fit in band {band}: f0 {f0 / 1e9:.4f} GHz at vmid {vmid:.3f} V, "
          f"K_vco {kvco / 1e6:.0f} MHz/V", flush=True)
    return f0, kvco, vmid


def settle(options, band, trim, f0, kvco, vmid):
    """Settling run from a preset vctrl with the initial phase error."""
    vctrl = vmid + (options.ndiv * REFERENCE - f0) / kvco
    ref_delay = 2.5e-9
    # The divider's first rising edge lands INITIAL_ERROR after the first reference edge
    phase0 = -2 * np.pi * REFERENCE * (ref_delay + INITIAL_ERROR)
    wave, cpu = ngspice(options.folder, "settle", SETTLING % dict(
        header=options.header, netlist=options.netlist, ref_delay=nanoseconds(ref_delay),
        codes=code_sources(options.ndiv, band, trim), f0=f0, kvco=kvco, v0=vmid, ndiv=options.ndiv,
        level=options.vdd_cmos, phase0=phase0, vctrl=vctrl, stop=nanoseconds(SETTLE_TIME),
        osdi=OSDI, raw="settle.raw"))
    ref, errors = edge_errors(wave, options.vdd_cmos / 2, 1 / REFERENCE)
    window = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])
    return {
        "initial_error_ps": errors[0] * 1e12,
        "phase_error_ps": float(np.max(np.abs(errors[-WINDOW:])) * 1e12),
        "vctrl_lock_v": float(np.mean(wave["v(vctrl)"][window])),
        "settle_cpu_s": cpu,
    }


def transistor_deck(options, name, band, trim, vctrl, ref_delay, stop):
    step = 1 / (options.ndiv * REFERENCE * STEPS_PER_CYCLE)
    nodeset = " ".join(f"v(xsmira.o{k}{side})={{vdd-0.12}}" for k in range(4) for side in "pn")
    return TRANSISTORS % dict(
        header=options.header, netlist=options.netlist, root=ROOT, ref_delay=nanoseconds(ref_delay),
        codes=code_sources(options.ndiv, band, trim), release=nanoseconds(RELEASE),
        release_end=nanoseconds(RELEASE + 0.1e-9), nodeset=nodeset, vctrl=vctrl,
        step=f"{step * 1e12:.3f}p", stop=nanoseconds(stop), raw=f"{name}.raw")


def run_transistors(options, name, band, trim, vctrl, ref_delay, stop):
    return ngspice(options.folder, name, transistor_deck(options, name, band, trim, vctrl, ref_delay, stop))


def judge_transistors(wave, options, window_start):
    """Counts, first correction and power of a transistor run."""
    level = options.vdd_cmos / 2
    ref = crossings(wave.time, wave["v(xsmira.ref)"], level, "rise")
    fb = crossings(wave.time, wave["v(xsmira.fb)"], level, "rise")
    ring = crossings(wave.time, wave["v(p0)"] - wave["v(p180)"], 0.0, "rise")
    ref = ref[(ref >= window_start) & (ref < fb[-1] + 5e-9)]
    if len(ref) < WINDOW or len(fb) < WINDOW + 1:
        raise MeasureError(f"only {len(ref)} reference and {len(fb)} divider edges in the window")
    errors = phase_error(ref, fb)

    # Ring cycles in each of the last ten divider periods
    counts = cycle_counts(ring, fb[-(WINDOW + 1):])
    count_errors = int(np.sum(counts != options.ndiv))

    # The first correction must move vctrl the way that shrinks the error. The pump kicks vctrl
    # after every reset and the filter spreads that charge over the cycle, so vctrl is compared
    # just before the first and the second reference edges.
    vctrl = wave["v(xsmira.vctrl)"]
    before = np.interp(ref[0] - 1e-9, wave.time, vctrl)
    after = np.interp(ref[1] - 1e-9, wave.time, vctrl)
    wrong_sign = int(np.sign(after - before) != np.sign(errors[0]))

    # Power from both supplies over the last ten reference cycles
    span = (wave.time >= ref[-WINDOW]) & (wave.time <= ref[-1])
    supply = -(wave["i(vvdd)"] * options.vdd + wave["i(vvdd_cmos)"] * options.vdd_cmos)
    power = np.trapezoid(supply[span], wave.time[span]) / (wave.time[span][-1] - wave.time[span][0])
    return {
        "transistor_initial_error_ps": errors[0] * 1e12,
        "transistor_phase_error_ps": float(np.max(np.abs(errors[-WINDOW:])) * 1e12),
        "count_errors": count_errors,
        "wrong_sign": wrong_sign,
        "power_mw": float(power * 1e3),
        "vctrl_delta_mv": float((after - before) * 1e3),
    }


def probe(options, name, band, trim, vctrl):
    """Ring frequency in the whole transistor deck before the divider's first edge, and the source
    time that puts a reference edge on that divider edge at the detector. A single late reference
    edge, after the divider's first edge, times the reference path."""
    late = RELEASE + 12e-9
    wave, cpu = run_transistors(options, name, band, trim, vctrl, late, late + 2e-9)
    level = options.vdd_cmos / 2
    fb = crossings(wave.time, wave["v(xsmira.fb)"], level, "rise")
    fb = fb[fb > RELEASE]
    if len(fb) == 0 or fb[0] > late:
        raise MeasureError(f"the divider gave no edge between reset release and {late * 1e9:.0f} ns in the {name} run")
    ring = crossings(wave.time, wave["v(p0)"] - wave["v(p180)"], 0.0, "rise")
    ring = ring[(ring > 5e-9) & (ring < fb[0])]
    if len(ring) < 10:
        raise MeasureError(f"the ring gave {len(ring)} cycles before the divider's first edge in the {name} run")
    frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    reference = crossings(wave.time, wave["v(xsmira.ref)"], level, "rise")
    reference = reference[reference > late]
    if len(reference) == 0:
        raise MeasureError(f"the late reference edge did not reach the detector in the {name} run")
    delay = reference[0] - (late + 75e-12)
    return frequency, fb[0] - delay, cpu


def fit_in_place(options, band, trim):
    """Ring frequency against vctrl in the whole deck, from two probes either side of the target."""
    f0, kvco, vmid = fit_ring(options, band)
    target = options.ndiv * REFERENCE
    first = vmid + (target - f0) / kvco
    frequency_first, _, cpu_first = probe(options, "probe_fit", band, trim, first)
    second = first + (target - frequency_first) / kvco
    frequency_second, _, cpu_second = probe(options, "probe_check", band, trim, second)
    if abs(second - first) > 5e-3:
        kvco = (frequency_second - frequency_first) / (second - first)
    f0 = frequency_second + kvco * (vmid - second)
    print(f"lock: ring in the whole deck runs at {frequency_first / 1e9:.4f} GHz at vctrl {first:.4f} V and "
          f"{frequency_second / 1e9:.4f} GHz at {second:.4f} V, so f0 is {f0 / 1e9:.4f} GHz at vmid and "
          f"K_vco {kvco / 1e6:.0f} MHz/V", flush=True)
    return f0, kvco, vmid, cpu_first + cpu_second


def two_runs(options, band, trim):
    """Settling on the fitted model, then ten reference cycles on transistors started in lock."""
    f0, kvco, vmid, fit_cpu = fit_in_place(options, band, trim)
    settled = settle(options, band, trim, f0, kvco, vmid)
    print(f"lock: settling run (behavioural ring and divider) took {settled['settle_cpu_s']:.0f} s of CPU", flush=True)

    # Ten reference cycles, the first edge a little ahead of the divider so that the pump must act
    vctrl = settled["vctrl_lock_v"]
    _, first_edge, probe_cpu = probe(options, "probe_start", band, trim, vctrl)
    ref_delay = first_edge - START_OFFSET
    stop = ref_delay + (WINDOW + 0.5) / REFERENCE
    wave, cycles_cpu = run_transistors(options, "cycles", band, trim, vctrl, ref_delay, stop)
    total = fit_cpu + probe_cpu + cycles_cpu
    print(f"lock: transistor runs took {total:.0f} s of CPU", flush=True)
    figures = judge_transistors(wave, options, ref_delay)
    figures |= settled
    figures["transistor_cpu_s"] = total
    return figures


def full_run(options, band, trim):
    """The whole transistor deck from a preset vctrl until it settles."""
    f0, kvco, vmid, fit_cpu = fit_in_place(options, band, trim)
    vctrl = vmid + (options.ndiv * REFERENCE - f0) / kvco
    _, first_edge, probe_cpu = probe(options, "probe_start", band, trim, vctrl)
    ref_delay = first_edge - INITIAL_ERROR
    wave, cpu = run_transistors(options, "full", band, trim, vctrl, ref_delay, ref_delay + FULL_SETTLE_TIME)
    total = fit_cpu + probe_cpu + cpu
    print(f"lock: whole transistor run took {cpu:.0f} s of CPU, {total:.0f} s with its probes", flush=True)
    figures = judge_transistors(wave, options, ref_delay)
    figures["initial_error_ps"] = figures.pop("transistor_initial_error_ps")
    figures["phase_error_ps"] = figures.pop("transistor_phase_error_ps")
    figures["transistor_cpu_s"] = total
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock"])
    parser.add_argument("--full", action="store_true", help="settle the whole transistor deck instead of two runs")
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

    band, trim = PRESETS[options.corner][options.ndiv]
    print(f"lock: corner {options.corner}, N = {options.ndiv}, band {band}, trim {trim}", flush=True)
    try:
        figures = (full_run if options.full else two_runs)(options, band, trim)
    except MeasureError as error:
        sys.exit(f"lock: {error}")
    if abs(figures["initial_error_ps"]) < 500:
        sys.exit(f"lock: initial phase error {figures['initial_error_ps']:.0f} ps is under 0.5 ns")

    # Report each figure with the run that made it
    source = "whole transistor run" if options.full else "settling run"
    print(f"lock: phase_error_ps and initial_error_ps from the {source}; count_errors, wrong_sign and "
          f"power_mw from the transistor run; corner {options.corner}, N = {options.ndiv}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
