# Device noise grouping and ISF weighting tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_noise  # noqa: E402
import device_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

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


def flat_ring(path, drop=()):
    """The ring schematic flattened and named as the merged extraction names it, with a
    dummy and a wire capacitor as Magic writes them."""
    text = (ROOT / "circuits" / "ring.spice").read_text()
    cells = merge.subcircuits(text)
    lines = [f".subckt ring {' '.join(cells['ring'][0])}"]
    for device_path, pins, model, parameters in merge.flatten(cells, "ring"):
        if merge.flat_name(device_path) not in drop:
            lines.append(f"{merge.flat_name(device_path)} {' '.join(pins)} {model} "
                         + " ".join(f"{key}={value:g}" for key, value in parameters.items()))
    lines += ["X19 vdd vdd vss rppd l=5.93u w=4u b=0", "Cw0 x0_em vss 1e-15", ".ends ring"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    return device_noise.Layout(flat_ring(tmp_path_factory.mktemp("flat") / "ring.spice"))


@pytest.mark.parametrize("path, group", [
    ("xring.x0_xq1", "pair"), ("xring.x3_xq4", "pair"), ("xring.x1_xrp", "load"), ("xring.x2_xmm", "tail"),
    ("xring.x0_xcm", "tail"), ("xring.x0_xml4", "tail"), ("xring.x2_xmf", "stage fine"),
    ("xring.x0_xrslf", "stage fine"), ("xring.xxnfm", "fine mirrors"), ("xring.xxrfl", "fine mirrors"),
    ("xring.xxcb", "vcas"), ("xring.xxrcb", "vcas"), ("xring.xxmm", "bias line"), ("xring.xxrf", "bias line"),
    ("xring.xw3_xtn", "band switches"), ("xring.xl0_xmn", "band switches"), ("xring.xxsn", "bias line"),
    ("xring.x19", "other"), ("xring.rfloat0", "other"), ("xbias.xqa", "bias line"), ("xbuf2.xq_inp", "buffer"),
])
def test_flat_ring_devices_fall_in_their_schematic_groups(flat, path, group):
    assert flat.group(path) == group


def test_flat_ring_loads_and_emitters(flat, layout):
    assert flat.load_node("xring.x0_xrp") == "o0p"
    assert flat.load_node("xring.x2_xrn") == "o2n"
    assert device_noise.emitters(flat)[:2] == ["xring.x0_em", "xring.x0_el"]
    assert device_noise.emitters(layout)[:2] == ["xring.x0.em", "xring.x0.el"]
    assert len(device_noise.emitters(flat)) == 8


def test_tail_devices_are_named_for_either_ring(tmp_path):
    lines, tails = bias_noise.ring_layout(ROOT / "circuits" / "ring.spice")
    flat_lines, flat_tails = bias_noise.ring_layout(flat_ring(tmp_path / "ring.spice"))
    assert lines == flat_lines == {"vb": "xring.vb", "main": "fine_main", "latch": "fine_latch"}
    assert "x0.xmm" in tails["main"] and "x0_xmm" in flat_tails["main"]
    assert [path.replace("_", ".", 1) for group in flat_tails.values() for path in group] == \
        [path for group in tails.values() for path in group]
    assert bias_noise.current("x0_xmm") == "@n.xring.x0_xmm.nsg13_hv_nmos[ids]"


def test_a_flat_ring_without_the_merged_names_fails(tmp_path):
    path = flat_ring(tmp_path / "ring.spice", drop=("X0_xmm",))
    with pytest.raises(MeasureError, match="holds no x0_xmm"):
        device_noise.Layout(path)
    with pytest.raises(MeasureError, match="holds no x0_xmm"):
        bias_noise.ring_layout(path)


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
