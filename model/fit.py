# Block measurements for the loop model

"""Measure, on transistors at one corner, what the loop model needs.

Every function takes a Corner, which names the sign-off header and netlist of
that corner and the folder the decks run in, and simulates what it returns.
Nothing is cached or read from another bench.

    corner = Corner.from_environment()         # SIGNOFF_HEADER, _NETLIST, _DIR ...
    check_corner(corner)                       # refuses a header with no corner
    table = ring_table(corner)                 # {band: [(vctrl, hz), ...]}
    pump = pump_currents(corner)               # PumpTable, A against vctrl
    r1, c1, c2 = filter_values(corner)         # ohm, F, F
    detector = detector_timing(corner, code)   # reset_width, offset, delay in s
    lock = oscillator_fit(table[band], ndiv * REFERENCE)

The ring table holds absolute vctrl with the ring's vmid at vdd_cmos / 2. The
pump table also reports the pump's own vmid, and shift_table() moves a ring
table onto it. corner.cpu collects the CPU seconds of each measurement.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from measure import MeasureError, crossings, read_raw  # noqa: E402
from model.loop import Loop  # noqa: E402

REFERENCE = 100e6
BANDS = range(32)
CODES = range(16)
RING_OFFSETS = (-0.2, 0.0, 0.2)
RING_STOP = 2.2e-9
RING_SKIP = 0.8e-9
RING_STEP = 10e-12
MIN_SWING = 0.1
PUMP_SPAN = 0.3
PUMP_STEP = 0.05
FILTER_FREQUENCY = 1.35e6
FILTER_CHECK = (0.3e6, 4e6)
DETECTOR_SKEW = 30e-12
DETECTOR_CYCLES = 3
DETECTOR_STEP = 5e-12
CELLS = ("refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "ring", "cmlbuf")

BIAS = """xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rring iref_ring 0 5k
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 10k
Rvtoi iref_vtoi 0 10k
"""

TRIM = """Vtrim0 trim0 0 {vdd_cmos*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd_cmos*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd_cmos*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3 0 {vdd_cmos*floor(code/8)}
Ven en 0 {vdd_cmos}
Vforce force_en 0 0
Vsel0 force_sel0 0 0
Vsel1 force_sel1 0 0
"""


@dataclass
class Corner:
    """Where and at which corner the measurement decks run."""

    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    vdd_cmos: float
    cpu: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, environ=os.environ):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_VDD_CMOS")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        folder = Path(environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return cls(Path(environ["SIGNOFF_HEADER"]).resolve(),
                   Path(environ["SIGNOFF_NETLIST"]).resolve(), folder,
                   environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_VDD_CMOS"]))

    @property
    def vmid(self):
        return self.vdd_cmos / 2


def check_corner(corner):
    """Refuse a header that loads no corner and a netlist without the blocks
    on transistors, so that every figure comes from devices at this corner."""
    header = corner.header.read_text()
    if not re.search(r"^\s*\.temp\s+\S+", header, re.I | re.M) or \
            not re.search(r"^\s*\.lib\s", header, re.I | re.M):
        raise MeasureError(f"{corner.header} sets no .temp or loads no corner library")
    netlist = corner.netlist.read_text()
    missing = [name for name in CELLS if not tuning.has_cell(netlist, name)]
    if missing:
        raise MeasureError(f"{corner.netlist} holds no subcircuit {', '.join(missing)}")
    for device in ("npn13g2", "sg13_lv_nmos", "rppd", "cap_cmim"):
        if device not in netlist.lower():
            raise MeasureError(f"{corner.netlist} holds no {device} device")


def run_deck(corner, name, text, task):
    """Run one deck in the corner's folder and add its CPU seconds to task."""
    tuning.ensure_spiceinit(corner.folder)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    for old in [corner.folder / f"{name}.raw", *corner.folder.glob(f"{name}_*.raw")]:
        old.unlink(missing_ok=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                          capture_output=True, text=True)
    after = os.times()
    log = corner.folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    cpu = after.children_user + after.children_system - \
        before.children_user - before.children_system
    corner.cpu[task] = corner.cpu.get(task, 0.0) + cpu
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}), see {log}")
    return cpu


