#!/usr/bin/env python3
# Ring frequency sensitivity bench

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
import ring_deck  # noqa: E402
from bias_noise import subcircuit  # noqa: E402

BANDS = (0, 31)
TAIL_STEPS = (-0.04, 0.0, 0.04)
SHARE_OFFSETS = (-0.05, 0.0, 0.05)

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "ring.spice"


def width(device):
    """Total width of a device line in um."""
    found = [word for word in device if word.lower().startswith("w=")]
    if len(found) != 1 or not found[0].lower().endswith("u"):
        raise MeasureError(f"no width in um on {' '.join(device)}")
    return float(found[0][2:-1])


def tail_widths(path=SCHEMATIC):
    """Tail widths of one stage by the pair they feed, the master's width, and the
    stage's share of each fine pin, read from the ring's schematic.

    The widths come from the schematic and not from the netlist under test,
    because an extracted ring is flat and names no stage."""
    text = Path(path).read_text()
    _, ring = subcircuit(text, "ring")
    _, stage = subcircuit(text, "ring_stage")
    master = [width(device) for device in ring if device[1] == "iref" and device[2] == "iref"]
    fine_diode = [width(device) for device in ring if device[1] == "fine_main" and device[2] == "fine_main"]
    widths = SimpleNamespace(fixed_main=0.0, fixed_latch=0.0, main_slices=[0.0] * 5, latch_slices=[0.0] * 5)
    fine_stage = []
    for device in stage:
        if len(device) < 6 or not device[5].startswith("sg13_hv_nmos"):
            continue
        drain, gate = device[1], device[2]
        if gate == "vfm":
            fine_stage.append(width(device))
        elif drain in ("em", "el") and gate == "vb":
            pair = "fixed_main" if drain == "em" else "fixed_latch"
            setattr(widths, pair, getattr(widths, pair) + width(device))
        elif drain in ("em", "el") and re.fullmatch(r"[gh]\d", gate):
            slices = widths.main_slices if drain == "em" else widths.latch_slices
            slices[int(gate[1])] += width(device)
    if len(master) != 1 or len(fine_diode) != 1 or len(fine_stage) != 1:
        raise MeasureError("the ring schematic has no single master, fine diode or stage fine device")
    if not widths.fixed_main or not widths.fixed_latch or not all(widths.main_slices + widths.latch_slices):
        raise MeasureError(f"the ring stage lacks a tail group: {widths}")
    widths.master = master[0]
    widths.fine = fine_stage[0] / fine_diode[0]
    return widths


def parse_args():
    return ring_deck.bench_args("Fit the ring's frequency sensitivities")


def stage_currents(widths, band, iref, fine_main, fine_latch):
    """Nominal switching-pair and latch-pair currents of one stage."""
    latch = widths.fixed_latch + sum(width for bit, width in enumerate(widths.latch_slices) if (band >> bit) & 1)
    main = widths.fixed_main + sum(width for bit, width in enumerate(widths.main_slices) if not (band >> bit) & 1)
    scale = iref / widths.master
    return scale * main + widths.fine * fine_main, scale * latch + widths.fine * fine_latch


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if len(xs) < 2 or np.ptp(xs) == 0:
        raise MeasureError("a slope needs two distinct abscissae")
    return float(np.polyfit(xs, ys, 1)[0])


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)
    try:
        ring_deck.check_inputs(args.header, args.netlist)
        widths = tail_widths()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"sensitivity: corner {args.corner}", flush=True)

    # The ring's reference is scaled by a probe current beside the bias
    # cell's output, in parallel with its own iref, and read by an ammeter.
    extra = ["Vprobe_iref iref_ring iref_meter 0",
             "Iprobe vdd iref_ring {tail*iref_nominal}",
             ".param tail=0 iref_nominal=275u"]
    try:
        for band in BANDS:
            runs = [(band, (0.0, 0.05), (("tail", step),)) for step in TAIL_STEPS]
            runs += [(band, (offset, offset + 0.01), (("tail", 0.0),))
                     for offset in SHARE_OFFSETS if offset != 0.0]
            def make_deck(guess, band=band, runs=runs):
                deck = ring_deck.deck_text(args.header, args.netlist, runs,
                                           work / f"sensitivity_b{band}", extra,
                                           probes=["i(vprobe_iref)"], guess=guess)
                return deck.replace("precharge iref_ring vdd 0 ring",
                                    "precharge iref_meter vdd 0 ring")
            stem = ring_deck.simulate(work, f"sensitivity_b{band}", make_deck)
            points = [ring_deck.measure_run(Path(f"{stem}_{index}.raw"), band)[0]
                      for index in range(len(runs))]

            # Fit d ln f / d ln I over the master-derived tail current
            tail = points[:len(TAIL_STEPS)]
            log_current = [np.log(point["iref"]) for point in tail]
            log_freq = [np.log(point["frequency"]) for point in tail]
            tail_fit = slope(log_current, log_freq)

            # Fit d ln f / dx, x = I_L / I_M, from the fine steering at vmid
            share = [points[len(TAIL_STEPS) + index]
                     for index in range(len(SHARE_OFFSETS) - 1)]
            share.insert(1, points[1])
            # The vtoi sources the pin currents, so their ammeters read them negative
            ratios, log_freq = [], []
            for point in share:
                main, latch = stage_currents(widths, band, point["iref"], abs(point["fine_main"]),
                                             abs(point["fine_latch"]))
                ratios.append(latch / main)
                log_freq.append(np.log(point["frequency"]))
            share_fit = slope(ratios, log_freq)
            print(f"band {band:2d}: f {points[1]['frequency'] / 1e9:.4f} GHz, "
                  f"x {ratios[1]:.3f}, swing {points[1]['swing']:.3f} V", flush=True)
            print(f"dlnf_dlni_b{band} = {tail_fit:.4f}")
            print(f"dlnf_dx_b{band} = {share_fit:.4f}")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
