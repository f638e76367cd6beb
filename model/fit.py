# Block measurements for the loop model

"""Measure, on transistors at one corner, what the loop model needs.

Every measurement takes a Corner, which names the sign-off header and netlist
of that corner and the folder the decks run in, and simulates what it returns.
Nothing is cached or read from another bench. Errors raise MeasureError.

    corner = Corner.from_environment()         # SIGNOFF_HEADER, _NETLIST, _DIR ...
    check_corner(corner)                       # refuses a header with no corner
    table, finals = search_table(corner, ndiv) # {band: [(vctrl, hz), ...]}, bands it can end in
    pump = pump_currents(corner, codes)        # PumpTable, A against vctrl
    r1, c1, c2 = filter_values(corner)         # ohm, F, F
    detector = detector_timing(corner, code)   # gain in A, offset, reset_width, delay in s
    vlock, kvco, f_mid = oscillator_fit(table[band], ndiv * REFERENCE)
    bandwidth, margin, crossover = loop_figures(icp, kvco, ndiv, r1, c1, c2, delay)

The ring table holds absolute vctrl with the ring's vmid at vdd_cmos / 2. The
pump table also reports the pump's own vmid, and shift_table() moves a ring
table onto it. stand_ins() gives the bands that were not run a flat entry, for
a model that needs all 32. corner.cpu collects the CPU seconds of each
measurement.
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

import ring_deck  # noqa: E402
from measure import MeasureError, crossings, read_raw  # noqa: E402
from model.loop import TRIM_CODES, Loop  # noqa: E402

REFERENCE = 100e6
BANDS = range(32)
CODES = TRIM_CODES
BAND_BITS = 5
TRIM_BITS = 5
FIRST_PERIOD = 1 / 2.6e9
SEARCH_CYCLES = 32
PRESCALE = 4
COUNT_MARGIN = 2.0
PUMP_SPAN = 0.25
PUMP_STEP = 0.125
FILTER_FREQUENCY = 1.35e6
FILTER_CHECK = (0.3e6, 4e6)
DETECTOR_SKEW = 30e-12
DETECTOR_SETTLE = 6
DETECTOR_SETTLED = 4e-12
DETECTOR_BEND = 0.25
DETECTOR_START = 2e-9
DETECTOR_RAMP = 150e-12
DETECTOR_STEP = 100e-12
DETECTOR_CHGTOL = 1e-16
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
Vtrim3 trim3 0 {vdd_cmos*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4 0 {vdd_cmos*floor(code/16)}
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
    temperature = os.environ.get("SIGNOFF_TEMP")
    written = re.search(r"^\s*\.temp\s+(\S+)", header, re.I | re.M).group(1)
    if temperature is not None and float(written) != float(temperature):
        raise MeasureError(f"{corner.header} sets .temp {written}, the corner {temperature}")
    netlist = corner.netlist.read_text()
    missing = [name for name in CELLS
               if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.I | re.M)]
    if missing:
        raise MeasureError(f"{corner.netlist} holds no subcircuit {', '.join(missing)}")
    for device in ("npn13g2", "sg13_lv_nmos", "rppd", "cap_cmim"):
        if device not in netlist.lower():
            raise MeasureError(f"{corner.netlist} holds no {device} device")
    ring_deck.check_inputs(corner.header, corner.netlist)


def run_deck(corner, name, text, task):
    """Run one deck in the corner's folder and add its CPU seconds to task."""
    ring_deck.ensure_spiceinit(corner.folder)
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

def ring_runs(corner, name, runs, hints=None):
    """Run the ring bench's deck for (band, (offset, second offset)) runs and
    return {band: [(vctrl, frequency), ...]} of their points. hints gives a
    period estimate for each run, None where the run before sets it."""
    deck = ring_deck.deck_text(corner.header, corner.netlist, [(band, pair, ()) for band, pair in runs],
                               corner.folder / name, hints=hints, alter=True)
    before = os.times()
    ring_deck.run_deck(corner.folder, name, deck)
    after = os.times()
    corner.cpu["ring"] = corner.cpu.get("ring", 0.0) + after.children_user + \
        after.children_system - before.children_user - before.children_system
    points = {}
    for index, (band, _) in enumerate(runs):
        for point in ring_deck.measure_run(corner.folder / f"{name}_{index}.raw", band):
            points.setdefault(band, []).append((corner.vmid + point["offset"], point["frequency"]))
    return points


