#!/usr/bin/env python3
# Quadrature bench

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, phase_spacing, read_raw, worst_spacing_error  # noqa: E402
from measure.phases import midlevel_edges, pair_duty, quadrature_edges  # noqa: E402
import ring_deck  # noqa: E402

REFERENCE = 100e6
BANDS = 32
START_BAND = 16
SEARCH_DECKS = 6
STEPS_PER_CYCLE = 50
FIT_OFFSET = 0.1
MAX_OFFSET = 0.25
SETTLE = 2e-9
PERIODS = 5
KINDS = ("mos", "res", "cap", "hbt")

# Phases as the top level names them: buffer 0 gives p0 and p180, buffer 2
# gives p90 and p270
PHASES = {"p0": "v(q0p)", "p90": "v(q2p)", "p180": "v(q0n)", "p270": "v(q2n)"}
RING_NODES = ("v(o0p)", "v(o2p)", "v(o0n)", "v(o2n)")
PROBES = ("v(q0p)", "v(q0n)", "v(q2p)", "v(q2n)", "v(o2p)", "v(o2n)")

# Top-level wire estimates on the nets that the ring deck shares with the
# top level. The phases' 10 fF are already in the deck's 40 fF loads.
TOP_WIRES = ("Cw_pre_p q1p 0 8f", "Cw_pre_n q1n 0 8f",
             "Cw_dummy_p q3p 0 8f", "Cw_dummy_n q3n 0 8f",
             "Cw_iref_buf iref_buf 0 40f", "Cw_iref_ring iref_ring 0 20f",
             "Cw_fine_main fine_main 0 15f", "Cw_fine_latch fine_latch 0 15f")

# Operating point by a transient alone, with each buffer guess, then with a
# longer transient and a finer one, and last by gmin and source stepping. The
# transient lasts 50 us or more, because the ring's filtered bias settles with
# a time constant of about 2 us and ngspice's own 10 us left it 10 mV short.
# Under mismatch at tt the stepping failed in about four samples of ten, so
# it comes last. At fast and -40 C the transient failed on an HBT at its first
# point with some guesses and bands, and another length or step went through.
TRANSIENT = "optran 0 0 0 100n 50u 0"
ATTEMPTS = ((TRANSIENT, 0), (TRANSIENT, 1), (TRANSIENT, 2),
            ("optran 0 0 0 100n 200u 0", 0), ("optran 0 0 0 20n 50u 0", 0),
            ("optran 1 1 1 100n 50u 0", 0), ("optran 1 1 1 100n 50u 0", 1))

# Instance values that show the kit's mismatch draws: HBT emitter area, MOS
# threshold shift and the rppd sheet-resistance deviation
SHOW = ("show q : area", "show n : delvto", "show n : nsmm_rsh")
SPREADS = (("ring HBT area", "hbt", "xring.", "area", 100, "%"),
           ("buffer HBT area", "hbt", "xbuf", "area", 100, "%"),
           ("ring MOS delvto", "mos", "xring.", "delvto", 1e3, " mV"),
           ("buffer MOS delvto", "mos", "xbuf", "delvto", 1e3, " mV"),
           ("ring rppd", "res", "xring.", "nsmm_rsh", 1, " sigma"),
           ("buffer rppd", "res", "xbuf", "nsmm_rsh", 1, " sigma"))


def add_options(parser):
    parser.add_argument("--ndiv", default=os.environ.get("SIGNOFF_NDIV"),
                        help="feedback ratio N, the ring runs at N x 100 MHz")
    parser.add_argument("--route", type=float, default=None,
                        help="top-level route on each ring node in F "
                             f"(default {ring_deck.TOP_ROUTE:g})")
    parser.add_argument("--mismatch", default=None,
                        help="kinds of the header's mismatch libraries to keep, "
                             f"comma-separated from {', '.join(KINDS)}, or none; "
                             "the others load their nominal sections")


def children_cpu():
    times = os.times()
    return times[0] + times[1] + times[2] + times[3]


def shown_values(log):
    """Instance values listed by ngspice's show command, by device and
    parameter. A parameter that a device lacks reads as question marks and
    is left out."""
    values = {}
    names = None
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            names = None
        elif fields[0] == "device":
            names = fields[1:]
        elif names and fields[0] != "model" and len(fields) == len(names) + 1:
            for name, text in zip(names, fields[1:]):
                try:
                    values[(name, fields[0])] = float(text)
                except ValueError:
                    pass
    return values


