# Ring, pump and reference device noise

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import bias_noise
import isf
import loop
import ring_deck
from measure import MeasureError, crossings, read_raw
from model.fit import BIAS, TRIM

REFERENCE = loop.REFERENCE
FROZEN_POINTS = 24
SWEEP = (1e3, 1e9, 5)
WHITE_AT = 1e9
NUDGE = 2e-3

# Sensitivity runs: the ring's reference current, vctrl and vcas moved either side of the lock point
TAIL_STEP = 0.04
VCTRL_STEP = 0.05
VCAS_PULL = 1e-6
SENSITIVITY_CYCLES = 8

# The reference source's edge (150 ps from 0 to vdd_cmos) sets the slew at the receiver
REFERENCE_RAMP = 150e-12

GROUPS = ("pair", "load", "tail", "stage fine", "buffer", "bias line", "band switches", "fine mirrors", "vtoi", "vcas", "pump", "R1", "other")

for account in ("noise", "sensitivity"):
    loop.CPU.setdefault(account, 0.0)


def sweep():
    low, high, points = SWEEP
    return f"dec {points} {low:g} {high:g}"


# Devices and their groups

def device_path(vector):
    """Instance path of a noise vector's device: onoise_q.xring.x0.xq1.qnpn13g2 gives xring.x0.xq1."""
    name = vector[len("onoise_"):]
    return name[name.index(".") + 1:name.rindex(".")] if name.count(".") >= 2 else name


def device_spectra(path):
    """Frequencies and the output PSD of every device (its total, not its parts), from a noise plot."""
    wave = read_raw(path, plot="noise spectral")
    names = set(wave.names)
    spectra = {}
    for name in wave.names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        tail = name[name.rfind(".") + 1:]
        cuts = [index for index, letter in enumerate(tail) if letter == "_"]
        if any(name[:len(name) - len(tail) + cut] in names for cut in cuts):
            continue
        spectra[name] = np.asarray(wave[name]).real ** 2
    if not spectra:
        raise MeasureError(f"{path} holds no device noise")
    total = np.asarray(wave["onoise_spectrum"]).real ** 2
    frequency = np.asarray(wave.scale).real
    parts = sum(spectra.values())
    if np.max(np.abs(parts / total - 1)) > 0.02:
        raise MeasureError(f"{path}: the devices' noise sums to {np.max(parts / total):.3f} of the total")
    return frequency, spectra


def nodes(line):
    """Node names of a netlist line: the two of a plain R or C, else the words before the model."""
    if line[0][0].lower() in "rcl":
        return line[1:3]
    words = [word for word in line if "=" not in word]
    return words[1:-1]