def search_count(hz):
    """Ring cycles at /4 in one search window of the logic."""
    return hz * SEARCH_CYCLES / REFERENCE / PRESCALE


def search_walk(known, ndiv, margin=COUNT_MARGIN):
    """Follow the logic's five search steps and its choose step over the
    bands' frequencies at vmid in known ({band: Hz}).

    A step keeps its bit when the count exceeds 8 x N. A count within margin
    of that boundary can go either way, so both ways are followed. Returns
    (missing, finals): the bands that the walk needs and known lacks, and
    the bands that the logic can end in. An end band that still misses the
    target at vmid is a final band too, because the logic counts it again at
    the force tap and keeps it if the fine range reaches the target.
    """
    boundary = SEARCH_CYCLES / PRESCALE * ndiv + 0.5
    missing, finals = set(), set()
    pending = [(1 << (BAND_BITS - 1), BAND_BITS - 1, False)]
    while pending:
        trial, bit, fast_seen = pending.pop()
        if trial not in known:
            missing.add(trial)
            continue
        excess = search_count(known[trial]) - boundary
        for fast in ([excess > 0] if abs(excess) > margin else [True, False]):
            kept = trial if fast else trial & ~(1 << bit)
            seen = fast_seen or fast
            if bit > 0:
                pending.append((kept | (1 << (bit - 1)), bit - 1, seen))
            elif fast and trial == BANDS[-1]:
                finals.add(trial)
            elif seen:
                finals.update({kept, kept + 1})
            elif 0 not in known:
                missing.add(0)
            elif search_count(known[0]) - boundary > -margin:
                finals.update({0, 1})
            else:
                finals.add(0)
    return missing, finals


def search_table(corner, ndiv, progress=print):
    """Ring points of the bands that the logic's search can visit at this
    corner, on the ring bench's deck (ring, vtoi, bias and four loaded
    buffers).

    Each visited band is run from an operating point at vmid with a second
    point 0.05 V above it, reached by a step, one deck for each search step.
    The bands that the logic can end in are also run at vmid plus or minus
    0.2 and 0.25 V, the points of the gain count and the pump's compliance.
    Returns (table, finals): {band: [(vctrl in V, frequency in Hz), ...]}
    sorted by vctrl with vmid at vdd_cmos / 2, and the sorted final bands.
    Fails when a band does not oscillate or its frequency does not rise, or
    when the search ends in cal_fail.
    """
    table, centres = {}, {}
    for step in range(BAND_BITS + 2):
        missing, finals = search_walk(centres, ndiv)
        if not missing:
            break
        bands = sorted(missing)
        hints = [ring_deck.period_hint(centres, band, ring_deck.BAND_RATIO) if centres else FIRST_PERIOD
                 for band in bands]
        table.update(ring_runs(corner, f"ring_search{step}", [(band, (0.0, 0.05)) for band in bands], hints))
        for band in bands:
            centres[band] = at_vmid(table[band], corner.vmid)
            if progress:
                progress(f"band {band:2d} at vmid {centres[band] / 1e9:.4f} GHz, "
                         f"{search_count(centres[band]):.1f} counts against {8 * ndiv}")
    else:
        raise MeasureError("the search still lacks bands after its last step")
    if not finals:
        raise MeasureError("the search over the bands run ends in cal_fail")

    # Order the side runs from fast to slow, because each run's step limit follows the run before
    sides = [(band, pair) for band in sorted(finals) for pair in ((-0.2, -0.25), (0.2, 0.25))]
    sides.sort(key=lambda run: -estimate(table[run[0]], corner.vmid + run[1][0]))
    first = 1 / estimate(table[sides[0][0]], corner.vmid + sides[0][1][0])
    sides = ring_runs(corner, "ring_sides", sides, [first] + [None] * (len(sides) - 1))
    for band in sorted(table):
        table[band] = sorted(table[band] + sides.get(band, []))
        frequencies = [hz for _, hz in table[band]]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise MeasureError(f"band {band} does not rise with vctrl: "
                               + ", ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")
        if progress:
            progress(f"band {band:2d} " + " ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")
    return table, sorted(finals)


