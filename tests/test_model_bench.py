# Model bench tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VMID = 0.6
OFFSETS = (-0.25, -0.2, 0.0, 0.2, 0.25)


def straight_table(gain):
    """Bands 2.5% apart from 3 GHz at vmid, each straight at gain Hz/V."""
    return {band: [(VMID + dv, 3.0e9 * 0.975 ** band + gain * dv) for dv in OFFSETS] for band in range(32)}


@pytest.mark.parametrize("gain, trim", [(800e6, 10), (400e6, 17), (300e6, 20), (250e6, 20), (2400e6, 0)])
def test_ideal_codes_follow_the_nominal_trim_law(gain, trim):
    # 1330 uA MHz/V x 22 over 15 uA x 800 MHz/V is 1.097^9.63, so trim 10
    band, chosen, vlock = model_bench.ideal_codes(straight_table(gain), VMID, 22)
    assert band == 12
    assert chosen == trim
    assert vlock == pytest.approx(VMID + (2.2e9 - 3.0e9 * 0.975 ** 12) / gain, abs=1e-6)


def test_ideal_codes_rise_as_the_gain_falls():
    trims = [model_bench.ideal_codes(straight_table(gain), VMID, 22)[1] for gain in (1000e6, 600e6)]
    assert trims[1] > trims[0]
    expected = math.log(model_bench.DESIGN_GAIN * 22 / (15e-6 * 600e6)) / math.log(1.097)
    assert trims[1] == round(expected)


def test_ideal_codes_keep_to_the_bands_given():
    table = straight_table(800e6)
    band, _, _ = model_bench.ideal_codes({code: table[code] for code in (10, 11, 13)}, VMID, 22)
    assert band in (11, 13)


def pump_of(codes):
    vctrl = np.array([0.35, 0.6, 0.85])
    currents = {code: np.full(3, 15e-6 * 1.097 ** code) for code in codes}
    return SimpleNamespace(vctrl=vctrl, up=currents, down=currents)


def test_pump_stand_ins_scale_the_nearest_code_run():
    entries = model_bench.pump_stand_ins(pump_of([6, 7, 8]))
    assert len(entries) == 21
    assert entries[7][1][1] == pytest.approx(15e-6 * 1.097 ** 7)
    assert entries[0][1][1] == pytest.approx(15e-6 * 1.097 ** 0)
    assert entries[20][2][1] == pytest.approx(15e-6 * 1.097 ** 20)


HOLDS_TABLE = {16: [(0.6, 3.0e9), (0.65, 3.05e9)],
               30: [(0.35, 1.9e9), (0.6, 2.0e9), (0.85, 2.1e9)],
               31: [(0.35, 1.8e9), (0.6, 1.9e9), (0.85, 2.0e9)]}


def holds(band=(), trim=()):
    return {"band": [(16, 0.0, 1.16e-6, 0.6, 0.6)] + list(band), "trim": list(trim)}


def test_check_holds_passes_bands_and_trims_that_were_run():
    model_bench.check_holds(holds([(31, 2e-6, 13e-6, 0.4, 0.8)], [(7, 5e-6, 13e-6)]),
                            HOLDS_TABLE, [30, 31], pump_of([6, 7, 8]))


@pytest.mark.parametrize("found", [
    holds([(20, 2e-6, 3e-6, 0.6, 0.6)]),
    holds([(16, 2e-6, 3e-6, 0.4, 0.6)]),
    holds(trim=[(9, 5e-6, 13e-6)]),
])
def test_check_holds_fails_on_a_band_or_trim_not_run(found):
    with pytest.raises(model_bench.MeasureError):
        model_bench.check_holds(found, HOLDS_TABLE, [30, 31], pump_of([6, 7, 8]))


class Wave(dict):
    def __init__(self, time, **vectors):
        super().__init__(vectors)
        self.time = time


def test_cold_start_holds_skip_the_band_bits_own_edges():
    from model import coldstart
    time = np.array([0, 5, 10, 10.02, 10.03, 20, 30, 30.01, 40]) * 1e-9
    band = np.array([16, 16, 16, 19.02, 24, 24, 24, 31, 31], dtype=float)
    vctrl = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 0.61, 0.59, 0.6, 0.7])
    stretches = coldstart._holds(Wave(time, band=band, vctrl=vctrl), "band", np.ones(len(time), dtype=bool))
    assert [stretch[0] for stretch in stretches] == [16, 24, 31]
    assert stretches[1][3:] == (0.59, 0.61)
    enabled = time >= 25e-9
    assert [stretch[0] for stretch in coldstart._holds(Wave(time, band=band, vctrl=vctrl), "band", enabled)] == [31]


def test_code_margin_counts_to_the_nearer_end():
    assert model_bench.code_margin(2, range(32)) == 2
    assert model_bench.code_margin(29, range(32)) == 2
    assert model_bench.code_margin(0, range(32)) == 0
    assert model_bench.code_margin(15, range(16)) == 0
    assert model_bench.code_margin(7, range(16)) == 7
    assert model_bench.code_margin(8, range(16)) == 7


def test_code_margin_refuses_a_code_outside_the_range():
    with pytest.raises(MeasureError):
        model_bench.code_margin(16, range(16))
    with pytest.raises(MeasureError):
        model_bench.code_margin(-1, range(32))
