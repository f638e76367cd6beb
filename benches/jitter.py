#!/usr/bin/env python3
"""Jitter bench: ring ISF, device noise and the fitted loop"""

import csv
import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import device_noise  # noqa: E402
import isf  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402
from model.fit import Corner, oscillator_fit  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.noise_budget import BAND, Source, budget, table  # noqa: E402

REFERENCE = loop.REFERENCE
TABLE_SPAN = (1e3, 100e6)

# Budget rows: figure key, label, how the source enters the loop
ROWS = (
    ("pairs_white", "switching and latch pairs, white (ISF rms)", "ring phase"),
    ("loads_white", "loads, white (ISF rms)", "ring phase"),
    ("tails_white", "stage tails, white (ISF rms)", "ring phase"),
    ("stage_fine_white", "stage fine devices, white (ISF rms)", "ring phase"),
    ("buffers_white", "buffer inputs, white (ISF rms)", "ring phase"),
    ("loads_flicker", "loads, flicker (ISF mean)", "ring phase"),
    ("pairs_flicker", "pairs and buffers, flicker (ISF mean, bound)", "ring phase"),
    ("tails_flicker", "stage tails, flicker (sensitivity)", "ring frequency"),
    ("stage_fine_flicker", "stage fine devices, flicker (sensitivity)", "ring frequency"),
    ("bias_line", "bias line vb: filter, master and bias cell (sensitivity)", "ring frequency"),
    ("band_switches", "band switches on the slice gate lines (sensitivity)", "ring frequency"),
    ("fine_mirrors", "fine mirror diodes (sensitivity)", "ring frequency"),
    ("vtoi", "vtoi (sensitivity)", "ring frequency"),
    ("vcas", "cascode bias vcas (sensitivity)", "ring frequency"),
    ("pump", "detector and pump over the reset duty", "pump current"),
    ("r1", "loop filter R1", "pump current"),
    ("reference", "50 ohm source and refbuf", "reference phase"),
)


def say(text):
    print(f"jitter: {text}", flush=True)


def cpu():
    times = os.times()
    return times.user + times.system


def fit_loop(options):
    """Band, trim, lock point and loop at the corner, measured as the model bench measures them: the
    bands that the logic's search visits, the pump at the trim that the logic's rule gives, the filter
    and the detector at that trim and lock point. The ring's vctrl is the lock point moved from the
    pump's vmid to the ring deck's vdd_cmos / 2."""
    corner = Corner(options.header, options.netlist, options.folder, options.corner, options.vdd, options.vdd_cmos)
    table, finals, pump, (r1, c1, c2) = model_bench.measure_blocks(corner, options.ndiv)
    band, trim, _ = model_bench.ideal_codes({band: table[band] for band in finals}, pump.vmid, options.ndiv)
    vlock, kvco, _ = oscillator_fit(table[band], options.ndiv * REFERENCE)
    detector = model_bench.measure_detector(corner, pump, trim, vlock)
    fitted = Loop(detector["gain"], kvco, options.ndiv, r1, c1, c2, fref=REFERENCE, delay=detector["delay"])
    blocks = SimpleNamespace(band=band, trim=trim, vlock=vlock, vctrl=vlock - (pump.vmid - corner.vmid), kvco=kvco,
                             detector=detector, loop=fitted, cpu=sum(corner.cpu.values()))
    say(f"band {band}, trim {trim}, lock point {vlock:.4f} V ({1e3 * (vlock - pump.vmid):+.1f} mV from the pump's "
        f"vmid), K_vco {kvco / 1e6:.1f} MHz/V, detector gain {detector['gain'] * 1e6:.1f} uA, reset width "
        f"{detector['reset_width'] * 1e12:.0f} ps; bandwidth {fitted.bandwidth() / 1e6:.3f} MHz, phase margin "
        f"{fitted.phase_margin():.1f} deg, {blocks.cpu:.0f} s of CPU")
    return blocks


def sources(white, flicker, slow_frequency, slow, frequency, pump, resistor, reference):
    """Budget sources in the order of ROWS. The frozen decks and the pump run share the frequencies."""
    if len(white["pair"]) != len(frequency):
        raise MeasureError("the frozen decks and the pump run use different frequencies")
    spectra = {
        "pairs_white": white["pair"], "loads_white": white["load"], "tails_white": white["tail"],
        "stage_fine_white": white["stage fine"], "buffers_white": white["buffer"],
        "loads_flicker": flicker["load"], "pairs_flicker": flicker["pair"] + flicker["buffer"],
    }
    result = [Source(key, kind, frequency, spectra[key]) for key, _, kind in ROWS[:7]]
    slow_keys = {"tails_flicker": "tail", "stage_fine_flicker": "stage fine", "bias_line": "bias line",
                 "band_switches": "band switches", "fine_mirrors": "fine mirrors", "vtoi": "vtoi", "vcas": "vcas"}
    result += [Source(key, kind, slow_frequency, slow[slow_keys[key]]) for key, _, kind in ROWS[7:14]]
    result += [Source("pump", "pump current", frequency, pump), Source("r1", "pump current", frequency, resistor),
               Source("reference", "reference phase", frequency, np.full(len(frequency), reference.psd))]
    return result


def write_table(path, rows, labels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [labels.get(name, name) for name in rows[0] if name != "frequency_hz"])
        for row in rows:
            writer.writerow([f"{row['frequency_hz']:.6g}"] + [f"{value:.3f}" for name, value in row.items()
                                                               if name != "frequency_hz"])