def stand_ins(table, vmid, span=0.25):
    """A flat band at every code that was not run, at the frequency
    interpolated in log frequency from the nearest bands run at vmid.
    The cold start's table needs all 32 bands, and the band bits pass
    through other codes for a few tens of ps when they change."""
    run = sorted(table)
    logs = [math.log(at_vmid(table[band], vmid)) for band in run]
    filled = {}
    for band in BANDS:
        if band in table:
            filled[band] = list(table[band])
            continue
        hz = math.exp(float(np.interp(band, run, logs)))
        filled[band] = [(vmid - span, hz), (vmid + span, hz)]
    return filled


def estimate(points, vctrl):
    """Frequency at vctrl on the straight line through a band's points."""
    slope, intercept = np.polyfit([point[0] for point in points], [point[1] for point in points], 1)
    return intercept + slope * vctrl


def at_vmid(points, vmid):
    """Frequency of the point nearest vmid."""
    return min(points, key=lambda point: abs(point[0] - vmid))[1]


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

    # Polish the root, because the companion matrix loses it when the band is nearly straight
    for _ in range(3):
        lock -= (poly(lock) - target) / poly.deriv()(lock)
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


def pump_deck(corner, stem, first, last):
    lines = header_lines(corner, "pump currents against vctrl")
    lines += [".param up_on=0 dn_on=0", "",
              "Vvdd vdd 0 {vdd}", "Vvdd_cmos vdd_cmos 0 {vdd_cmos}",
              "Vup up 0 {vdd_cmos*up_on}", "Vupb upb 0 {vdd_cmos*(1-up_on)}",
              "Vdn dn 0 {vdd_cmos*dn_on}", "Vdnb dnb 0 {vdd_cmos*(1-dn_on)}", "",
              "* trim code as a swept voltage, decoded to the trim inputs",
              "Vcode code 0 0"]
    lines += [f"Btrim{k} trim{k} 0 V={{vdd_cmos*(floor((v(code)+0.5)/{2 ** k})"
              f" - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))}}" for k in range(TRIM_BITS)]
    lines += [line for line in TRIM.splitlines() if not line.startswith("Vtrim")]
    lines += [BIAS, f"Vhold vctrl 0 {corner.vmid:g}", "xlpf vctrl vc1 0 lpf",
              "xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 "
              "vctrl vc1 vmid iref_cp vdd_cmos 0 cp", "", ".control", "op",
              f"write {stem}_vmid.raw v(vmid)"]
    low, high = corner.vmid - PUMP_SPAN, corner.vmid + PUMP_SPAN
    sweep = f"dc Vhold {low:.4f} {high + PUMP_STEP / 2:.4f} {PUMP_STEP:g} Vcode {first} {last} 1"
    for side, up_on in (("up", 1), ("dn", 0)):
        lines += [f"alterparam up_on={up_on}", f"alterparam dn_on={1 - up_on}", "reset", sweep,
                  f"write {stem}_{side}.raw i(Vhold) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)"]
    return "\n".join(lines + [".endc", ".end", ""])


def pump_currents(corner, codes=CODES):
    """Up and down current of the trim codes into vctrl held by a source.

    vctrl is swept over vmid plus or minus 0.25 V with the filter on vc1, and
    the pump takes its reference from the bias cell. Every code from the
    lowest to the highest of codes is run. Fails when a current has the
    wrong sign, a trim input is not at its code, or the codes do not rise at
    vmid.
    """
    codes = sorted(set(codes))
    if not codes or codes[0] < CODES[0] or codes[-1] > CODES[-1]:
        raise MeasureError(f"trim codes {codes} lie outside {CODES[0]} to {CODES[-1]}")
    swept = list(range(codes[0], codes[-1] + 1))
    stem = corner.folder / "pump"
    run_deck(corner, stem.name, pump_deck(corner, stem, swept[0], swept[-1]), "pump")
    tables = {}
    for side in ("up", "dn"):
        waves = read_raw(Path(f"{stem}_{side}.raw"), plot="dc")
        vctrl = np.asarray(waves.scale.real).reshape(len(swept), -1)[0]
        tables[side] = np.asarray(waves["i(vhold)"]).real.reshape(len(swept), -1)
        bits = np.array([np.asarray(waves[f"v(trim{k})"]).real.reshape(len(swept), -1)[:, 0]
                         for k in range(TRIM_BITS)])
        applied = (bits > corner.vdd_cmos / 2).astype(int).T @ (1 << np.arange(TRIM_BITS))
        if list(applied) != swept:
            raise MeasureError(f"pump sweep applied trim codes {list(applied)}, not {swept}")
    up = {code: tables["up"][row] for row, code in enumerate(swept)}
    down = {code: -tables["dn"][row] for row, code in enumerate(swept)}
    for code in swept:
        if np.any(up[code] <= 0) or np.any(down[code] <= 0):
            raise MeasureError(f"trim code {code}: pump current has the wrong sign")
    middle = len(vctrl) // 2
    ordered = [up[code][middle] + down[code][middle] for code in swept]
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

