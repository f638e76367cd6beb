# Model bench tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench  # noqa: E402

VMID = 0.6
OFFSETS = (-0.25, -0.2, 0.0, 0.2, 0.25)


def straight_table(gain):
    """Bands 2.5% apart from 3 GHz at vmid, each straight at gain Hz/V."""
    return {band: [(VMID + dv, 3.0e9 * 0.975 ** band + gain * dv) for dv in OFFSETS] for band in range(32)}


@pytest.mark.parametrize("gain, trim", [(800e6, 7), (400e6, 15), (300e6, 15), (1600e6, 0)])
def test_ideal_codes_follow_the_nominal_trim_law(gain, trim):
    # 1754 uA MHz/V x 22 over 25 uA x 800 MHz/V is 1.097^7.10, so trim 7
    band, chosen, vlock = model_bench.ideal_codes(straight_table(gain), SimpleNamespace(vmid=VMID), 22, [])
    assert band == 12
    assert chosen == trim
    assert vlock == pytest.approx(VMID + (2.2e9 - 3.0e9 * 0.975 ** 12) / gain, abs=1e-6)


def test_ideal_codes_rise_as_the_gain_falls():
    pump = SimpleNamespace(vmid=VMID)
    trims = [model_bench.ideal_codes(straight_table(gain), pump, 22, [])[1] for gain in (1000e6, 600e6)]
    assert trims[1] > trims[0]
    expected = math.log(model_bench.DESIGN_GAIN * 22 / (25e-6 * 600e6)) / math.log(1.097)
    assert trims[1] == round(expected)


def test_ideal_codes_skip_extended_bands():
    band, _, _ = model_bench.ideal_codes(straight_table(800e6), SimpleNamespace(vmid=VMID), 22, [12])
    assert band in (11, 13)