def header_lines(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", ""]


# Ring

def ring_circuit(corner, stem, nodeset=None):
    """The tuning bench's ring deck, up to its control block, with the band
    code turned into parameters and, if given, a nodeset of every node."""
    text = tuning.deck_text(str(corner.header), str(corner.netlist), 0, str(stem))
    if ".param offset=" not in text or "\n.control" not in text:
        raise MeasureError("the tuning deck no longer has an offset parameter and a control block")
    text = text[:text.index("\n.control")]
    text, count = re.subn(r"(?m)^Vb(\d) b\1 0 .*$", r"Vb\1 b\1 0 {bit\1*vdd_cmos}", text)
    if count != 5:
        raise MeasureError(f"the tuning deck has {count} band sources, 5 expected")
    text += "\n.param " + " ".join(f"bit{k}=0" for k in range(5))
    if nodeset:
        guess = " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items())
        text, count = re.subn(r"(?m)^\.nodeset .*$", lambda _: f".nodeset {guess}", text)
        if count != 1:
            raise MeasureError("the tuning deck has no .nodeset line to replace")
    return text


def ring_nodeset(corner, bands):
    """Node voltages shared by the ring deck's operating points in two bands.

    From the tuning deck's guess the operating point takes several hundred
    Newton iterations of gmin stepping, most of a short point's cost, and
    from this nodeset a few dozen. Nodes that differ by more than 0.1 V
    between the bands (band switches and slice gates) are left out, because
    a guess on the wrong side of a switch stops the operating point."""
    stem = corner.folder / "nodeset"
    lines = [ring_circuit(corner, stem), ".control"]
    for band in bands:
        lines += [f"alterparam bit{k}={band >> k & 1}" for k in range(5)]
        lines += ["reset", "op", f"write {stem}_b{band:02d}.raw all"]
    run_deck(corner, stem.name, "\n".join(lines + [".endc", ".end", ""]), "ring")
    points = []
    for band in bands:
        waves = read_raw(Path(f"{stem}_b{band:02d}.raw"), plot="op")
        points.append({name[2:-1]: float(np.real(waves[name][0])) for name in waves.names
                       if name.startswith("v(") and "#" not in name})
    return {node: float(np.mean([point[node] for point in points])) for node in points[0]
            if max(point[node] for point in points) - min(point[node] for point in points) < 0.1}


def ring_deck(corner, stem, bands, offsets, nodeset):
    lines = [ring_circuit(corner, stem, nodeset), ".control"]
    for band in bands:
        lines += [f"alterparam bit{k}={band >> k & 1}" for k in range(5)]
        for index, offset in enumerate(offsets):
            lines += [f"alterparam offset={offset:g}", "reset",
                      f"tran 2p {RING_STOP:g} 0 {RING_STEP:g}",
                      f"write {stem}_b{band:02d}_{index}.raw v(o0p) v(o0n) v(vctrl)"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_point(raw_path):
    """vctrl, frequency and differential swing of one ring run."""
    waves = read_raw(raw_path)
    difference = np.asarray(waves["v(o0p)"]) - np.asarray(waves["v(o0n)"])
    late = waves.time >= RING_SKIP
    swing = float(np.ptp(difference[late])) if late.any() else 0.0
    if swing < MIN_SWING:
        raise MeasureError(f"{raw_path}: differential swing {swing:.3f} V, no oscillation")
    vctrl = float(np.asarray(waves["v(vctrl)"])[-1])
    return vctrl, ring_frequency(waves.time, difference, RING_SKIP), swing


def ring_frequency(time, difference, skip):
    """Frequency from every zero crossing of the differential output after
    skip. Both edges count, so that a slow band needs only one period in a
    short run; the differential duty cycle is 50% by symmetry."""
    edges = crossings(time, difference, 0.0, "both")
    edges = edges[edges >= skip]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} zero crossing(s) after {skip:g} s, "
                           "at least 3 are needed for a frequency")
    return (len(edges) - 1) / (2 * (edges[-1] - edges[0]))


