#!/usr/bin/env python3
"""Reference spur bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop  # noqa: E402
from measure import MeasureError, read_raw  # noqa: E402
from model.fit import Corner, check_corner  # noqa: E402
from model.run_model import edge_errors  # noqa: E402

REFERENCE = loop.REFERENCE

# The spur scales with K_vco x I_cp, and the trim sets I_cp to the design gain x N / K_vco, so the
# larger ratio gives the larger spur
NDIV = 24
END_BANDS = (0, loop.BANDS - 1)
GAIN_LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)
# Band 31 runs near 1.1 GHz at slow with vctrl at vmid - 0.2 V
RING_STOP = 6e-9
HARMONICS = 5

# The run starts near lock, the divider edge placed by the reference path and fb buffer delays
# that the lock bench measures (about 160 to 200 ps and 80 to 140 ps), so the loop's slow tail
# starts small. The ripple is read over the last ten reference cycles.
RUN_TIME = 500e-9
STEP_LIMIT = 100e-12
START_OFFSET = 0.07e-9
WINDOW = 10


def largest_gain(options):
    """Largest chord of frequency over vctrl in the two end bands, 0.1 V wide, over vmid +- 0.2 V."""
    vmid = options.vdd_cmos / 2
    levels = [vmid + offset for offset in GAIN_LEVELS]
    gains = {}
    for band in END_BANDS:
        frequencies, _ = loop.ring_run(options, band, levels, RING_STOP)
        chords = np.diff(frequencies) / np.diff(levels)
        if np.any(chords <= 0):
            raise MeasureError(f"band {band} does not rise with vctrl: "
                               + ", ".join(f"{value / 1e9:.4f}" for value in frequencies) + " GHz")
        gains[band] = float(np.max(chords))
        print(f"spur: ring run, band {band}: " + ", ".join(f"{value / 1e9:.4f}" for value in frequencies)
              + f" GHz at vmid {GAIN_LEVELS[0]:+.1f} to {GAIN_LEVELS[-1]:+.1f} V, largest gain "
              f"{gains[band] / 1e6:.0f} MHz/V, {loop.CPU['ring']:.0f} s of CPU", flush=True)
    band = max(gains, key=gains.get)
    return band, gains[band]


def spur_deck(options, kvco, trim, idle):
    """Settling deck with the behavioural ring at N x 100 MHz at vmid, with the corner's largest gain."""
    vmid = options.vdd_cmos / 2
    phase0 = -2 * np.pi * REFERENCE * (loop.SETTLE_EDGE + START_OFFSET)
    nodeset = {node: value for node, value in idle.items() if node not in ("fb", "vctrl", "vc1")}
    deck = loop.SETTLING % dict(
        header=options.header, netlist=options.netlist, ref_delay=loop.seconds(loop.SETTLE_EDGE),
        codes=loop.code_sources(options.ndiv, 0, trim), f0=options.ndiv * REFERENCE, kvco=kvco, v0=vmid,
        ndiv=options.ndiv, level=options.vdd_cmos, phase0=phase0, nodeset=loop.state_lines(".nodeset", nodeset),
        vctrl=vmid, stop=loop.seconds(RUN_TIME), osdi=loop.OSDI, pump="")
    limit = f"tran 10p {loop.seconds(RUN_TIME)} 0 50p"
    if limit not in deck:
        raise MeasureError("the settling deck's tran line has changed")
    return deck.replace(limit, f"tran 10p {loop.seconds(RUN_TIME)} 0 {STEP_LIMIT * 1e12:g}p")