def partial_header(header, work, keep):
    """Copy of a sample's header whose mismatch libraries load their nominal
    sections, except those of the kinds in keep. The seed goes when no
    kind is kept."""
    unknown = set(keep) - set(KINDS)
    if unknown:
        raise MeasureError(f"unknown mismatch kinds {', '.join(sorted(unknown))}")
    text = Path(header).read_text()
    dropped = 0

    def nominal(found):
        nonlocal dropped
        if found.group(2).lower() in keep:
            return found.group(0)
        dropped += 1
        return found.group(1)

    text = re.sub(r"^(\s*\.lib\s+\S*corner(MOS|RES|CAP|HBT)\w*\.lib\s+\w+?)_mismatch[ \t]*$",
                  nominal, text, flags=re.I | re.M)
    if not keep:
        text = re.sub(r"^\s*\.option\s+seed\s*=.*$", "", text, flags=re.I | re.M)
    path = Path(work) / "header_partial.spice"
    path.write_text(text)
    return path, dropped


class RingBench:
    """Ring, vtoi, bias and four loaded buffers of one corner and sample,
    run deck by deck with the same devices."""

    def __init__(self, name, args):
        self.name = name
        self.args = args
        self.work = Path(args.dir)
        self.work.mkdir(parents=True, exist_ok=True)
        ring_deck.ensure_spiceinit(self.work)
        temp = ring_deck.check_inputs(args.header, args.netlist)
        corner_temp = os.environ.get("SIGNOFF_TEMP")
        if corner_temp is not None and abs(float(corner_temp) - temp) > 1e-6:
            raise MeasureError(f"header sets {temp:g} C, the corner {corner_temp} C")
        if not args.ndiv:
            raise MeasureError("--ndiv or SIGNOFF_NDIV is required")
        ndiv = float(args.ndiv)
        if ndiv <= 0 or ndiv != round(ndiv):
            raise MeasureError(f"N = {args.ndiv} is not a positive whole number")
        self.ndiv = int(round(ndiv))
        self.target = self.ndiv * REFERENCE
        self.header = args.header
        header_text = Path(self.header).read_text()
        if args.mismatch is not None:
            keep = [] if args.mismatch == "none" else args.mismatch.lower().split(",")
            self.header, count = partial_header(self.header, self.work, keep)
            print(f"{name}: {count} mismatch libraries replaced by nominal ones, "
                  f"kept {', '.join(keep) or 'none'}", flush=True)
        self.kinds = {kind.lower() for kind in re.findall(
            r"^\s*\.lib\s+\S*corner(MOS|RES|CAP|HBT)\w*\.lib\s+\w+_mismatch\s*$",
            Path(self.header).read_text(), re.I | re.M)}
        seed = re.search(r"^\s*\.option\s+seed\s*=\s*(\S+)", header_text, re.I | re.M)
        self.seed = seed.group(1) if seed else "default"
        route = ring_deck.TOP_ROUTE if args.route is None else args.route
        self.extra = list(TOP_WIRES)
        self.route = route
        self.shown = None
        self.decks = 0
        print(f"{name}: corner {args.corner} at {temp:g} C, N = {self.ndiv}, "
              f"target {self.target / 1e9:.3f} GHz, top-level route "
              f"{route * 1e15:g} fF a ring node", flush=True)

    def run(self, label, runs, hints, cycles=ring_deck.CYCLES):
        """Raw files of runs at (band, vctrl offset), simulated in one deck,
        or one deck a run where the whole deck fails."""
        try:
            return self.deck(label, runs, hints, cycles)
        except MeasureError:
            if len(runs) == 1:
                raise
        print(f"{self.name}_{label}: running its {len(runs)} runs one by one", flush=True)
        raws = []
        for index, (run, hint) in enumerate(zip(runs, hints)):
            raws += self.deck(f"{label}_{index}", [run], [hint], cycles)
        return raws

    def deck(self, label, runs, hints, cycles):
        started = children_cpu()
        deck_runs = [(band, (offset, None), ()) for band, offset in runs]
        name = f"{self.name}_{label}"
        for attempt, (method, guess) in enumerate(ATTEMPTS):
            deck = ring_deck.deck_text(
                self.header, self.args.netlist, deck_runs, self.work / name,
                extra=self.extra, route=self.route, probes=PROBES, cycles=cycles, guess=guess,
                steps_per_cycle=STEPS_PER_CYCLE, hints=hints, alter=True,
                commands=(method,) + SHOW)
            try:
                stem = ring_deck.run_deck(self.work, name, deck)
                break
            except MeasureError:
                print(f"{name}: ngspice failed with '{method}' and guess {guess}"
                      + (", trying the next" if attempt < len(ATTEMPTS) - 1 else ""),
                      flush=True)
                if attempt == len(ATTEMPTS) - 1:
                    raise
        self.decks += 1
        self.check_draws(stem.with_suffix(".log").read_text(), name)
        text = ", ".join(f"band {band} at {offset:+.3f} V" for band, offset in runs)
        print(f"{name}: {text}, {children_cpu() - started:.1f} s of CPU", flush=True)
        return [Path(f"{stem}_{index}.raw") for index in range(len(runs))]

    def check_draws(self, log, name):
        """Refuse a deck whose devices differ from the first deck's, and a
        sample whose ring or buffers carry no mismatch."""
        values = shown_values(log)
        if not any(param == "area" for _, param in values):
            raise MeasureError(f"{name}: the log lists no HBT areas")
        if self.shown is None:
            self.shown = values
            self.report_spreads()
        elif values != self.shown:
            changed = sorted(key for key in set(values) | set(self.shown)
                             if values.get(key) != self.shown.get(key))
            raise MeasureError(f"{name}: {len(changed)} device values differ from "
                               f"the first deck, first {changed[0]}")

    def report_spreads(self):
        parts = []
        for label, kind, group, param, scale, unit in SPREADS:
            found = [value for (device, name), value in self.shown.items()
                     if name == param and group in device]
            if not found:
                raise MeasureError(f"no {label} values listed")
            spread = float(np.std(found)) * scale
            if kind in self.kinds and spread == 0:
                raise MeasureError(f"the header loads {kind} mismatch but every "
                                   f"{label} value is the same")
            parts.append(f"{label} {spread:.3g}{unit} ({len(found)})")
        if self.kinds:
            state = f"{', '.join(sorted(self.kinds))} with seed {self.seed}"
        else:
            state = "off"
        print(f"{self.name}: mismatch {state}, spread of " + ", ".join(parts),
              flush=True)

    def frequencies(self, raws, runs):
        """Frequency over the first whole period of each run."""
        return [ring_deck.measure_run(raw, band, periods=1, windows=1)[0]["frequency"]
                for raw, (band, _) in zip(raws, runs)]