class Layout:
    """Groups of the ring's devices, read from the ring's schematic subcircuits.

    A flat ring's devices carry their schematic paths joined by '_' (xring.x0_xmm),
    and are grouped as the devices of those paths."""

    def __init__(self, netlist):
        text = Path(netlist).read_text()
        ports, body, stage_ports, self.stage_body, self.flat = bias_noise.ring_hierarchy(text)
        self.separator = "." if self.flat is None else "_"
        self.stages = {line[0].lower(): dict(zip(stage_ports, line[1:-1])) for line in body
                       if line[-1].lower() == "ring_stage"}
        if len(self.stages) != 4:
            raise MeasureError(f"the ring holds {len(self.stages)} stages, not four")
        self.stage_devices = {line[0].lower(): line for line in self.stage_body}

        # The stage's own fine devices: those on the fine gate lines and their degeneration
        gated = [line for line in self.stage_body if {"vfm", "vfl"} & set(nodes(line)[1:2])]
        sources = {nodes(line)[2] for line in gated}
        self.stage_fine = {line[0].lower() for line in self.stage_body
                           if line in gated or (sources & set(nodes(line)) and "vss" in nodes(line)
                                                and not {"vfm", "vfl"} & set(nodes(line)))}
        self.ring_groups = {}
        fine = {"fine_main", "fine_latch"}
        lines = {line[0].lower(): line for line in body if line[-1].lower() != "ring_stage"}
        for name, line in lines.items():
            if fine & set(nodes(line)):
                fine |= {net for net in nodes(line) if net not in ("vss", "vdd")}
        for name, line in lines.items():
            nets = set(nodes(line))
            if line[-1].lower() in ("ring_gate", "ring_shift"):
                self.ring_groups[name] = "band switches"
            elif "vcas" in nets:
                self.ring_groups[name] = "vcas"
            elif fine & nets:
                self.ring_groups[name] = "fine mirrors"
            else:
                self.ring_groups[name] = "bias line"

    def schematic_path(self, path):
        """A device path's parts, with a flat ring's device name split into its schematic path."""
        parts = path.lower().split(".")
        if self.flat and parts[0] == "xring" and len(parts) > 1 and parts[1] in self.flat:
            parts = [parts[0], *self.flat[parts[1]], *parts[2:]]
        return parts

    def node(self, stage, net):
        """Deck name of a net inside a stage: xring.x0.em, or xring.x0_em in a flat ring."""
        return f"xring.{stage}{self.separator}{net}"

    def group(self, path):
        parts = self.schematic_path(path)
        if parts[0] == "xring" and len(parts) > 2 and parts[1] in self.stages:
            line = self.stage_devices.get(parts[2])
            if line is None:
                return "other"
            model = next(word for word in reversed(line) if "=" not in word).lower()
            if model.startswith("npn"):
                return "pair"
            if model == "rppd" and "vdd" in nodes(line) and {"outp", "outn"} & set(nodes(line)):
                return "load"
            return "stage fine" if parts[2] in self.stage_fine else "tail"
        if parts[0] == "xring" and len(parts) > 1:
            return self.ring_groups.get(parts[1], "other")
        if parts[0] == "xbias":
            return "bias line"
        if parts[0] == "xvtoi":
            return "vtoi"
        if parts[0].startswith(("xbuf", "xload")):
            return "buffer"
        if parts[0] == "xcp":
            return "pump"
        if parts[0] == "xlpf":
            return "R1"
        return "other"

    def load_node(self, path):
        """Ring node that a stage's load resistor feeds."""
        parts = self.schematic_path(path)
        line = self.stage_devices[parts[2]]
        side = "outp" if "outp" in nodes(line) else "outn"
        return self.stages[parts[1]][side]


# Ring noise at frozen points of its cycle (ISF path)

def frozen_deck(options, band, vctrl, result, states, weights, lines):
    """The ISF run's deck with the eight ring nodes held by sources at each frozen state, the bias,
    slice gate, fine and cascode lines held at their levels, and an output that sums the hold
    currents weighted by each node's ISF, so that its noise is that of d(phase)/dt.

    Each point is set by alterparam and reset, so that its operating point starts afresh. The bias
    cell gives way to sources of its output currents in the ISF run, because its core HBT went to
    NaN in the operating point of some frozen states at slow; with the lines held it only fed the
    buffers' references."""
    holds = [f"Vh_{node} {node} 0 dc {{h_{node}}}" + (" ac 1" if node == "o0p" else "") for node in isf.NODES]
    holds += [f"Vline{index} {line} 0 dc {result.levels[line]:.6f}" for index, line in enumerate(lines)]
    holds += [f"Vw_{node} w_{node} 0 dc {{w_{node}}}" for node in isf.NODES]
    holds += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
              "Bsum sum 0 V=" + " + ".join(f"v(w_{node})*i(Vh_{node})" for node in isf.NODES),
              ".param " + " ".join(f"h_{node}={states[0][node]:.6f} w_{node}=0" for node in isf.NODES)]
    holds += [f"Ibias_{name} vdd bias_{name} dc {result.currents[name]:.6e}" for name in isf.BIAS_OUTPUTS]

    def point(state, weight):
        return [f"alterparam h_{node}={state[node]:.6f}" for node in isf.NODES] + \
            [f"alterparam w_{node}={weight[node]:.6e}" for node in isf.NODES] + ["reset"]

    runs = ["option sparse"]
    for index, (state, weight) in enumerate(zip(states, weights)):
        runs += point(state, weight)
        runs += [f"noise v(sum) vnin {sweep()} 1", "setplot previous", f"write frozen_{index}.raw all"]
    runs += point(states[0], weights[0])
    runs += [f"ac lin 1 {1 / result.period:.6g} {1 / result.period:.6g}", "write frozen_ac.raw i(vh_o0p)"]
    text = isf.ring_deck(options, band, vctrl, "\n".join(runs))
    text = re.sub(r"(?m)^\.nodeset .*$", "\n".join(holds), text, count=1)
    text = re.sub(r"(?m)^Ikick .*$", "", text, count=1)
    text, count = re.subn(r"(?m)^xbias .*$", "", text)
    if count != 1:
        raise MeasureError(f"the ISF deck holds {count} bias cells, not one")
    return text


