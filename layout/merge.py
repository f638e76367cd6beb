#!/usr/bin/env python3
# Merge of the extracted ring's parallel fingers

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
MOS_PARAMETERS = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout"}
WIDTH_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"{text} is no number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """Name, nets, model and parameters of a subcircuit call, all in lower case."""
    words = line.lower().split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3 or words[:len(positional)] != positional:
        raise NetlistError(f"cannot read the device line: {line}")
    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if not key or key in parameters:
            raise NetlistError(f"cannot read {word} on: {line}")
        parameters[key] = number(value)
    return positional[0], positional[1:-1], positional[-1], parameters


def is_mos(model):
    return model.endswith("mos")


def flat_name(path):
    """A device's name in the flat netlist: x0.xmm is X0_xmm, the cell's own xnfm is Xxnfm."""
    joined = "_".join(path)
    return "X" + (joined[1:] if len(path) > 1 else joined)


# Schematic

def subcircuits(text):
    found = {}
    body = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            body = []
            found[words[1]] = (words[2:], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    return found


def flatten(cells, name, path=(), nets=None):
    """Every primitive device below a subcircuit as (path, nets, model, parameters)."""
    ports, body = cells[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for line in body:
        instance, pins, model, parameters = device(line)
        pins = [nets.get(pin) or "_".join(path + (pin,)) for pin in pins]
        if model in cells:
            if len(pins) != len(cells[model][0]):
                raise NetlistError(f"{instance} gives {model} {len(pins)} nets, not {len(cells[model][0])}")
            devices += flatten(cells, model, path + (instance,), dict(zip(cells[model][0], pins)))
        else:
            devices.append((path + (instance,), pins, model, parameters))
    return devices


def mos_key(model, pins, length):
    drain, gate, source, bulk = pins
    return model, gate, bulk, frozenset((drain, source)), round(length * 1e9, 3)


def other_key(model, pins):
    return model, frozenset(pins[:2]), tuple(pins[2:])


# Extraction

def merge(extracted, schematic):
    """The extracted cell with parallel MOS fingers merged and devices named after the schematic.

    Returns the new netlist and the device counts by model before and after."""
    lines = []
    for line in logical_lines(extracted):
        head = line.split()[0].lower()
        if head in (".subckt", ".ends"):
            lines.append((line, None))
        elif head.startswith("x"):
            lines.append((line, device(line)))
        elif head[0] in "cr" and len(line.split()) == 4:
            number(line.split()[3])
            lines.append((line, None))
        else:
            raise NetlistError(f"cannot read the line: {line}")
    cell = next((line.split()[1].lower() for line, _ in lines if line.lower().startswith(".subckt")), None)
    cells = subcircuits(schematic)
    if cell is None:
        raise NetlistError("the extraction holds no .subckt line")
    if cell not in cells:
        raise NetlistError(f"the schematic holds no subcircuit {cell}")

    # Group the fingers
    fingers = {}
    others = []
    for line, found in lines:
        if found is None:
            continue
        name, pins, model, parameters = found
        if not is_mos(model):
            others.append(found)
            continue
        if len(pins) != 4 or not {"w", "l"} <= set(parameters) or set(parameters) - MOS_PARAMETERS:
            raise NetlistError(f"cannot read the MOS line: {line}")
        fingers.setdefault(mos_key(model, pins, parameters["l"]), []).append(found)

    # Name every group and HBT, resistor and capacitor after its schematic device
    names = {}
    pool = {}
    for path, pins, model, parameters in flatten(cells, cell):
        if is_mos(model):
            key = mos_key(model, pins, parameters["l"])
            if key not in fingers:
                raise NetlistError(f"the extraction holds no {'.'.join(path)} ({model} {' '.join(pins)})")
            if key in names:
                raise NetlistError(f"{'.'.join(path)} shares its nets and length with another device")
            width = sum(finger[3]["w"] for finger in fingers[key])
            drawn = parameters["w"] * parameters.get("m", 1)
            if abs(width - drawn) > WIDTH_TOLERANCE * drawn:
                raise NetlistError(f"{'.'.join(path)} is {width * 1e6:.4g} um wide in the extraction and "
                                   f"{drawn * 1e6:.4g} um in the schematic")
            names[key] = (flat_name(path), pins)
        else:
            pool.setdefault(other_key(model, pins), []).append(flat_name(path))
    renamed = {}
    for named_first in (True, False):
        for name, pins, model, _ in others:
            candidates = pool.get(other_key(model, pins), [])
            own = next((candidate for candidate in candidates if candidate.lower() == name), None)
            if name in renamed or not candidates or (named_first and own is None):
                continue
            renamed[name] = own or candidates[0]
            candidates.remove(renamed[name])
    missing = [name for left in pool.values() for name in left]
    if missing:
        raise NetlistError(f"the extraction holds no {', '.join(missing)}")

    # Write one line for each group, at its first finger
    written = []
    done = set()
    for line, found in lines:
        if found is None:
            written.append(line)
            continue
        name, pins, model, parameters = found
        if not is_mos(model):
            written.append(" ".join([renamed.get(name, line.split()[0])] + line.split()[1:]))
            continue
        key = mos_key(model, pins, parameters["l"])
        if key in done:
            continue
        done.add(key)
        merged, (drain, gate, source, bulk) = names.get(key, (line.split()[0], pins))
        total = Counter()
        for _, (finger_drain, *_), _, finger in fingers[key]:
            flipped = finger_drain != drain
            for size in ("w", "ad", "as", "pd", "ps"):
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size) if flipped else size
                total[side] += finger.get(size, 0.0)
            total["ng"] += finger.get("ng", 1)
        written.append(
            f"{merged} {drain} {gate} {source} {bulk} {model} w={total['w'] * 1e6:.6g}u "
            f"l={parameters['l'] * 1e6:.6g}u ng={total['ng']:.0f} ad={total['ad'] * 1e12:.6g}p "
            f"as={total['as'] * 1e12:.6g}p pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u pre_layout=0")
    text = "* " + cell + ", extracted by Magic, parallel fingers merged\n" + "\n".join(written) + "\n"
    flat = [line.split()[0].lower() for line in written if not line.startswith(".")]
    if len(set(flat)) != len(flat):
        raise NetlistError("two devices of the merged netlist share a name")
    return text, counts(lines), counts((line, device(line) if line[0] in "xX" else None) for line in written)


def counts(lines):
    """Devices by model, and the plain capacitors and resistors."""
    found = Counter()
    for line, parsed in lines:
        if parsed is not None:
            found[parsed[2]] += 1
        elif line[0].lower() in "cr":
            found[line[0].upper()] += 1
    return found


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted cell")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted/ring.spice")
    parser.add_argument("--schematic", type=Path, default=ROOT / "circuits/ring.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/ring/ring.spice")
    args = parser.parse_args()
    try:
        text, before, after = merge(args.extracted.read_text(), args.schematic.read_text())
    except (NetlistError, OSError) as error:
        sys.exit(f"merge: {error}")
    for label, found in (("before", before), ("after", after)):
        print(f"merge: {label}: " + ", ".join(f"{count} {model}" for model, count in sorted(found.items())))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merge: wrote {args.out}")


if __name__ == "__main__":
    main()