def estimate_band(known, target):
    """Fractional band where the frequency at vmid meets target, from the
    bands run so far. Frequency falls as the code rises."""
    bands = sorted(known)
    for low, high in zip(bands, bands[1:]):
        if known[low] >= target >= known[high]:
            share = math.log(known[low] / target) / math.log(known[low] / known[high])
            return low + share * (high - low)
    edge = bands[0] if target > known[bands[0]] else bands[-1]
    return edge + math.log(known[edge] / target) / math.log(ring_deck.BAND_RATIO)


def bracket(known, target):
    """Adjacent bands either side of target, or the end band that target lies
    beyond, or None while neither has been run."""
    for band in sorted(known):
        if band + 1 in known and known[band] >= target >= known[band + 1]:
            return band, band + 1
    if 0 in known and target >= known[0]:
        return 0, 0
    if BANDS - 1 in known and target <= known[BANDS - 1]:
        return BANDS - 1, BANDS - 1
    return None


def search_band(bench):
    """Band whose frequency at vmid lies nearest the target, and that
    frequency."""
    known = {}
    bands = [START_BAND]
    for deck in range(SEARCH_DECKS):
        runs = [(band, 0.0) for band in bands]
        hints = [ring_deck.period_hint(known, band, ring_deck.BAND_RATIO)
                 or 1 / bench.target for band in bands]
        raws = bench.run(f"search{deck}", runs, hints)
        for band, freq in zip(bands, bench.frequencies(raws, runs)):
            known[band] = freq
            print(f"{bench.name}: band {band:2d} at vmid {freq / 1e9:.4f} GHz",
                  flush=True)
        pair = bracket(known, bench.target)
        if pair:
            band = min(pair, key=lambda code: abs(known[code] - bench.target))
            return band, known[band]

        # Run the two codes around the estimate that are not known yet
        estimate = estimate_band(known, bench.target)
        low = min(max(math.floor(estimate), 0), BANDS - 2)
        bands = [code for code in (low, low + 1) if code not in known]
        if not bands:
            raise MeasureError(f"band search stalled at {estimate:.2f}")
    raise MeasureError(f"no band brackets {bench.target / 1e9:.3f} GHz after "
                       f"{SEARCH_DECKS} decks")