def frozen(options, band, vctrl, result, layout, points=FROZEN_POINTS):
    """Each device's noise at points of the cycle, weighted by the ISF of the node it reaches.

    Returns the frequencies, {device: array (point, frequency)} of d(phase)/dt PSD, the weights'
    signs at each load's node, and the node capacitance of o0p."""
    wave = read_raw(result.raw)
    phases = 2 * math.pi * np.arange(points) / points
    times = result.reference + phases / (2 * math.pi) * result.period
    states = [{node: float(np.interp(time, wave.time, wave[f"v({node})"])) for node in isf.NODES} for time in times]
    sensitivity = result.large
    weights = [{node: float(sensitivity.at(phase - 2 * math.pi * isf.node_delay(node))) for node in isf.NODES}
               for phase in phases]
    lines = [line for line in isf.LINES]
    loop.ngspice(options.folder, "frozen", frozen_deck(options, band, vctrl, result, states, weights, lines),
                 "noise", stepping=True)
    spectra = {}
    frequency = None
    for index in range(points):
        frequency, found = device_spectra(options.folder / f"frozen_{index}.raw")
        for name, psd in found.items():
            spectra.setdefault(name, np.zeros((points, len(frequency))))[index] = psd
    admittance = -complex(read_raw(options.folder / "frozen_ac.raw", plot="ac")["i(vh_o0p)"][0])
    capacitance = admittance.imag * result.period / (2 * math.pi)
    if not capacitance > 0:
        raise MeasureError(f"o0p shows no capacitance at the frozen crossing ({admittance:.3g} S)")
    signs = {}
    for name in spectra:
        if layout.group(device_path(name)) == "load":
            node = layout.load_node(device_path(name))
            signs[name] = np.sign([weight[node] for weight in weights])
    return SimpleNamespace(frequency=frequency, spectra=spectra, signs=signs, capacitance=capacitance,
                           phases=phases, states=states, weights=weights)


def isf_phase_noise(frozen_noise, layout):
    """Free-running phase noise of the ring's own devices by the ISF, one-sided, in rad^2/Hz.

    White: the cycle mean of each device's weighted PSD at WHITE_AT, over (2 pi f)^2. Flicker: the
    square of the cycle mean of each device's weighted amplitude above its white level. A load feeds
    one node, whose weight's sign is known, so its mean is signed; for the pairs and buffers the sign
    along the cycle is not known and the mean of the magnitude is a bound. The tails' flicker is
    left to the sensitivity path, and the held lines carry none."""
    frequency = frozen_noise.frequency
    column = int(np.argmin(np.abs(frequency - WHITE_AT)))
    omega2 = (2 * math.pi * frequency) ** 2
    white = {group: np.zeros(len(frequency)) for group in GROUPS}
    flicker = {group: np.zeros(len(frequency)) for group in GROUPS}
    for name, psd in frozen_noise.spectra.items():
        group = layout.group(device_path(name))
        level = psd[:, column]
        white[group] += np.mean(level) / omega2
        if group in ("pair", "load", "buffer"):
            amplitude = np.sqrt(np.maximum(psd - level[:, None], 0.0))
            if group == "load":
                amplitude = amplitude * frozen_noise.signs[name][:, None]
            flicker[group] += np.mean(amplitude, axis=0) ** 2 / omega2
    return white, flicker


# Frequency sensitivities at the lock point (sensitivity path)