def ring_table(corner, bands=BANDS, offsets=RING_OFFSETS, progress=print):
    """Frequency of each band at vmid and vmid plus or minus 0.2 V.

    The ring runs with its vtoi, bias and loaded buffers as the tuning bench
    builds it. Returns {band: [(vctrl in V, frequency in Hz), ...]} sorted by
    vctrl, with vmid at vdd_cmos / 2. Fails when a band does not oscillate or
    its frequency does not rise with vctrl.
    """
    bands = list(bands)
    stem = corner.folder / "ring"
    nodeset = ring_nodeset(corner, (min(bands), max(bands)))
    run_deck(corner, stem.name, ring_deck(corner, stem, bands, offsets, nodeset), "ring")

    # Rerun any band whose operating point failed from the nodeset, with the tuning deck's own guess
    missing = [band for band in bands if not all(
        Path(f"{stem}_b{band:02d}_{index}.raw").exists() for index in range(len(offsets)))]
    if missing:
        if progress:
            progress(f"fit: bands {missing} rerun without the shared nodeset", flush=True)
        retry = corner.folder / "ring_retry"
        run_deck(corner, retry.name, ring_deck(corner, retry, missing, offsets, None), "ring")
        for band in missing:
            for index in range(len(offsets)):
                source = Path(f"{retry}_b{band:02d}_{index}.raw")
                if source.exists():
                    source.replace(Path(f"{stem}_b{band:02d}_{index}.raw"))

    table = {}
    for band in bands:
        points = sorted(ring_point(Path(f"{stem}_b{band:02d}_{index}.raw"))[:2]
                        for index in range(len(offsets)))
        frequencies = [point[1] for point in points]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise MeasureError(f"band {band} does not rise with vctrl: "
                               + ", ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")
        table[band] = points
        if progress:
            progress(f"fit: band {band:2d} " + " ".join(f"{f / 1e9:.4f}" for f in frequencies)
                     + " GHz", flush=True)
    return table


def shift_table(table, shift):
    """Move every vctrl of a ring table by shift volts."""
    return {band: [(vctrl + shift, hz) for vctrl, hz in points] for band, points in table.items()}