def place(bench):
    """Band and vctrl offset that put the ring at the target, from the band
    search and one more run at vmid +- FIT_OFFSET."""
    band, at_vmid = search_band(bench)
    offset = FIT_OFFSET if at_vmid < bench.target else -FIT_OFFSET
    runs = [(band, offset)]
    raws = bench.run("vctrl", runs, [1 / bench.target])
    moved = bench.frequencies(raws, runs)[0]
    if (moved - at_vmid) / offset <= 0:
        raise MeasureError(f"band {band} does not rise with vctrl: {at_vmid / 1e9:.4f} "
                           f"GHz at vmid, {moved / 1e9:.4f} GHz at {offset:+g} V")
    gain = (moved - at_vmid) / offset
    vctrl = (bench.target - at_vmid) / gain
    print(f"{bench.name}: band {band}, {moved / 1e9:.4f} GHz at {offset:+g} V, "
          f"K_vco {gain / 1e6:.0f} MHz/V, vctrl at vmid {vctrl:+.4f} V", flush=True)
    if abs(vctrl) > MAX_OFFSET:
        raise MeasureError(f"the target needs vctrl {vctrl:+.3f} V from vmid, "
                           f"beyond +-{MAX_OFFSET} V")
    return band, vctrl


def settled_run(bench, label, band, vctrl, settle, periods):
    """Waveforms of one run from its own operating point, and the start of
    the settled window."""
    cycles = settle * bench.target + periods + 1.5
    raws = bench.run(label, [(band, vctrl)], [1 / bench.target], cycles=cycles)
    waves = read_raw(raws[0])
    return waves, ring_deck.START + settle


def phase_waves(waves):
    return [np.asarray(waves[name]) for name in PHASES.values()]


def measure(waves, skip):
    """Spacing errors of the phases, of the ring's own nodes and of the phases
    taken one by one, with the frequency and the pairs' duty cycles."""
    time = waves.time
    phases = phase_waves(waves)
    edges = quadrature_edges(time, phases, skip)
    cycles = min(len(train) for train in edges) - 1
    if cycles < PERIODS - 1:
        raise MeasureError(f"{cycles} whole cycles in the settled window, "
                           f"{PERIODS - 1} needed")
    rises = edges[0]
    result = {"frequency": (len(rises) - 1) / (rises[-1] - rises[0]),
              "cycles": cycles,
              "errors": phase_spacing(edges),
              "ring": worst_spacing_error(quadrature_edges(
                  time, [np.asarray(waves[name]) for name in RING_NODES], skip)),
              "single": worst_spacing_error([midlevel_edges(time, wave, skip)[0]
                                             for wave in phases]),
              "duty": [pair_duty(time, phases[0], phases[2], skip),
                       pair_duty(time, phases[1], phases[3], skip)]}
    return result


def main():
    started = children_cpu()
    args = ring_deck.bench_args("Quadrature spacing of the four phases at N x 100 MHz",
                                add_options)
    try:
        bench = RingBench("quadrature", args)
        band, vctrl = place(bench)
        waves, skip = settled_run(bench, "final", band, vctrl, SETTLE, PERIODS)
        result = measure(waves, skip)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    names = list(PHASES)
    pairs = " ".join(f"{names[k]}-{names[(k + 1) % 4]} {error * 1e12:+.3f}"
                     for k, error in enumerate(result["errors"]))
    print(f"quadrature: {result['frequency'] / 1e9:.4f} GHz over {result['cycles']} "
          f"cycles from {skip * 1e9:.1f} ns, spacing errors (ps) {pairs}")
    print(f"quadrature: duty of p0 {100 * result['duty'][0]:.3f}%, "
          f"p90 {100 * result['duty'][1]:.3f}%")
    print(f"quadrature: {bench.decks} decks in {children_cpu() - started:.1f} s of CPU")
    print(f"band = {band}")
    print(f"vctrl_offset_v = {vctrl:.4f}")
    print(f"frequency_ghz = {result['frequency'] / 1e9:.4f}")
    print(f"ring_spacing_error_ps = {result['ring'] * 1e12:.3f}")
    print(f"single_ended_spacing_error_ps = {result['single'] * 1e12:.3f}")
    print(f"spacing_error_ps = {np.max(np.abs(result['errors'])) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
