# Trim decoder tests

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_decoder", ROOT / "circuits" / "trim_decoder.py")
trim_decoder = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_decoder)

GATES = {
    "sg13g2_inv_1": lambda a: not a,
    "sg13g2_buf_1": lambda a: a,
    "sg13g2_and2_1": lambda a, b: a and b,
    "sg13g2_or2_1": lambda a, b: a or b,
    "sg13g2_nand2_1": lambda a, b: not (a and b),
    "sg13g2_nand2b_1": lambda a_n, b: not ((not a_n) and b),
    "sg13g2_nand3_1": lambda a, b, c: not (a and b and c),
    "sg13g2_nor2_1": lambda a, b: not (a or b),
    "sg13g2_nor2b_1": lambda a, b_n: not (a or not b_n),
    "sg13g2_nor3_1": lambda a, b, c: not (a or b or c),
    "sg13g2_a21oi_1": lambda a1, a2, b1: not ((a1 and a2) or b1),
    "sg13g2_a22oi_1": lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
    "sg13g2_a221oi_1": lambda a1, a2, b1, b2, c1: not ((a1 and a2) or (b1 and b2) or c1),
    "sg13g2_o21ai_1": lambda a1, a2, b1: not ((a1 or a2) and b1),
}


def decoder_cells(text):
    """(output, inputs, cell) of every decoder instance in a cp netlist."""
    block = text[text.index(trim_decoder.BEGIN):text.index(trim_decoder.END)]
    cells = []
    for line in block.splitlines():
        if line.startswith("xdec"):
            fields = line.split()
            cells.append((fields[1], fields[2:-3], fields[-1]))
    return cells


def evaluate(cells, code):
    values = {f"trim{bit}": bool(code >> bit & 1) for bit in range(trim_decoder.BITS)}
    pending = list(cells)
    while pending:
        ready = [cell for cell in pending if all(net in values for net in cell[1])]
        if not ready:
            raise ValueError("the decoder has a loop or an undriven net")
        for output, inputs, cell in ready:
            values[output] = GATES[cell](*(values[net] for net in inputs))
            pending.remove((output, inputs, cell))
    word = sum(int(values[f"bit{bit}"]) << bit for bit in range(6))
    return int(values["bit_fix"]), word


def test_law_steps_by_the_trim_ratio():
    currents = [trim_decoder.units(code) for code in range(trim_decoder.LAST + 1)]
    print(f"trim law: {currents[0]} to {currents[-1]} units")
    assert currents[0] == 12 and currents[-1] == 76
    for low, high in zip(currents, currents[1:]):
        assert 1.05 < high / low < 1.15
    assert trim_decoder.units(31) == trim_decoder.units(trim_decoder.LAST)
    assert trim_decoder.split(5) == (0, 19)
    assert trim_decoder.split(6) == (1, 1)


def test_generated_decoder_in_the_pump_meets_the_law():
    cells = decoder_cells((ROOT / "circuits" / "cp.spice").read_text())
    print(f"trim decoder: {len(cells)} cells")
    for code in range(2 ** trim_decoder.BITS):
        assert evaluate(cells, code) == trim_decoder.split(code), code


def test_evaluation_catches_a_swapped_input():
    cells = decoder_cells((ROOT / "circuits" / "cp.spice").read_text())
    output, inputs, cell = next(entry for entry in cells if len(entry[1]) == 2 and entry[2] == "sg13g2_nor2b_1")
    broken = [(o, list(reversed(i)), c) if (o, i, c) == (output, inputs, cell) else (o, i, c)
              for o, i, c in cells]
    assert any(evaluate(broken, code) != trim_decoder.split(code) for code in range(32))


def test_missing_block_fails():
    with pytest.raises(ValueError):
        decoder_cells("* cp without a decoder\n")