def sensitivity_runs(options, band, vctrl, period):
    """d ln f / d ln I (ring reference scaled), d ln f / d vctrl and d ln f / d vcas at the lock point,
    from ring bench runs at one time step, with the vcas each run settles to."""
    offset = vctrl - options.vdd_cmos / 2
    extra = ["Vprobe_iref iref_ring iref_meter 0", "Iprobe vdd iref_ring {tail*iref_nominal}",
             "Ivcas xring.vcas 0 dc {vcas_pull}", ".param tail=0 iref_nominal=275u vcas_pull=0"]
    settings = [(offset, (("tail", -TAIL_STEP), ("vcas_pull", 0))), (offset, (("tail", 0), ("vcas_pull", 0))),
                (offset, (("tail", TAIL_STEP), ("vcas_pull", 0))),
                (offset - VCTRL_STEP, (("tail", 0), ("vcas_pull", 0))),
                (offset + VCTRL_STEP, (("tail", 0), ("vcas_pull", 0))),
                (offset, (("tail", 0), ("vcas_pull", -VCAS_PULL))), (offset, (("tail", 0), ("vcas_pull", VCAS_PULL)))]
    runs = [(band, (level, None), values) for level, values in settings]
    folder = options.folder

    def make(guess):
        text = ring_deck.deck_text(options.header, options.netlist, runs, folder / "sensitivity", extra,
                                   probes=["i(vprobe_iref)", "v(xring.vcas)"], guess=guess,
                                   cycles=SENSITIVITY_CYCLES, hints=[period] * len(runs))
        return text.replace("precharge iref_ring vdd 0 ring", "precharge iref_meter vdd 0 ring")

    before = os.times()
    stem = ring_deck.simulate(folder, "sensitivity", make)
    after = os.times()
    loop.CPU["sensitivity"] += after.children_user + after.children_system - \
        before.children_user - before.children_system
    points = []
    for index in range(len(runs)):
        raw = Path(f"{stem}_{index}.raw")
        point = ring_deck.measure_run(raw, band, windows=1)[0]
        point["vcas"] = float(np.mean(read_raw(raw)["v(xring.vcas)"]))
        points.append(point)
    log_f = [math.log(point["frequency"]) for point in points]
    log_i = [math.log(point["iref"]) for point in points[:3]]
    fits = SimpleNamespace(
        current=float(np.polyfit(log_i, log_f[:3], 1)[0]),
        vctrl=(log_f[4] - log_f[3]) / (points[4]["offset"] - points[3]["offset"]),
        vcas=(log_f[6] - log_f[5]) / (points[6]["vcas"] - points[5]["vcas"]),
        vcas_per_current=float(np.polyfit(log_i, [point["vcas"] for point in points[:3]], 1)[0]),
        frequency=points[1]["frequency"])
    for name, value in (("current", fits.current), ("vctrl", fits.vctrl), ("vcas", fits.vcas)):
        if not math.isfinite(value):
            raise MeasureError(f"the {name} sensitivity is not finite")
    return fits


DC = """* ring bias at the lock point
.include {header}
.include {netlist}

Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}
Vvmid vmid 0 {{vdd_cmos/2}}
Vvctrl vctrl vmid dc {offset} ac 1
{bands}
Vprecharge precharge 0 0

xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 5k
Rcp iref_cp 0 10k
xvtoi vctrl vmid iref_vtoi fine_main fine_latch {supply} 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring
* top-level route from each ring node to its buffer, estimated
Croute_o0p o0p 0 10f
Croute_o0n o0n 0 10f
Croute_o1p o1p 0 10f
Croute_o1n o1n 0 10f
Croute_o2p o2p 0 10f
Croute_o2n o2n 0 10f
Croute_o3p o3p 0 10f
Croute_o3n o3n 0 10f
.nodeset {nodeset}
{holds}

.control
set width=1000
set height=100000
option sparse
save all {saved}
{analyses}
.endc
.end
"""


def dc_deck(options, band, offset, supply, saved, analyses, holds=""):
    return DC.format(
        header=options.header, netlist=options.netlist, supply=supply, offset=f"{offset:.6f}",
        bands="\n".join(f"Vb{k} b{k} 0 {{{(band >> k) & 1}*vdd_cmos}}" for k in range(5)),
        nodeset=" ".join(f"v(o{k}{side})={{vdd-0.2}}" for k in range(4) for side in "pn"),
        saved=" ".join(saved), analyses="\n".join(analyses), holds=holds)


def emitters(layout):
    return [layout.node(stage, node) for stage in sorted(layout.stages) for node in ("em", "el")]