def main():
    options = loop.bench_options(__doc__).parse_args()
    started = cpu()
    parts = {}
    try:
        isf.prepare(options, "jitter")
        layout = device_noise.Layout(options.netlist)
        say(f"corner {options.corner}, N = {options.ndiv}; every noise figure below is an estimate from simulated "
            "sensitivities and .noise device spectra, because ngspice has no periodic noise analysis and its "
            "devices are silent in transient")

        # Fit the loop at the corner and take the ring to its lock point
        blocks = fit_loop(options)
        band, trim, vctrl, fitted, detector = blocks.band, blocks.trim, blocks.vctrl, blocks.loop, blocks.detector
        parts["loop fit"] = blocks.cpu

        # Frequency sensitivities and stage currents at the lock point
        fits = device_noise.sensitivity_runs(options, band, vctrl, 1 / (options.ndiv * REFERENCE))
        split = device_noise.stage_split(options, band, vctrl, layout, fits)
        say(f"stage currents {split.main * 1e6:.1f} uA main, {split.latch * 1e6:.1f} uA latch (x {split.share:.3f}); "
            f"d ln f / d ln I {split.dlnf_dlni:.4f}, d ln f / dx {split.dlnf_dx:.4f}; partials "
            f"{split.partial_main:.1f} and {split.partial_latch:.1f} /A; d ln f / d vctrl {fits.vctrl:.4f} /V, "
            f"d ln f / d vcas {fits.vcas:.4f} /V")
        parts["sensitivity"] = loop.CPU["sensitivity"]

        # ISF of o0p from two kick sizes
        result = isf.run(options, band, vctrl)
        isf.print_isf(result)
        isf.check_agreement(result)
        parts["isf"] = loop.CPU["isf"]

        # Device noise at frozen points of the cycle, on the stage currents, in the pump and reference
        frozen = device_noise.frozen(options, band, vctrl, result, layout)
        q_max = frozen.capacitance * result.swing
        white, flicker = device_noise.isf_phase_noise(frozen, layout)
        leak = sum(float(white[group][-1]) for group in ("bias line", "band switches", "fine mirrors", "vtoi", "vcas",
                                                          "other"))
        ring_white = sum(float(white[group][-1]) for group in ("pair", "load", "tail", "stage fine", "buffer"))
        say(f"o0p: {frozen.capacitance * 1e15:.1f} fF at the crossing, {result.swing:.3f} V swing, q_max "
            f"{q_max * 1e15:.1f} fC; ISF rms {result.large.rms * q_max:.4f}, mean {result.large.mean * q_max:+.4f}; "
            f"held lines carry {100 * leak / ring_white:.3f}% of the white noise")
        slow_frequency, slow, vb = device_noise.slow_noise(options, band, vctrl, layout, fits, split)
        frequency, pump, resistor, duty = device_noise.pump_noise(options, trim, blocks.vlock, detector["reset_width"])
        reference = device_noise.reference_noise(options)
        say(f"vb {vb * 1e9:.2f} nV/rtHz at 1 MHz; pump duty {100 * duty:.1f}%; refbuf switches at "
            f"{reference.trip:.3f} V, {reference.sigma * 1e15:.1f} fs rms an edge")
        parts["noise"] = loop.CPU["noise"]

        # Budget through the fitted loop
        budget_start = cpu()
        listed = sources(white, flicker, slow_frequency, slow, frequency, pump, resistor, reference)
        f0 = options.ndiv * REFERENCE
        shares, total, _ = budget(fitted, f0, listed)
        labels = {key: label for key, label, _ in ROWS}
        write_table(options.folder / "phase_noise.csv", table(fitted, f0, listed, *TABLE_SPAN), labels)
        parts["budget"] = cpu() - budget_start
    except (MeasureError, loop.SimulationError, ValueError) as error:
        sys.exit(f"jitter: {error}")

    print(f"jitter: rms jitter {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz by source, N = {options.ndiv}, "
          f"corner {options.corner} (estimate, {'extracted' if layout.flat else 'schematic'} ring, fitted loop)")
    print("  source                                                          ps rms   share")
    for share in sorted(shares, key=lambda item: -item.share):
        print(f"  {labels[share.name]:62s}  {share.jitter * 1e12:6.3f}  {100 * share.share:5.1f}%")
    print(f"  {'all, root sum of squares':62s}  {total * 1e12:6.3f}")
    say(f"wrote {options.folder / 'phase_noise.csv'}")
    total_cpu = cpu() - started + sum(value for key, value in parts.items() if key != "budget")
    say("CPU: " + ", ".join(f"{name} {value:.0f} s" for name, value in parts.items()) + f", total {total_cpu:.0f} s")

    figures = {"rms_ps": total * 1e12}
    figures |= {f"{share.name}_ps": share.jitter * 1e12 for share in shares}
    figures |= {
        "isf_rms": result.large.rms * q_max, "isf_mean": result.large.mean * q_max,
        "isf_agreement_pct": 100 * result.worst, "isf_rms_agreement_pct": 100 * result.rms_difference,
        "q_max_fc": q_max * 1e15, "band": band, "trim": trim, "vctrl_lock_v": blocks.vlock,
        "kvco_mhz_per_v": blocks.kvco / 1e6, "bandwidth_mhz": fitted.bandwidth() / 1e6,
        "phase_margin_deg": fitted.phase_margin(), "dlnf_dlni": split.dlnf_dlni, "dlnf_dx": split.dlnf_dx,
        "cpu_s": total_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
