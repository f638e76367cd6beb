# Ring testbench decks

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, frequency, read_raw

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
START = 0.25e-9
RAMP = 0.1e-9
SETTLE = 0.3e-9
CYCLES = 2.3
FIRST_PERIOD = 1 / 1.2e9
FIRST_STEP = 4e-12
STEPS_PER_CYCLE = 62
MIN_SWING = 0.05
GUESSES = 3
HINT_MARGIN = 1.1
# nominal frequency ratio from one band to the next, for period estimates
BAND_RATIO = 1.025
ESTIMATE_ERROR = r"^Error: measure\s+(first|third)\s+when\(WHEN\) : out of interval\s*$"

# Top-level route from each ring node to its buffer, outside the drawn cell
TOP_ROUTE = 10e-15


class ShortWindow(MeasureError):
    """A window that ended before its whole periods, because the run was
    much slower than its period estimate."""


CURRENTS = {"i(vfine_main)": "fine_main", "i(vfine_latch)": "fine_latch",
            "i(vvdd)": "supply", "i(vprobe_iref)": "iref"}


def bench_args(description, extra=None):
    """Header, netlist, folder and corner from the options or the SIGNOFF_ variables."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "?"))
    if extra:
        extra(parser)
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is required")
        setattr(args, name, str(Path(getattr(args, name)).resolve()))
    return args


def check_inputs(header, netlist):
    """Refuse a header with no corner and a ring with no HBT stages."""
    netlist_text = Path(netlist).read_text()
    for name in ("bias", "cmlbuf", "vtoi", "ring"):
        if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text,
                         re.I | re.M):
            raise MeasureError(f"netlist holds no subcircuit {name}")
    header_text = Path(header).read_text()
    temp = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.I | re.M)
    if not temp or not re.search(r"^\s*\.lib\s", header_text, re.I | re.M):
        raise MeasureError("header sets no .temp or loads no corner library")
    start = re.search(r"^\s*\.subckt\s+ring\s", netlist_text, re.I | re.M)
    ring_text = netlist_text[start.start():]
    ring_text = ring_text[:re.search(r"^\s*\.ends", ring_text,
                                     re.I | re.M).start()]
    # The schematic holds four ring_stage instances, an extraction is flat
    staged = re.search(r"^\s*x\S+\s.*\bring_stage\b", ring_text, re.I | re.M)
    flat = len(re.findall(r"^\s*x\S+\s.*\bnpn13g2\b", ring_text, re.I | re.M)) >= 16
    if "npn13g2" not in netlist_text.lower() or not (staged or flat):
        raise MeasureError("ring subcircuit holds no transistor stages")
    return float(temp.group(1))


def corner_header(header, work, name, temp=None, supplies=None):
    """Copy the corner header with its temperature and supplies replaced,
    keeping its process and passives."""
    text = Path(header).read_text()
    if temp is not None:
        text, count = re.subn(r"^(\s*\.temp\s+)\S+", rf"\g<1>{temp:g}", text,
                              flags=re.I | re.M)
        if count != 1:
            raise MeasureError(f"header holds {count} .temp lines, not one")
    for param, value in (supplies or {}).items():
        pattern = rf"^(\s*\.param\s+{param}\s*=\s*)\S+\s*$"
        text, count = re.subn(pattern, rf"\g<1>{value:g}", text, flags=re.I | re.M)
        if count != 1:
            raise MeasureError(f"header sets .param {param} {count} times, not once")
    path = Path(work) / f"header_{name}.spice"
    path.write_text(text)
    return path


def header_supplies(header):
    """The supplies that a corner header sets."""
    text = Path(header).read_text()
    values = {}
    for param in ("vdd", "vdd_cmos"):
        found = re.search(rf"^\s*\.param\s+{param}\s*=\s*([-+0-9.eE]+)\s*$",
                          text, re.I | re.M)
        if not found:
            raise MeasureError(f"header sets no .param {param}")
        values[param] = float(found.group(1))
    return values



def buffer_nodeset(guess, outputs=None):
    """Nodeset lines for the four buffers' own loops. No one guess converged
    everywhere: the full one failed at -40 C and 1.89 V in a band at typical
    process, the short one at -40 C and 1.71 V at fast, and the last guess
    leaves the buffers to the operating point, so callers try each in turn."""
    outputs = outputs or [(f"q{k}p", f"q{k}n") for k in range(4)]
    lines = []
    for k, (plus, minus) in enumerate(outputs):
        if guess == 0:
            lines.append(f".nodeset v(xbuf{k}.bias)=1.0 v(xbuf{k}.replica)={{vdd-0.29}} "
                         f"v(xbuf{k}.swing_ref)={{vdd-0.3}} v(xbuf{k}.tail)={{vdd-1.08}} "
                         f"v(xbuf{k}.replica_tail)={{vdd-0.83}} v(xbuf{k}.amp_tail)=0.47 "
                         f"v(xbuf{k}.amp_mirror)={{vdd-1.04}} "
                         f"v({plus})={{vdd-0.17}} v({minus})={{vdd-0.17}}")
        elif guess == 1:
            lines.append(f".nodeset v(xbuf{k}.bias)=1.0 v(xbuf{k}.replica)={{vdd-0.35}} "
                         f"v(xbuf{k}.swing_ref)={{vdd-0.35}} v(xbuf{k}.tail)={{vdd-1.15}} "
                         f"v({plus})={{vdd-0.17}} v({minus})={{vdd-0.17}}")
    return lines


def deck_text(header, netlist, runs, stem, extra=(), probes=(), cycles=CYCLES,
              guess=0, steps_per_cycle=STEPS_PER_CYCLE, first_period=FIRST_PERIOD,
              hints=None, alter=False, band_ratio=None, stretch=None, commands=(), route=None):
    """One deck with an operating point and a short transient for every
    (band, (offset, second offset), settings) run.

    A second offset of None gives a run with one window and no step. hints
    can give a period for each run (None where the run before sets it).
    band_ratio scales the estimate by that ratio a band across a jump of
    more than one band, instead of starting it afresh. stretch maps a run's
    index to a factor on the estimate it takes from the run before. With
    alter, the runs change their sources in place instead of re-parsing the
    deck, which saves a reset and part of each operating point, and take no
    settings. commands are control lines run before the first analysis.
    route is the top-level route on each ring node, TOP_ROUTE unless given.
    """
    if hints is not None and len(hints) != len(runs):
        raise MeasureError(f"{len(hints)} period hints for {len(runs)} runs")
    if alter:
        if any(settings for _, _, settings in runs):
            raise MeasureError("runs with settings need alterparam, not alter")
        high = header_supplies(header)["vdd_cmos"]
    lines = [f"* ring runs {stem.name}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'smira.spice'}",
             " ".join([".param offset=0 second=0 switch=1n"]
                      + [f"bit{k}=0" for k in range(BITS)]),
             "",
             "Vvdd vdd 0 {vdd}",
             "Vvdd_cmos vdd_cmos 0 {vdd_cmos}",
             "Vvmid vmid 0 {vdd_cmos/2}"]
    if alter:
        lines += ["Vvctrl vctrl vmid pwl(0 0 1n 0)"]
        lines += [f"Vb{k} b{k} 0 0" for k in range(BITS)]
    else:
        lines += ["Vvctrl vctrl 0 pwl(0 {vdd_cmos/2+offset} {switch} {vdd_cmos/2+offset} "
                  f"{{switch+{RAMP:g}}} {{vdd_cmos/2+second}})"]
        lines += [f"Vb{k} b{k} 0 {{bit{k}*vdd_cmos}}" for k in range(BITS)]
    lines += ["Vprecharge precharge 0 0"]

    # bias cell, vtoi and ring
    lines += ["",
              "xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias",
              "Rpre iref_pre 0 5k",
              "Rcp iref_cp 0 10k",
              "xvtoi vctrl vmid iref_vtoi fine_main_v fine_latch_v vdd 0 vtoi",
              "Vfine_main fine_main fine_main_v 0",
              "Vfine_latch fine_latch fine_latch_v 0",
              "xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch "
              "b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring"]
    lines += route_lines(route)
    lines += list(extra)

    # Load every stage with a buffer as in the top level. Stages 1 and 3
    # both drive the top level's prescaler-input dummy.
    for k in range(4):
        lines.append(f"xbuf{k} o{k}p o{k}n q{k}p q{k}n iref_buf vdd 0 cmlbuf")
    for k in (0, 2):
        lines += [f"Cload{k}p q{k}p 0 40f", f"Cload{k}n q{k}n 0 40f"]
    for k in (1, 3):
        lines.append(f"xload{k} q{k}p q{k}n vdd 0 smira_dummy")

    # Guess the balanced point, because the operating point does not
    # converge without it once the buffers are on. Kick one pair to start.
    nodes = " ".join(f"v(o{k}{side})={{vdd-0.2}}" for k in range(4)
                     for side in "pn")
    lines += ["", f".nodeset {nodes}"]


    lines += buffer_nodeset(guess)
    lines += [
              "Ikick o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)",
              ".option method=trap noopiter", ".control"]
    lines += list(commands)

    # Each run starts from its own operating point, because the HBTs'
    # self-heating settles over about 5 ns and would bias a point reached by
    # a large vctrl step. The second offset of a run lies 0.05 V further
    # out and is reached by a step. Windows and the step cap follow the
    # period of the run before, so runs go from fast to slow.
    previous = None
    for index, (band, (offset, second), settings) in enumerate(runs):
        hint = hints[index] if hints is not None else None
        single = second is None
        if single:
            second = offset

        # Take the period estimate from a hint, the run before or afresh
        if hint:
            lines += [f"set step = {hint / (steps_per_cycle * HINT_MARGIN):g}",
                      f"let period = {hint:g}"]
        elif previous is None:
            lines += [f"set step = {FIRST_STEP:g}", f"let period = {first_period:g}"]
        elif abs(band - previous) > 1 and band_ratio:
            scale = band_ratio ** (band - previous)
            lines += [f"let period = period * {scale:g}",
                      f"let cap = period / {steps_per_cycle * HINT_MARGIN:g}",
                      "set step = \"$&cap\""]
        elif abs(band - previous) > 1:
            lines += [f"set step = {FIRST_STEP:g}", f"let period = {first_period:g}"]
        elif stretch and index in stretch:
            lines += [f"let period = period * {stretch[index]:g}"]
        previous = band
        bits = [(band >> k) & 1 for k in range(BITS)]
        lines += [f"let window = {cycles:g} * period",
                  f"let switch = {START:g} + window",
                  f"let late = switch + {RAMP + SETTLE:g}",
                  "let stop = switch" if single else "let stop = late + window"]
        if alter:
            lines += [f"let ramped = switch + {RAMP:g}",
                      f"alter @vvctrl[pwl] = [ 0 {offset:g} $&switch {offset:g} "
                      f"$&ramped {second:g} ]"]
            lines += [f"alter vb{k} dc={bit * high:g}" for k, bit in enumerate(bits)]
        else:
            values = [f"bit{k}={bit}" for k, bit in enumerate(bits)]
            values += [f"offset={offset:g}", f"second={second:g}"]
            values += [f"{name}={value:g}" for name, value in settings]
            lines += ["alterparam switch = $&switch"]
            lines += [f"alterparam {value}" for value in values]
            lines += ["reset"]
        lines += ["set estimate = \"$&period\"",
                  "tran 2p $&stop 0 $step",
                  f"write {stem}_{index}.raw v(o0p) v(o0n) v(vctrl) v(vmid) "
                  + " ".join(f"v(b{k})" for k in range(BITS))
                  + " i(vfine_main) i(vfine_latch) i(vvdd) " + " ".join(probes),
                  "let diff = v(o0p) - v(o0n)",
                  "let first = 0",
                  "let third = 0",
                  f"meas tran first when diff=0 cross=1 from={START:g}",
                  f"meas tran third when diff=0 cross=3 from={START:g}",
                  "if third gt first",
                  "let period = third - first",
                  "else",
                  "let period = $estimate * 2",
                  "end",
                  f"let cap = period / {steps_per_cycle}",
                  "set step = \"$&cap\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def route_lines(cap=None):
    """Capacitors of the top-level route on every ring node, none at zero."""
    cap = TOP_ROUTE if cap is None else cap
    if cap < 0:
        raise MeasureError(f"route capacitance {cap:g} F is negative")
    if not cap:
        return []
    return [f"Croute_o{k}{side} o{k}{side} 0 {cap:g}" for k in range(4)
            for side in "pn"]


def period_hint(known, band, band_ratio):
    """Period of a band from the measured centres, interpolated in log
    frequency and extrapolated from the nearest pair."""
    bands = sorted(known)
    if not bands:
        return None
    if len(bands) == 1:
        return 1 / (known[bands[0]] * band_ratio ** (bands[0] - band))
    logs = np.log([known[item] for item in bands])
    if band < bands[0] or band > bands[-1]:
        pair = bands[:2] if band < bands[0] else bands[-2:]
        slope = (np.log(known[pair[1]]) - np.log(known[pair[0]])) / (pair[1] - pair[0])
        return float(1 / np.exp(np.log(known[pair[0]]) + slope * (band - pair[0])))
    return float(1 / np.exp(np.interp(band, bands, logs)))


def measure_run(raw_path, band, periods=None, windows=2):
    """Frequency, single-ended swing and vctrl offset in both windows of a
    run: before the vctrl step and after it has settled.

    periods takes the frequency from that many whole periods at the start
    of each window, instead of from every whole period in it. windows=1
    reads a run with no step.
    """
    if windows not in (1, 2):
        raise MeasureError(f"a run has one or two windows, not {windows}")
    waves = read_raw(raw_path)
    time = waves.time

    # refuse a raw file that belongs to another band
    for k in range(BITS):
        level = float(np.asarray(waves[f"v(b{k})"])[-1])
        if (level > 0.5) != bool((band >> k) & 1):
            raise MeasureError(f"{raw_path}: bit {k} reads {level:.2f} V, "
                               f"not the bit of band {band}")

    # find the vctrl step
    offset = np.asarray(waves["v(vctrl)"]) - np.asarray(waves["v(vmid)"])
    moved = np.flatnonzero(np.abs(offset - offset[0]) > 1e-3)
    if windows == 1:
        if len(moved):
            raise MeasureError(f"{raw_path}: vctrl steps in a run of one window")
        spans = [(START, time[-1])]
    else:
        if not len(moved):
            raise MeasureError(f"{raw_path}: vctrl never steps")
        switch = time[moved[0] - 1]
        spans = [(START, switch), (switch + RAMP + SETTLE, time[-1])]

    positive = np.asarray(waves["v(o0p)"])
    diff = positive - np.asarray(waves["v(o0n)"])
    points = []
    for begin, end in spans:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{raw_path}: no samples in {begin:.3g} to "
                               f"{end:.3g} s")
        swing = float(positive[inside].max() - positive[inside].min())
        if swing < MIN_SWING:
            raise MeasureError(f"{raw_path}: swing {swing:.3f} V, no "
                               "oscillation")
        if periods:
            freq = first_periods(time, diff, begin, end, periods, raw_path)
        else:
            freq = frequency(time, diff, 0.0, skip=begin, until=end, edge="both")
        steps = (np.count_nonzero(inside) - 1) / ((end - begin) * freq)
        point = {"offset": float(offset[inside][-1]), "frequency": freq,
                 "swing": swing, "steps": steps}
        for vector, name in CURRENTS.items():
            if vector in waves:
                point[name] = float(np.mean(np.asarray(waves[vector])[inside]))
        points.append(point)
    return points


def first_periods(time, diff, begin, end, periods, raw_path):
    """Frequency over the first whole periods of diff between begin and end."""
    edges = crossings(time, diff, 0.0, "both")
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < 2 * periods + 1:
        raise ShortWindow(f"{raw_path}: {len(edges)} crossings in {begin:.3g} to "
                          f"{end:.3g} s, {2 * periods + 1} needed")
    return periods / (edges[2 * periods] - edges[0])


def run_deck(work, stem_name, deck):
    """Run one deck in ngspice and fail on any simulator error."""
    work = Path(work).resolve()
    stem = work / stem_name
    deck_path = stem.with_suffix(".sp")
    deck_path.write_text(deck)
    for old in work.glob(f"{stem_name}_*.raw"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    stem.with_suffix(".log").write_text(log)

    # A run much slower than its estimate leaves the estimate's own
    # measures without crossings. The deck then doubles the estimate, and
    # measure_run refuses the run's window, so those two errors may pass.
    checked = re.sub(ESTIMATE_ERROR, "", log, flags=re.M)
    if result.returncode != 0 or re.search(
            r"^\s*(Error|doAnalyses:)", checked, re.M) or "simulation(s) aborted" in log:
        raise MeasureError(f"ngspice failed, see {stem.with_suffix('.log')}")
    return stem


def simulate(work, name, make_deck):
    """Run the deck that make_deck(guess) writes, trying each guess of the
    buffers' operating point in turn, and return the raw files' stem."""
    for guess in range(GUESSES):
        try:
            return run_deck(work, name, make_deck(guess))
        except MeasureError as error:
            failure = error
            print(f"{name}: ngspice failed with guess {guess}, trying the next",
                  flush=True)
    raise failure


def ensure_spiceinit(work):
    """Load the kit's OSDI models in a work folder that lacks a .spiceinit."""
    path = Path(work) / ".spiceinit"
    if path.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
        "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    path.write_text("\n".join(lines) + "\n")