def oscillator_fit(points, target):
    """Fit f(vctrl) through a band's points (a parabola through three) and
    return (vctrl where f = target, K_vco there in Hz/V, f at the middle point).

    Raises MeasureError when the target lies outside the points' span by more
    than a fifth of that span, because the fit is not trusted there.
    """
    vctrl = np.array([point[0] for point in points], dtype=float)
    hz = np.array([point[1] for point in points], dtype=float)
    if len(vctrl) < 2 or not np.all(np.diff(vctrl) > 0) or not np.all(np.diff(hz) > 0):
        raise MeasureError("a band fit needs at least two points rising in vctrl and frequency")
    degree = min(2, len(vctrl) - 1)
    poly = np.polynomial.Polynomial.fit(vctrl, hz, degree).convert()
    span = vctrl[-1] - vctrl[0]
    low, high = vctrl[0] - span / 5, vctrl[-1] + span / 5
    roots = [root.real for root in (poly - target).roots()
             if abs(root.imag) < 1e-9 and low <= root.real <= high
             and poly.deriv()(root.real) > 0]
    if not roots:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {hz[0] / 1e9:.4f} to "
                           f"{hz[-1] / 1e9:.4f} GHz and its margin")
    lock = min(roots, key=lambda root: abs(root - vctrl[len(vctrl) // 2]))
    return float(lock), float(poly.deriv()(lock)), float(poly(vctrl[len(vctrl) // 2]))


# Pump

@dataclass
class PumpTable:
    """Up and down current of each trim code against vctrl, all in A and V."""

    vctrl: np.ndarray
    up: dict
    down: dict
    vmid: float

    def current(self, code, vctrl):
        """Mean of the up and down currents of a code at vctrl."""
        return float(np.interp(vctrl, self.vctrl, (self.up[code] + self.down[code]) / 2))

    def mismatch(self, code, vctrl):
        """(up - down) over their mean at vctrl."""
        up = np.interp(vctrl, self.vctrl, self.up[code])
        down = np.interp(vctrl, self.vctrl, self.down[code])
        return float(2 * (up - down) / (up + down))


def pump_deck(corner, stem, codes):
    lines = header_lines(corner, "pump currents against vctrl")
    lines += [".param code=0 up_on=0 dn_on=0", "",
              "Vvdd vdd 0 {vdd}", "Vvdd_cmos vdd_cmos 0 {vdd_cmos}",
              "Vup up 0 {vdd_cmos*up_on}", "Vupb upb 0 {vdd_cmos*(1-up_on)}",
              "Vdn dn 0 {vdd_cmos*dn_on}", "Vdnb dnb 0 {vdd_cmos*(1-dn_on)}",
              TRIM, BIAS,
              f"Vhold vctrl 0 {corner.vmid:g}",
              "xlpf vctrl vc1 0 lpf",
              "xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 "
              "vctrl vc1 vmid iref_cp vdd_cmos 0 cp", "", ".control", "op",
              f"write {stem}_vmid.raw v(vmid)"]
    low, high = corner.vmid - PUMP_SPAN, corner.vmid + PUMP_SPAN
    sweep = f"dc Vhold {low:.4f} {high + PUMP_STEP / 2:.4f} {PUMP_STEP:g}"
    for code in codes:
        for side, up_on in (("up", 1), ("dn", 0)):
            lines += [f"alterparam code={code}", f"alterparam up_on={up_on}",
                      f"alterparam dn_on={1 - up_on}", "reset", sweep,
                      f"write {stem}_{side}{code:02d}.raw i(Vhold)"]
    return "\n".join(lines + [".endc", ".end", ""])


def pump_currents(corner, codes=CODES):
    """Up and down current of every trim code into vctrl held by a source.

    vctrl is swept over vmid plus or minus 0.3 V with the filter on vc1, and
    the pump takes its reference from the bias cell. Fails when a current
    has the wrong sign or the codes do not rise.
    """
    stem = corner.folder / "pump"
    run_deck(corner, stem.name, pump_deck(corner, stem, codes), "pump")

    # read the sweeps
    def sweep(name):
        waves = read_raw(Path(f"{stem}_{name}.raw"), plot="dc")
        return np.asarray(waves.scale.real), np.asarray(waves["i(vhold)"]).real

    up, down = {}, {}
    for code in codes:
        vctrl, up[code] = sweep(f"up{code:02d}")
        down[code] = -sweep(f"dn{code:02d}")[1]
        if np.any(up[code] <= 0) or np.any(down[code] <= 0):
            raise MeasureError(f"trim code {code}: pump current has the wrong sign")
    middle = len(vctrl) // 2
    ordered = [up[code][middle] + down[code][middle] for code in codes]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasureError("pump current does not rise with the trim code at vmid")
    vmid = float(np.asarray(read_raw(Path(f"{stem}_vmid.raw"), plot="op")["v(vmid)"]).real[0])
    return PumpTable(vctrl, up, down, vmid)


# Loop filter

def filter_deck(corner, stem):
    lines = header_lines(corner, "loop filter admittance")
    lines += ["Vdrive vctrl 0 dc 0 ac 1", "xlpf vctrl vc1 0 lpf", ".control",
              f"ac lin 1 {FILTER_CHECK[0]:g} {FILTER_CHECK[0]:g}",
              f"write {stem}_low.raw v(vc1) i(Vdrive)",
              f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}",
              f"write {stem}_mid.raw v(vc1) i(Vdrive)",
              f"ac lin 1 {FILTER_CHECK[1]:g} {FILTER_CHECK[1]:g}",
              f"write {stem}_high.raw v(vc1) i(Vdrive)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def filter_from_ac(omega, vc1, current):
    """R1, C1 and C2 from one AC point with vctrl driven by 1 V.

    vc1 / vctrl = 1 / (1 + j w R1 C1), and the current drawn from the drive
    is j w (C2 + C1 vc1). ngspice gives the source current flowing into its
    positive terminal, the negative of the current drawn.
    """
    admittance = -complex(current)
    ratio = complex(vc1)
    if abs(ratio) == 0 or ratio.imag == 0:
        raise MeasureError("vc1 shows no phase lag, so R1 and C1 cannot be separated")
    capacitance = admittance / (1j * omega)
    c1 = capacitance.imag / ratio.imag
    c2 = capacitance.real - c1 * ratio.real
    r1 = (1 / ratio - 1).imag / (omega * c1)
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"filter values not positive: R1 {r1:g}, C1 {c1:g}, C2 {c2:g}")
    return r1, c1, c2


def filter_values(corner):
    """R1, C1 and C2 of circuits/lpf.spice at this corner, from AC at the
    design crossover, checked against a decade either side. Returns ohm, F, F."""
    stem = corner.folder / "filter"
    run_deck(corner, stem.name, filter_deck(corner, stem), "filter")
    values = {}
    for name, hz in (("low", FILTER_CHECK[0]), ("mid", FILTER_FREQUENCY), ("high", FILTER_CHECK[1])):
        waves = read_raw(Path(f"{stem}_{name}.raw"), plot="ac")
        values[name] = filter_from_ac(2 * math.pi * hz, waves["v(vc1)"][0], waves["i(vdrive)"][0])
    for name in ("low", "high"):
        spread = max(abs(a / b - 1) for a, b in zip(values[name], values["mid"]))
        if spread > 0.1:
            raise MeasureError(f"filter values at {name} frequency differ by {100 * spread:.0f}% "
                               "from those at the crossover")
    return values["mid"]


# Detector

def detector_deck(corner, stem, code, vctrl):
    cycles = DETECTOR_CYCLES + 0.5
    lines = header_lines(corner, "detector reset width and offset")
    lines += [".param skew=0", f".param code={code}", "",
              "Vvdd vdd 0 {vdd}", "Vvdd_cmos vdd_cmos 0 {vdd_cmos}", "",
              "Vref ref_source 0 pulse(0 {vdd_cmos} 2n 150p 150p 4.85n 10n)",
              "Rref ref_source ref_in 50", "Cref ref_in 0 200f",
              "xrefbuf ref_in ref vdd_cmos 0 refbuf", "Cref_wire ref 0 15f",
              "Vfb fb_source 0 pulse(0 {vdd_cmos} {2n+skew} 150p 150p 4.85n 10n)",
              "Rfb fb_source fb_in 50", "Cfb fb_in 0 200f",
              "xfbbuf fb_in fb vdd_cmos 0 refbuf", "Cfb_wire fb 0 15f", "",
              "xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd",
              "Cphase_ok phase_ok 0 5f",
              TRIM, BIAS,
              f"Vhold vctrl_hold 0 {vctrl:g}",
              "Rhold vctrl_hold vctrl 1",
              "xlpf vctrl vc1 0 lpf",
              "xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 "
              "vctrl vc1 vmid iref_cp vdd_cmos 0 cp", "",
              ".options method=trap", ".control"]
    for index, skew in enumerate((-DETECTOR_SKEW, DETECTOR_SKEW)):
        lines += [f"alterparam skew={skew:g}", "reset",
                  f"tran 1p {2e-9 + cycles / REFERENCE:g} 0 {DETECTOR_STEP:g}",
                  f"write {stem}_{index}.raw v(ref_in) v(fb_in) v(up) v(dn) i(Vhold)"]
    return "\n".join(lines + [".endc", ".end", ""])


def high_time(waves, name, level, start, stop):
    """Time that a signal spends above level between start and stop."""
    window = (waves.time >= start) & (waves.time <= stop)
    high = (np.asarray(waves[name])[window] > level).astype(float)
    return float(np.trapezoid(high, waves.time[window]))


def detector_timing(corner, code, vctrl=None):
    """Reset width, static offset and delay of refbuf, pfd and pump at a code.

    Two runs put the feedback edge 30 ps after and before the reference edge,
    with vctrl held at vctrl (vmid if None) through 1 ohm. The net charge per
    reference cycle is interpolated to zero for the offset, which is feedback
    minus reference at the sources, positive when feedback lags in lock. The
    reset width is the overlap pulse: dn with feedback late, up with it early.
    The delay runs from the reference source edge to the up pulse's rise.
    Returns {"reset_width": s, "offset": s, "delay": s, "charge": [C, C]}.
    """
    vctrl = corner.vmid if vctrl is None else vctrl
    stem = corner.folder / "detector"
    run_deck(corner, stem.name, detector_deck(corner, stem, code, vctrl), "detector")
    level = corner.vdd_cmos / 2
    charges, overlaps, delays = [], [], []
    for index, skew in enumerate((-DETECTOR_SKEW, DETECTOR_SKEW)):
        waves = read_raw(Path(f"{stem}_{index}.raw"))
        edges = crossings(waves.time, waves["v(ref_in)"], level, "rise")
        if len(edges) < DETECTOR_CYCLES:
            raise MeasureError(f"detector run {index}: {len(edges)} reference edges")
        start, stop = edges[-2], edges[-1]
        window = (waves.time >= start) & (waves.time <= stop)
        charges.append(float(np.trapezoid(np.asarray(waves["i(vhold)"]).real[window],
                                           waves.time[window])))
        overlaps.append(high_time(waves, "v(dn)" if skew > 0 else "v(up)", level, start, stop))
        rises = crossings(waves.time, waves["v(up)"], level, "rise")
        rises = rises[rises >= start]
        if len(rises) == 0:
            raise MeasureError(f"detector run {index}: no up pulse in the last cycle")
        delays.append(rises[0] - start)
    low, high = charges
    if not high > low:
        raise MeasureError(f"net charge does not grow with a later feedback edge: "
                           f"{low * 1e15:.1f} fC early, {high * 1e15:.1f} fC late")
    offset = -DETECTOR_SKEW + 2 * DETECTOR_SKEW * (0 - low) / (high - low)
    return {"reset_width": float(np.mean(overlaps)), "offset": float(offset),
            "delay": float(np.mean(delays)), "charge": charges}


# Loop

def loop_figures(icp, kvco, ndiv, r1, c1, c2, delay=0.0):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg) and crossover (Hz)."""
    loop = Loop(icp, kvco, ndiv, r1, c1, c2, fref=REFERENCE, delay=delay)
    return loop.bandwidth(), loop.phase_margin(), loop.crossover()
