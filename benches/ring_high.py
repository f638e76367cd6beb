#!/usr/bin/env python3
# Top of the drawn ring's range

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
import ring_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Band 0 is the fastest band. As in the tuning bench, its run starts at
# vmid + 0.2 V and steps to vmid + 0.25 V, and the higher of the two is
# the top of the range. A first run finds the period, so that the second
# runs at 50 steps a cycle; a ring under trap follows its time step.
BAND = 0
OFFSETS = (0.2, 0.25)
CYCLES = 1.6
STEPS_PER_CYCLE = 50
FIRST_PERIOD = 0.5e-9

# Schematic blocks that feed and load the ring, as in the tuning bench
FIXTURE = ("bias", "vtoi", "cmlbuf")


def parse_args():
    def extra(parser):
        parser.add_argument("--schematic", action="store_true",
                            help="take the ring from circuits/ring.spice, for comparison")
    return ring_deck.bench_args("Top frequency of the ring alone", extra)


def check_ring(text):
    """Refuse a ring with no HBTs or no tail transistors."""
    start = re.search(r"^\s*\.subckt\s+ring\s", text, re.I | re.M)
    if not start:
        raise MeasureError("netlist holds no subcircuit ring")
    body = text[start.start():]
    body = body[:re.search(r"^\s*\.ends", body, re.I | re.M).start()]
    flat = "ring_stage" not in body
    hbts = len(re.findall(r"\bnpn13g2\b", body, re.I))
    mos = len(re.findall(r"\bsg13_hv_nmos\b", body, re.I))
    if flat and (hbts < 16 or mos < 40):
        raise MeasureError(f"ring holds {hbts} HBTs and {mos} NMOS, too few for four stages")
    return "extracted" if flat else "schematic"


def fixture_netlist(ring_netlist, work):
    """The ring's netlist with the schematic blocks around it, in one file."""
    parts = [Path(ring_netlist).read_text()]
    for name in FIXTURE:
        parts.append((ROOT / "circuits" / f"{name}.spice").read_text())
    path = Path(work) / "ring_fixture.spice"
    path.write_text("\n".join(parts))
    return path


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)
    source = ROOT / "circuits" / "ring.spice" if args.schematic else Path(args.netlist)

    # refuse a header without a corner or a ring without its devices
    try:
        kind = check_ring(source.read_text())
        netlist = fixture_netlist(source, work)
        temp = ring_deck.check_inputs(args.header, netlist) if kind == "schematic" else None
        header = Path(args.header).read_text()
        if temp is None:
            found = re.search(r"^\s*\.temp\s+(\S+)", header, re.I | re.M)
            if not found or not re.search(r"^\s*\.lib\s", header, re.I | re.M):
                raise MeasureError("header sets no .temp or loads no corner library")
            temp = float(found.group(1))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"ring_high: {kind} ring at corner {args.corner}, {temp:g} C", flush=True)

    # run band 0 at the top of the fine range
    started = sum(os.times()[:4])
    try:
        stem = ring_deck.simulate(work, "ring_high", lambda guess: ring_deck.deck_text(
            args.header, netlist, [(BAND, OFFSETS, ())] * 2, work / "ring_high",
            guess=guess, cycles=CYCLES, steps_per_cycle=STEPS_PER_CYCLE,
            first_period=FIRST_PERIOD, alter=True))
        points = ring_deck.measure_run(Path(f"{stem}_1.raw"), BAND, periods=1)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    cpu = sum(os.times()[:4]) - started

    for offset, point in zip(OFFSETS, points):
        print(f"ring_high: band {BAND} at vmid {offset:+.2f} V: {point['frequency'] / 1e9:.4f} GHz, "
              f"swing {point['swing']:.3f} V, {point['steps']:.0f} time points a cycle", flush=True)
    print(f"ring_high: {cpu:.1f} s of CPU")
    print(f"f_high_ghz = {max(point['frequency'] for point in points) / 1e9:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