def stage_split(options, band, vctrl, layout, fits):
    """Stage currents and fine slopes at the lock point, and the partial sensitivities of ln f to the
    switching-pair and latch-pair currents of every stage together, split from the fits as the bias
    noise estimate does: scaling the reference moves the master-derived currents, vctrl the fine ones."""
    _, tails = bias_noise.ring_layout(options.netlist)
    supply = bias_noise.subcircuit(options.netlist.read_text(), "vtoi")[0][5]
    offset = vctrl - options.vdd_cmos / 2
    devices = [name for group in tails.values() for name in group]
    op = [bias_noise.current(name) for name in devices]
    sweep_vectors = [bias_noise.current(name) for name in tails["fine main"] + tails["fine latch"]]
    nodes = [f"v({node})" for node in emitters(layout)]
    analyses = ["op", "print " + " ".join(op + nodes),
                f"dc vvctrl {offset - NUDGE:.6f} {offset + NUDGE:.6f} {NUDGE:g}", "print " + " ".join(sweep_vectors),
                f"noise v(xring.vcas) vvctrl {sweep()} 1", "setplot previous", "write vcas_noise.raw all",
                f"noise v(xring.vb) vvctrl {sweep()} 1", "setplot previous", "write vb_noise.raw all"]
    log = loop.ngspice(options.folder, "stage_dc",
                       dc_deck(options, band, offset, supply, op + sweep_vectors + nodes, analyses), "noise",
                       stepping=True)
    total = {group: sum(bias_noise.printed(log, bias_noise.current(name)) for name in names)
             for group, names in tails.items()}
    levels = {node: bias_noise.printed(log, f"v({node})") for node in emitters(layout)}
    start = log.index("DC transfer characteristic")
    rows = []
    for line in log[start:].splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].isdigit():
            rows.append([float(field) for field in fields[1:]])
        elif rows:
            break
    if len(rows) < 2:
        raise MeasureError("the fine lines' sweep printed fewer than two rows")
    rise = np.array(rows[-1]) - np.array(rows[0])
    count = len(tails["fine main"])
    slope_main = rise[1:1 + count].sum() / rise[0]
    slope_latch = rise[1 + count:1 + 2 * count].sum() / rise[0]

    # Take the vcas path out of the reference fit, because the cascode bias follows the master
    current = fits.current - fits.vcas * fits.vcas_per_current
    matrix = np.array([[total["main"], total["latch"]], [slope_main, slope_latch]])
    partial_main, partial_latch = np.linalg.solve(matrix, [current, fits.vctrl])
    main = total["main"] + total["fine main"]
    latch = total["latch"] + total["fine latch"]
    share = latch / main
    split = SimpleNamespace(
        main=main, latch=latch, share=share, slope_main=slope_main, slope_latch=slope_latch,
        partial_main=float(partial_main), partial_latch=float(partial_latch), levels=levels,
        dlnf_dlni=float(partial_main * main + partial_latch * latch),
        dlnf_dx=float((partial_latch - partial_main) * (main + latch) / (1 + share) ** 2), supply=supply)
    return split


def slow_noise(options, band, vctrl, layout, fits, split):
    """Frequency noise, as the PSD of ln f in 1/Hz, of every device that moves the stage currents,
    from the short-circuit noise currents of the eight held emitters weighted by the partial
    sensitivities (a quarter of the whole ring's for one stage), and of the cascode bias through its
    own sensitivity. Returns frequencies, {group: PSD} and the noise of vb at 1 MHz in V/rtHz."""
    offset = vctrl - options.vdd_cmos / 2
    holds = [f"Vh{index} {node} 0 dc {split.levels[node]:.6f}" for index, node in enumerate(emitters(layout))]
    terms = [f"{(split.partial_main if node.endswith('em') else split.partial_latch) / 4:.6e}*i(Vh{index})"
             for index, node in enumerate(emitters(layout))]
    holds += ["Bsum sum 0 V=-(" + " + ".join(terms) + ")"]
    analyses = [f"noise v(sum) vvctrl {sweep()} 1", "setplot previous", "write emitter_noise.raw all"]
    loop.ngspice(options.folder, "emitter_noise",
                 dc_deck(options, band, offset, split.supply, [], analyses, "\n".join(holds)), "noise",
                 stepping=True)
    frequency, spectra = device_spectra(options.folder / "emitter_noise.raw")
    column = int(np.argmin(np.abs(frequency - WHITE_AT)))
    groups = {group: np.zeros(len(frequency)) for group in GROUPS}
    for name, psd in spectra.items():
        group = layout.group(device_path(name))
        if group in ("pair", "load", "vcas"):
            continue
        if group in ("tail", "stage fine"):
            psd = np.maximum(psd - psd[column], 0.0)
        groups[group] += psd
    vcas_frequency, vcas = device_spectra(options.folder / "vcas_noise.raw")
    if not np.allclose(vcas_frequency, frequency):
        raise MeasureError("the cascode bias noise and the emitter noise use different frequencies")
    groups["vcas"] = fits.vcas ** 2 * sum(vcas.values())
    vb_frequency, vb = device_spectra(options.folder / "vb_noise.raw")
    return frequency, groups, float(np.sqrt(sum(vb.values())[np.argmin(np.abs(vb_frequency - 1e6))]))