def detector_skews(centre, skew=DETECTOR_SKEW):
    """Feedback skew of every cycle of a detector run: settling cycles at
    centre, then centre, centre - skew, centre + skew and centre again."""
    return [centre] * DETECTOR_SETTLE + [centre, centre - skew, centre + skew, centre]


def clock_points(skews, level="{vdd_cmos}"):
    """PWL points of a 100 MHz clock whose k-th rising edge is skews[k] late."""
    points = ["0 0"]
    period = 1 / REFERENCE
    for index, skew in enumerate(skews):
        rise = DETECTOR_START + index * period + skew
        points += [f"{rise:.6e} 0", f"{rise + DETECTOR_RAMP:.6e} {level}",
                   f"{rise + period / 2:.6e} {level}", f"{rise + period / 2 + DETECTOR_RAMP:.6e} 0"]
    return " ".join(points)


def detector_deck(corner, stem, code, vctrl, skews):
    stop = DETECTOR_START + len(skews) / REFERENCE - 1.5e-9
    lines = header_lines(corner, "detector gain, reset width and offset")
    lines += [f".param code={code}", "",
              "Vvdd vdd 0 {vdd}", "Vvdd_cmos vdd_cmos 0 {vdd_cmos}", "",
              f"Vref ref_source 0 pwl({clock_points([0.0] * len(skews))})",
              "Rref ref_source ref_in 50", "Cref ref_in 0 200f",
              "xrefbuf ref_in ref vdd_cmos 0 refbuf", "Cref_wire ref 0 15f",
              f"Vfb fb_source 0 pwl({clock_points(skews)})",
              "Rfb fb_source fb_in 50", "Cfb fb_in 0 200f",
              "xfbbuf fb_in fb vdd_cmos 0 refbuf", "Cfb_wire fb 0 15f", "",
              "xpfd ref fb up upb dn dnb phase_ok vdd_cmos 0 pfd",
              "Cphase_ok phase_ok 0 5f",
              TRIM, BIAS,
              f"Vhold vctrl 0 {vctrl:g}",
              "xlpf vctrl vc1 0 lpf",
              "xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 "
              "vctrl vc1 vmid iref_cp vdd_cmos 0 cp", "",
              "* The kit cells' inner nodes hold a few fC, below the default chgtol, so",
              "* without a lower one the time step ignores their edges and the pulse widths",
              "* move by tens of ps with the step limit.",
              f".options method=trap chgtol={DETECTOR_CHGTOL:g}", ".control",
              f"tran 1p {stop:.6e} 0 {DETECTOR_STEP:g}",
              f"write {stem}.raw v(ref_in) v(up) v(dn) i(Vhold)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def high_time(waves, name, level, start, stop):
    """Time that a signal spends above level between start and stop."""
    window = (waves.time >= start) & (waves.time <= stop)
    high = (np.asarray(waves[name])[window] > level).astype(float)
    return float(np.trapezoid(high, waves.time[window]))


def cycle_charges(waves, level, cycles):
    """Net charge into vctrl, overlap (the shorter of the up and dn pulses)
    and delay from the reference to up in each reference cycle. A cycle runs
    from 2 ns before its reference edge, when both pulses are long over."""
    edges = crossings(waves.time, waves["v(ref_in)"], level, "rise")
    if len(edges) != cycles:
        raise MeasureError(f"detector run: {len(edges)} reference edges, {cycles} expected")
    current = np.asarray(waves["i(vhold)"]).real
    rises = crossings(waves.time, waves["v(up)"], level, "rise")
    quiet = DETECTOR_START - 2e-9
    result = []
    for index, edge in enumerate(edges):
        start, stop = quiet + index / REFERENCE, quiet + (index + 1) / REFERENCE
        if not start < edge < stop or stop > waves.time[-1]:
            raise MeasureError(f"detector run: reference edge {index} at {edge * 1e9:.3f} ns "
                               "lies outside its cycle or the run")
        window = (waves.time >= start) & (waves.time <= stop)
        charge = float(np.trapezoid(current[window], waves.time[window]))
        overlap = min(high_time(waves, "v(up)", level, start, stop),
                      high_time(waves, "v(dn)", level, start, stop))
        inside = rises[(rises >= start) & (rises < stop)]
        if len(inside) != 1:
            raise MeasureError(f"detector run: {len(inside)} up pulses in cycle {index}")
        result.append((charge, overlap, float(inside[0] - edge)))
    return result


def detector_gain(skews, charges, settle=DETECTOR_SETTLED, bend=DETECTOR_BEND):
    """Zero-charge skew and small-signal gain from the measured cycles.

    skews and charges hold centre, centre - skew, centre + skew and centre
    again, in that order. The gain is the chord between the outer two; the
    offset is where the straight line through all four crosses zero. Fails
    when the two centre cycles differ by over settle (as a skew), when the
    halves' slopes differ by over bend (a share), or when the charge does
    not grow as feedback comes later. Returns (offset in s, gain in A).
    """
    centre, low, high, again = skews
    if not (abs(again - centre) < 1e-15 and low < centre < high):
        raise MeasureError("detector skews must be centre, centre - d, centre + d, centre")
    first, early, late, last = charges
    if not late > early:
        raise MeasureError(f"net charge does not grow with a later feedback edge: "
                           f"{early * 1e15:.2f} fC early, {late * 1e15:.2f} fC late")
    gain = (late - early) / (high - low)
    if abs(last - first) / gain > settle:
        raise MeasureError(f"the charge at the centre skew moved by {abs(last - first) * 1e15:.2f} fC "
                           f"({abs(last - first) / gain * 1e12:.1f} ps) between its two cycles, "
                           "so the pump has not settled")
    middle = (first + last) / 2
    lower, upper = (middle - early) / (centre - low), (late - middle) / (high - centre)
    if lower <= 0 or upper <= 0 or abs(upper / lower - 1) > bend:
        raise MeasureError(f"the charge is not straight in the skew: {lower * 1e6:.1f} uA below the "
                           f"centre and {upper * 1e6:.1f} uA above it")
    slope, intercept = np.polyfit(skews, charges, 1)
    return float(-intercept / slope), float(gain)


def detector_timing(corner, code, vctrl=None, centre=0.0):
    """Small-signal gain, static offset, reset width and delay of refbuf, pfd
    and pump at a trim code, with vctrl (vmid if None) held by a source.

    One run holds the feedback edge at centre (feedback minus reference at the
    sources) until the pump has settled, then steps it by the detector skew
    either side and back. When the zero-charge skew lies outside the skews
    run, a second run is centred on it. The gain is the net charge per
    cycle per second of skew, the current that the linear loop sees. The
    offset is positive when feedback lags in lock, and the delay runs from
    the reference source edge to the rise of up.
    Returns {"gain": A, "offset": s, "reset_width": s, "delay": s, "charges": [C]}.
    """
    vctrl = corner.vmid if vctrl is None else vctrl
    for attempt in range(2):
        skews = detector_skews(centre)
        stem = corner.folder / "detector"
        run_deck(corner, stem.name, detector_deck(corner, stem, code, vctrl, skews), "detector")
        cycles = cycle_charges(read_raw(Path(f"{stem}.raw")), corner.vdd_cmos / 2, len(skews))
        measured = cycles[DETECTOR_SETTLE:]
        charges = [charge for charge, _, _ in measured]
        offset, gain = detector_gain(skews[DETECTOR_SETTLE:], charges)
        if abs(offset - centre) <= DETECTOR_SKEW:
            break
        centre = offset
    else:
        raise MeasureError(f"the zero-charge skew ({offset * 1e12:.1f} ps) lies outside the skews run "
                           "centred on the first estimate")
    return {"gain": gain, "offset": offset, "centre": centre,
            "reset_width": float(np.mean([overlap for _, overlap, _ in measured])),
            "delay": float(np.mean([delay for _, _, delay in measured])), "charges": charges}


# Loop

def loop_figures(icp, kvco, ndiv, r1, c1, c2, delay=0.0):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg) and crossover (Hz)."""
    loop = Loop(icp, kvco, ndiv, r1, c1, c2, fref=REFERENCE, delay=delay)
    return loop.bandwidth(), loop.phase_margin(), loop.crossover()
