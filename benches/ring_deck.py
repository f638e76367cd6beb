# Ring testbench decks

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, frequency, read_raw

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
    if "npn13g2" not in netlist_text.lower() or not re.search(
            r"^\s*x\S+\s.*\bring_stage\b", ring_text, re.I | re.M):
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


def deck_text(header, netlist, runs, stem, extra=(), probes=(), cycles=CYCLES,
              guess=0):
    """One deck with an operating point and a short transient for every
    (band, (offset, second offset), settings) run."""
    lines = [f"* ring runs {stem.name}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'smira.spice'}",
             " ".join([".param offset=0 second=0 switch=1n"]
                      + [f"bit{k}=0" for k in range(BITS)]),
             "",
             "Vvdd vdd 0 {vdd}",
             "Vvdd_cmos vdd_cmos 0 {vdd_cmos}",
             "Vvmid vmid 0 {vdd_cmos/2}",
             "Vvctrl vctrl 0 pwl(0 {vdd_cmos/2+offset} {switch} {vdd_cmos/2+offset} "
             f"{{switch+{RAMP:g}}} {{vdd_cmos/2+second}})",
             "Vprecharge precharge 0 0"]
    lines += [f"Vb{k} b{k} 0 {{bit{k}*vdd_cmos}}" for k in range(BITS)]

    # bias cell, vtoi and ring
    lines += ["",
              "xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias",
              "Rpre iref_pre 0 5k",
              "Rcp iref_cp 0 10k",
              "xvtoi vctrl vmid iref_vtoi fine_main_v fine_latch_v vdd_cmos 0 vtoi",
              "Vfine_main fine_main fine_main_v 0",
              "Vfine_latch fine_latch fine_latch_v 0",
              "xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch "
              "b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring"]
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


    # Guess the buffers' own loop too. No one guess converged everywhere: the
    # full one failed at -40 C and 1.89 V in a band at typical process, the
    # short one at -40 C and 1.71 V at fast, so simulate() tries each.
    for k in range(4):
        if guess == 0:
            lines.append(f".nodeset v(xbuf{k}.bias)=1.0 v(xbuf{k}.replica)={{vdd-0.29}} "
                         f"v(xbuf{k}.swing_ref)={{vdd-0.3}} v(xbuf{k}.tail)={{vdd-1.08}} "
                         f"v(xbuf{k}.replica_tail)={{vdd-0.83}} v(xbuf{k}.amp_tail)=0.47 "
                         f"v(xbuf{k}.amp_mirror)={{vdd-1.04}} "
                         f"v(q{k}p)={{vdd-0.17}} v(q{k}n)={{vdd-0.17}}")
        elif guess == 1:
            lines.append(f".nodeset v(xbuf{k}.bias)=1.0 v(xbuf{k}.replica)={{vdd-0.35}} "
                         f"v(xbuf{k}.swing_ref)={{vdd-0.35}} v(xbuf{k}.tail)={{vdd-1.15}} "
                         f"v(q{k}p)={{vdd-0.17}} v(q{k}n)={{vdd-0.17}}")
    lines += [
              "Ikick o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)",
              ".option method=trap noopiter", ".control"]

    # Each run starts from its own operating point, because the HBTs'
    # self-heating settles over about 5 ns and would bias a point reached by
    # a large vctrl step. The second offset of a run lies 0.05 V further
    # out and is reached by a step. Windows and the step cap follow the
    # period of the run before, so runs go from fast to slow.
    previous = None
    for index, (band, (offset, second), settings) in enumerate(runs):

        # Start the estimate afresh after a jump of more than one band
        if previous is None or abs(band - previous) > 1:
            lines += [f"set step = {FIRST_STEP:g}", f"let period = {FIRST_PERIOD:g}"]
        previous = band
        bits = [(band >> k) & 1 for k in range(BITS)]
        values = [f"bit{k}={bit}" for k, bit in enumerate(bits)]
        values += [f"offset={offset:g}", f"second={second:g}"]
        values += [f"{name}={value:g}" for name, value in settings]
        lines += [f"let window = {cycles:g} * period",
                  f"let switch = {START:g} + window",
                  f"let late = switch + {RAMP + SETTLE:g}",
                  "let stop = late + window",
                  "alterparam switch = $&switch"]
        lines += [f"alterparam {value}" for value in values]
        lines += ["reset",
                  "tran 2p $&stop 0 $step",
                  f"write {stem}_{index}.raw v(o0p) v(o0n) v(vctrl) v(vmid) "
                  + " ".join(f"v(b{k})" for k in range(BITS))
                  + " i(vfine_main) i(vfine_latch) i(vvdd) " + " ".join(probes),
                  "let diff = v(o0p) - v(o0n)",
                  f"meas tran first when diff=0 cross=1 from={START:g}",
                  f"meas tran third when diff=0 cross=3 from={START:g}",
                  "let period = third - first",
                  f"let cap = period / {STEPS_PER_CYCLE}",
                  "set step = \"$&cap\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_run(raw_path, band):
    """Frequency, single-ended swing and vctrl offset in both windows of a
    run: before the vctrl step and after it has settled."""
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
    if not len(moved):
        raise MeasureError(f"{raw_path}: vctrl never steps")
    switch = time[moved[0] - 1]
    windows = [(START, switch), (switch + RAMP + SETTLE, time[-1])]

    positive = np.asarray(waves["v(o0p)"])
    diff = positive - np.asarray(waves["v(o0n)"])
    points = []
    for begin, end in windows:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{raw_path}: no samples in {begin:.3g} to "
                               f"{end:.3g} s")
        swing = float(positive[inside].max() - positive[inside].min())
        if swing < MIN_SWING:
            raise MeasureError(f"{raw_path}: swing {swing:.3f} V, no "
                               "oscillation")
        freq = frequency(time, diff, 0.0, skip=begin, until=end, edge="both")
        steps = (np.count_nonzero(inside) - 1) / ((end - begin) * freq)
        point = {"offset": float(offset[inside][-1]), "frequency": freq,
                 "swing": swing, "steps": steps}
        for vector, name in CURRENTS.items():
            if vector in waves:
                point[name] = float(np.mean(np.asarray(waves[vector])[inside]))
        points.append(point)
    return points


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
    if result.returncode != 0 or re.search(
            r"^\s*(Error|doAnalyses:)", log, re.M) or "simulation(s) aborted" in log:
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