# Pump and filter at the lock point, and the reference receiver

PUMP = """* pump and filter noise at the lock point
.include {header}
.include {netlist}
.param code={code}

Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}
Vup up 0 0
Vupb upb 0 {{vdd_cmos}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd_cmos}}
{trim}
{bias}
Vhold vctrl 0 dc {vctrl:.6f} ac 1
xlpf vctrl vc1 0 lpf
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos 0 cp
Bsense sense 0 V=i(Vhold)

.control
option sparse
noise v(sense) vhold {sweep} 1
setplot previous
write pump_off.raw all
alter vup dc={high}
alter vupb dc=0
alter vdn dc={high}
alter vdnb dc=0
noise v(sense) vhold {sweep} 1
setplot previous
write pump_on.raw all
.endc
.end
"""


def pump_noise(options, trim, vctrl, reset_width):
    """Noise current into vctrl, held at the lock point, from the pump over its duty in lock (both
    sources on for the reset width each reference cycle) and from R1, in A^2/Hz.

    White noise of the pump is averaged over the duty, its flicker (slow against a reference cycle)
    is scaled by the duty squared. R1 reaches vctrl through C1 whether the pump is on or off."""
    text = PUMP.format(header=options.header, netlist=options.netlist, code=trim, trim=TRIM, bias=BIAS,
                       vctrl=vctrl, sweep=sweep(), high=options.vdd_cmos)
    loop.ngspice(options.folder, "pump_noise", text, "noise", stepping=True)
    duty = reset_width * REFERENCE
    if not 0 < duty < 0.5:
        raise MeasureError(f"a reset width of {reset_width * 1e12:.0f} ps gives a pump duty of {duty:.3f}")
    frequency, off = device_spectra(options.folder / "pump_off.raw")
    _, on = device_spectra(options.folder / "pump_on.raw")
    column = int(np.argmin(np.abs(frequency - WHITE_AT)))
    pump = np.zeros(len(frequency))
    resistor = np.zeros(len(frequency))
    for name in on:
        group = "R1" if device_path(name).startswith("xlpf") else "pump"
        if group == "R1":
            resistor += off[name]
            continue
        for state, share in ((on[name], duty), (off.get(name, np.zeros(len(frequency))), 1 - duty)):
            white = state[column]
            pump += share * white + share ** 2 * np.maximum(state - white, 0.0)
    return frequency, pump, resistor, duty


REFBUF = """* reference receiver noise at its switching point
.include {header}
.include {netlist}

Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}
Vref ref_source 0 dc 0 ac 1
Rref ref_source ref_in 50
Cpad ref_in 0 200f
xrefbuf ref_in ref vdd_cmos 0 refbuf
Cwire ref 0 15f
xload ref load vdd_cmos 0 sg13g2_inv_1

.control
option sparse
dc vref 0 {high} 1m
meas dc trip find v(ref_in) when v(ref)={half}
echo "trip = $&trip"
alter vref dc = $&trip
noise v(ref) vref {sweep} 1
print onoise_total inoise_total
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
print gain
.endc
.end
"""


def reference_noise(options):
    """Edge jitter of the reference receiver and its 50 ohm source, as a white phase PSD at the
    reference in rad^2/Hz: the output noise at the switching point over the low-frequency gain,
    against the slew of the source's edge, once a reference cycle."""
    text = REFBUF.format(header=options.header, netlist=options.netlist, half=options.vdd_cmos / 2,
                         high=options.vdd_cmos,
                         sweep=f"dec 10 1e3 1e11")
    log = loop.ngspice(options.folder, "refbuf_noise", text, "noise", stepping=True)
    values = {}
    for name in ("trip", "onoise_total", "gain"):
        found = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.M)
        if not found:
            raise MeasureError(f"the reference receiver run printed no {name}")
        values[name] = float(found.group(1))
    slew = options.vdd_cmos / REFERENCE_RAMP
    sigma = values["onoise_total"] / values["gain"] / slew
    phase = (2 * math.pi * REFERENCE * sigma) ** 2 / (REFERENCE / 2)
    return SimpleNamespace(sigma=sigma, psd=phase, trip=values["trip"], gain=values["gain"])