def harmonics(time, values, start, period, count):
    """Amplitudes of the first count harmonics of a waveform over whole periods from start, its
    straight-line trend removed, by trapezoid integration over the simulator's own time points."""
    stop = start + WINDOW * period
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the waveform spans {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                           f"not {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    v = v - np.polyval(np.polyfit(t - start, v, 1), t - start)
    amplitudes = []
    for order in range(1, count + 1):
        angle = 2 * np.pi * order * (t - start) / period
        cosine = np.trapezoid(v * np.cos(angle), t) * 2 / (stop - start)
        sine = np.trapezoid(v * np.sin(angle), t) * 2 / (stop - start)
        amplitudes.append(float(np.hypot(cosine, sine)))
    return np.array(amplitudes)


def spur_dbc(kvco, amplitude, offset):
    """Sideband of a sinusoidal ripple on the control input, narrow-band FM."""
    if amplitude <= 0:
        raise MeasureError("a ripple of zero amplitude has no spur in dB")
    return float(20 * np.log10(kvco * amplitude / (2 * offset)))


def main():
    options = loop.bench_options(__doc__, ndiv=False).parse_args()
    loop.prepare(options, "spur", tuple(key for key in loop.BENCH_KEYS if key != "ndiv"))
    if not loop.OSDI.is_file():
        sys.exit(f"spur: {loop.OSDI} is missing, run make model first")
    options.ndiv = NDIV
    print(f"spur: corner {options.corner}, N = {options.ndiv}", flush=True)

    try:
        check_corner(Corner(options.header, options.netlist, options.folder, options.corner, options.vdd,
                            options.vdd_cmos))

        # Largest gain of the ring at this corner, and the trim the logic would give it
        band, kvco = largest_gain(options)
        trim, wanted = loop.choose_trim(kvco, options.ndiv)
        print(f"spur: band {band} has the largest gain, {kvco / 1e6:.0f} MHz/V; trim {trim} "
              f"(I_cp {loop.PUMP_UNIT * loop.PUMP_STEP ** trim * 1e6:.1f} uA for {wanted * 1e6:.1f} uA)", flush=True)

        # Closed loop in lock around the behavioural ring, vctrl free on the filter
        vmid = options.vdd_cmos / 2
        idle = loop.idle_state(options, trim, vmid)
        (options.folder / "settle.raw").unlink(missing_ok=True)
        loop.ngspice(options.folder, "spur", spur_deck(options, kvco, trim, idle), "settling", stepping=True)
        wave = read_raw(options.folder / "settle.raw")
        if wave.time[-1] < 0.999 * RUN_TIME:
            raise MeasureError(f"the loop run stopped at {wave.time[-1] * 1e9:.1f} ns")
        ref, errors = edge_errors(wave, options.vdd_cmos / 2, 1 / REFERENCE)
        if len(ref) < 2 * WINDOW:
            raise MeasureError(f"the loop run paired only {len(ref)} edges")
        start = wave.time[-1] - WINDOW / REFERENCE - 0.5e-9
        amplitudes = harmonics(wave.time, wave["vctrl"], start, 1 / REFERENCE, HARMONICS)
    except (MeasureError, loop.SimulationError) as error:
        sys.exit(f"spur: {error}")

    static = float(np.mean(errors[-WINDOW:]))
    spread = float(np.ptp(errors[-WINDOW:]))
    spurs = [spur_dbc(kvco, amplitude, order * REFERENCE) for order, amplitude in enumerate(amplitudes, 1)]
    print("spur: phase error every tenth cycle: " + " ".join(f"{value * 1e12:.0f}" for value in errors[::10])
          + " ps", flush=True)
    print(" harmonic  offset_mhz  ripple_uv  spur_dbc")
    for order, (amplitude, spur) in enumerate(zip(amplitudes, spurs), 1):
        print(f" {order:8d}  {order * REFERENCE / 1e6:10.0f}  {amplitude * 1e6:9.2f}  {spur:8.1f}")
    print(f"spur: vctrl free on R1, C1 and C2, behavioural ring and divider, transistor refbuf, pfd, cp, lpf and "
          f"bias; the ripple is read on vctrl, ahead of the vtoi, over the last {WINDOW} reference cycles; "
          f"{sum(loop.CPU.values()):.0f} s of CPU", flush=True)
    figures = {
        "ref_spur_dbc": spurs[0],
        "worst_harmonic_dbc": max(spurs),
        "ripple_uv": amplitudes[0] * 1e6,
        "kvco_mhz_v": kvco / 1e6,
        "trim": trim,
        "static_error_ps": static * 1e12,
        "error_spread_ps": spread * 1e12,
        "cpu_s": sum(loop.CPU.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
