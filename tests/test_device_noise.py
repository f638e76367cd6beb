# Device noise grouping and ISF weighting tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import device_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PAIR = "onoise_q.xring.x0.xq1.qnpn13g2"
LOAD = "onoise_n.xring.x2.xrn.nr1"
TAIL = "onoise_n.xring.x1.xmm.nsg13_hv_nmos"
FREQUENCY = np.array([1e3, 1e6, 1e9])


@pytest.fixture(scope="module")
def layout():
    return device_noise.Layout(ROOT / "circuits" / "ring.spice")


def test_device_paths_drop_the_kind_and_the_model():
    assert device_noise.device_path(PAIR) == "xring.x0.xq1"
    assert device_noise.device_path("onoise_r.xring.x0.xq1.rsub") == "xring.x0.xq1"
    assert device_noise.device_path("onoise_rpre") == "rpre"


@pytest.mark.parametrize("path, group", [
    ("xring.x0.xq1", "pair"), ("xring.x3.xq4", "pair"), ("xring.x1.xrp", "load"), ("xring.x2.xmm", "tail"),
    ("xring.x0.xcm", "tail"), ("xring.x0.xml4", "tail"), ("xring.x2.xmf", "stage fine"),
    ("xring.x0.xrslf", "stage fine"), ("xring.xnfm", "fine mirrors"), ("xring.xrfl", "fine mirrors"),
    ("xring.xcb", "vcas"), ("xring.xrcb", "vcas"), ("xring.xmm", "bias line"), ("xring.xrf", "bias line"),
    ("xring.xw3.xtn", "band switches"), ("xring.xl0.xmn", "band switches"), ("xring.xsn", "bias line"), ("xbias.xqa", "bias line"), ("xvtoi.xm1", "vtoi"),
    ("xbuf2.xq_inp", "buffer"), ("xcp.xsw", "pump"), ("xlpf.xr1", "R1"), ("rpre", "other"),
])
def test_ring_devices_fall_in_their_groups(layout, path, group):
    assert layout.group(path) == group


def test_loads_feed_the_node_their_stage_drives(layout):
    assert layout.load_node("xring.x0.xrp") == "o0p"
    assert layout.load_node("xring.x2.xrn") == "o2n"


def frozen(spectra, signs=None, points=2):
    return SimpleNamespace(frequency=FREQUENCY, spectra={name: np.tile(psd, (points, 1)) if np.ndim(psd) == 1
                                                         else psd for name, psd in spectra.items()},
                           signs=signs or {})


def test_white_noise_is_the_cycle_mean_over_omega_squared(layout):
    white, flicker = device_noise.isf_phase_noise(frozen({PAIR: np.array([[4.0, 4, 4], [2, 2, 2]])}), layout)
    assert white["pair"] == pytest.approx(3.0 / (2 * math.pi * FREQUENCY) ** 2)
    assert not np.any(flicker["pair"])


def test_load_flicker_keeps_its_sign_and_tail_flicker_is_left_out(layout):
    psd = np.array([1.0 + 1e6 / FREQUENCY, 1.0 + 1e6 / FREQUENCY])
    omega2 = (2 * math.pi * FREQUENCY) ** 2
    same = device_noise.isf_phase_noise(frozen({LOAD: psd}, {LOAD: np.array([1.0, 1.0])}), layout)[1]["load"]
    assert same == pytest.approx((1e6 / FREQUENCY - 1e-3) / omega2, rel=1e-9)
    opposite = device_noise.isf_phase_noise(frozen({LOAD: psd}, {LOAD: np.array([1.0, -1.0])}), layout)[1]
    assert not np.any(opposite["load"])
    white, flicker = device_noise.isf_phase_noise(frozen({TAIL: psd}), layout)
    assert not np.any(flicker["tail"])
    assert white["tail"] == pytest.approx((1.0 + 1e-3) / omega2)


def write_noise_raw(path, columns):
    names = list(columns)
    lines = ["Title: noise test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(FREQUENCY)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f"{point}\t{frequency:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def test_device_totals_are_read_and_their_parts_skipped(tmp_path):
    pair, tail = np.array([3.0, 3, 3]), np.array([4.0, 4, 4])
    write_noise_raw(tmp_path / "noise.raw", {
        "onoise_spectrum": np.hypot(pair, tail), "inoise_spectrum": np.ones(3),
        PAIR: pair, PAIR + "_ic": pair, TAIL: tail, TAIL + "_flicker": tail / 2, TAIL + "_idid": tail / 2})
    frequency, spectra = device_noise.device_spectra(tmp_path / "noise.raw")
    assert list(frequency) == list(FREQUENCY)
    assert set(spectra) == {PAIR, TAIL}
    assert spectra[TAIL] == pytest.approx(tail ** 2)


def test_device_totals_that_miss_the_output_total_fail(tmp_path):
    write_noise_raw(tmp_path / "noise.raw", {"onoise_spectrum": np.full(3, 10.0), PAIR: np.full(3, 3.0)})
    with pytest.raises(MeasureError, match="sums to"):
        device_noise.device_spectra(tmp_path / "noise.raw")
