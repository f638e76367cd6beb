# Block fit tests

import math

import numpy as np
import pytest

from measure import MeasureError
from model import fit

R1, C1, C2 = 5.06e3, 116.6e-12, 4.87e-12


def filter_point(frequency, r1=R1, c1=C1, c2=C2):
    """vc1 and the drive source current of the filter driven by 1 V."""
    omega = 2 * math.pi * frequency
    ratio = 1 / (1 + 1j * omega * r1 * c1)
    drawn = 1j * omega * (c2 + c1 * ratio)
    return omega, ratio, -drawn


# loop filter

@pytest.mark.parametrize("frequency", [0.3e6, 1.35e6, 4e6])
def test_filter_values_from_ac(frequency):
    r1, c1, c2 = fit.filter_from_ac(*filter_point(frequency))
    print(f"{frequency / 1e6} MHz: R1 {r1:.1f}, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    assert r1 == pytest.approx(R1, rel=1e-9)
    assert c1 == pytest.approx(C1, rel=1e-9)
    assert c2 == pytest.approx(C2, rel=1e-9)


def test_filter_values_follow_a_low_c1():
    _, c1, c2 = fit.filter_from_ac(*filter_point(1.35e6, c1=C1 / 10))
    assert c1 == pytest.approx(C1 / 10, rel=1e-9)
    assert c2 == pytest.approx(C2, rel=1e-9)


def test_filter_current_of_the_wrong_sign_fails():
    omega, ratio, current = filter_point(1.35e6)
    with pytest.raises(MeasureError):
        fit.filter_from_ac(omega, ratio, -current)


def test_filter_without_lag_fails():
    omega, _, current = filter_point(1.35e6)
    with pytest.raises(MeasureError):
        fit.filter_from_ac(omega, 1.0 + 0j, current)


# oscillator fit

def band_points(f0=2.2e9, gain=400e6, curve=-100e6, vmid=0.6):
    return [(vmid + dv, f0 + gain * dv + curve * dv ** 2) for dv in (-0.2, 0.0, 0.2)]


def test_oscillator_fit_at_vmid():
    vlock, kvco, middle = fit.oscillator_fit(band_points(), 2.2e9)
    assert vlock == pytest.approx(0.6, abs=1e-9)
    assert kvco == pytest.approx(400e6, rel=1e-9)
    assert middle == pytest.approx(2.2e9, rel=1e-12)


def test_oscillator_fit_off_vmid():
    # f = 2.2 GHz + 400 MHz/V dv - 100 MHz/V^2 dv^2 reaches 2.25 GHz at dv = 0.12702 V
    vlock, kvco, _ = fit.oscillator_fit(band_points(), 2.25e9)
    dv = (400e6 - math.sqrt(400e6 ** 2 - 4 * 100e6 * 50e6)) / (2 * 100e6)
    assert vlock == pytest.approx(0.6 + dv, abs=1e-9)
    assert kvco == pytest.approx(400e6 - 2 * 100e6 * dv, rel=1e-9)


def test_oscillator_fit_of_a_straight_band():
    # 800 MHz/V through 2.214 GHz at 0.6 V reaches 2.2 GHz 17.49 mV lower
    points = [(0.6 + dv, 2.214e9 + 800e6 * dv) for dv in (-0.25, -0.2, 0.0, 0.2, 0.25)]
    vlock, kvco, _ = fit.oscillator_fit(points, 2.2e9)
    assert vlock == pytest.approx(0.6 - 0.0175, abs=1e-9)
    assert kvco == pytest.approx(800e6, rel=1e-9)


def test_oscillator_fit_below_vmid_has_the_right_sign():
    vlock, _, _ = fit.oscillator_fit(band_points(), 2.15e9)
    assert vlock < 0.6


def test_oscillator_fit_outside_the_band_fails():
    with pytest.raises(MeasureError):
        fit.oscillator_fit(band_points(), 2.5e9)


def test_oscillator_fit_of_a_falling_band_fails():
    points = [(v, -f) for v, f in band_points()]
    with pytest.raises(MeasureError):
        fit.oscillator_fit(points, -2.2e9)


def test_shift_table_moves_vctrl_only():
    table = fit.shift_table({3: band_points()}, 0.01)
    assert table[3][1] == pytest.approx((0.61, 2.2e9))


# pump table

def pump_table():
    vctrl = np.array([0.35, 0.6, 0.85])
    up = {0: np.array([26e-6, 25e-6, 24e-6]), 1: np.array([52e-6, 50e-6, 48e-6])}
    down = {0: np.array([24e-6, 25e-6, 26e-6]), 1: np.array([48e-6, 50e-6, 52e-6])}
    return fit.PumpTable(vctrl, up, down, 0.6)


def test_pump_current_is_the_mean_of_up_and_down():
    table = pump_table()
    assert table.current(0, 0.6) == pytest.approx(25e-6)
    assert table.current(1, 0.35) == pytest.approx(50e-6)
    assert table.current(1, 0.475) == pytest.approx(50e-6)


@pytest.mark.parametrize("vctrl, expected", [(0.35, 0.08), (0.85, -0.08), (0.6, 0.0)])
def test_pump_mismatch_sign(vctrl, expected):
    assert pump_table().mismatch(1, vctrl) == pytest.approx(expected, abs=1e-12)


# detector

SKEWS = [0.0, -25e-12, 25e-12, 0.0]


def line_charges(offset, gain, skews=SKEWS):
    return [gain * (skew - offset) for skew in skews]


def test_detector_gain_of_a_straight_line():
    # 60 uA through zero at -10 ps: 0.6 fC at the centre
    offset, gain = fit.detector_gain(SKEWS, line_charges(-10e-12, 60e-6))
    assert offset * 1e12 == pytest.approx(-10, rel=1e-9)
    assert gain * 1e6 == pytest.approx(60, rel=1e-9)


def test_detector_gain_of_a_positive_offset():
    offset, _ = fit.detector_gain(SKEWS, line_charges(8e-12, 45e-6))
    assert offset * 1e12 == pytest.approx(8, rel=1e-9)


def test_detector_gain_with_swapped_skews_fails():
    charges = line_charges(0.0, 60e-6)
    with pytest.raises(MeasureError):
        fit.detector_gain(SKEWS, [charges[0], charges[2], charges[1], charges[3]])


def test_detector_gain_of_an_unsettled_pump_fails():
    charges = line_charges(0.0, 60e-6)
    charges[3] += 0.3e-15
    with pytest.raises(MeasureError, match="settled"):
        fit.detector_gain(SKEWS, charges)


def test_detector_gain_with_a_bend_fails():
    # 60 uA below the centre and 90 uA above it, in either order
    bent = [0.0, -1.5e-15, 2.25e-15, 0.0]
    with pytest.raises(MeasureError, match="straight"):
        fit.detector_gain(SKEWS, bent)
    with pytest.raises(MeasureError, match="straight"):
        fit.detector_gain(SKEWS, [0.0, -2.25e-15, 1.5e-15, 0.0])


def test_detector_skews_settle_then_step_either_side():
    skews = fit.detector_skews(5e-12, 25e-12)
    assert skews[:fit.DETECTOR_SETTLE] == [5e-12] * fit.DETECTOR_SETTLE
    assert [round(skew * 1e12, 6) for skew in skews[fit.DETECTOR_SETTLE:]] == [5, -20, 30, 5]


def test_clock_points_put_each_edge_at_its_skew():
    points = fit.clock_points([0.0, 20e-12]).split()
    times = [float(value) for value in points[2::2]]
    assert times[0] * 1e12 == pytest.approx(fit.DETECTOR_START * 1e12, abs=0.01)
    assert times[4] * 1e12 == pytest.approx(fit.DETECTOR_START * 1e12 + 10020, abs=0.01)
    assert (times[5] - times[4]) * 1e12 == pytest.approx(fit.DETECTOR_RAMP * 1e12, abs=0.01)


class Waves:
    def __init__(self, time, currents=None, **signals):
        self.time = time
        self.signals = {f"v({name})": value for name, value in signals.items()}
        self.signals.update(currents or {})

    def __getitem__(self, name):
        return self.signals[name]


def test_high_time_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time >= 2e-9) & (time < 2.4e-9), 1.2, 0.0)
    waves = Waves(time, up=pulse)
    assert fit.high_time(waves, "v(up)", 0.6, 0, 10e-9) == pytest.approx(0.4e-9, rel=0.01)
    assert fit.high_time(waves, "v(up)", 0.6, 2.2e-9, 10e-9) == pytest.approx(0.2e-9, rel=0.01)


def detector_waves(cycles, up_width=400, dn_width=380):
    """Reference at 100 MHz, up 300 ps and dn 320 ps after each reference
    edge (widths in ps), and 50 uA into vctrl while up alone or dn alone is
    high, on a 1 ps grid."""
    start = round(fit.DETECTOR_START * 1e12)
    ramp = round(fit.DETECTOR_RAMP * 1e12)
    picoseconds = np.arange(start + cycles * 10000 - 1500)
    phase = (picoseconds - start) % 10000
    started = picoseconds >= start
    ref = np.where(started & (phase < 5000), np.clip(phase / ramp, 0, 1), 0) * 1.2
    up = (started & (phase >= 300) & (phase < 300 + up_width)).astype(float)
    dn = (started & (phase >= 320) & (phase < 320 + dn_width)).astype(float)
    return Waves(picoseconds * 1e-12, currents={"i(vhold)": 50e-6 * (up - dn)},
                 ref_in=ref, up=1.2 * up, dn=1.2 * dn)


def test_cycle_charges_of_known_pulses():
    cycles = fit.cycle_charges(detector_waves(3), 0.6, 3)
    assert len(cycles) == 3
    for charge, overlap, delay in cycles:
        assert charge * 1e15 == pytest.approx(1.0, rel=0.01)
        assert overlap * 1e12 == pytest.approx(380, rel=0.01)
        assert delay * 1e12 == pytest.approx(300 - fit.DETECTOR_RAMP * 1e12 / 2, abs=2)


def test_cycle_charges_of_a_longer_dn_pulse_are_negative():
    cycles = fit.cycle_charges(detector_waves(3, up_width=380, dn_width=420), 0.6, 3)
    assert [round(charge * 1e15, 3) for charge, _, _ in cycles] == [-2.0] * 3


def test_cycle_charges_with_a_missing_edge_fail():
    with pytest.raises(MeasureError):
        fit.cycle_charges(detector_waves(3), 0.6, 4)


# corner checks

def write_corner(folder, header, netlist):
    (folder / "header.spice").write_text(header)
    (folder / "netlist.spice").write_text(netlist)
    return fit.Corner(folder / "header.spice", folder / "netlist.spice", folder, "tt", 1.8, 1.2)


NETLIST = "\n".join(f".subckt {name} a b\nxq a b npn13g2 sg13_lv_nmos rppd cap_cmim\nx0 a b ring_stage\n.ends"
                    for name in fit.CELLS)
HEADER = ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n"


def test_corner_check_passes(tmp_path):
    fit.check_corner(write_corner(tmp_path, HEADER, NETLIST))


def test_header_without_temperature_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.check_corner(write_corner(tmp_path, ".lib /kit/cornerMOSlv.lib mos_tt\n", NETLIST))


def test_netlist_without_the_pump_fails(tmp_path):
    netlist = NETLIST.replace(".subckt cp ", ".subckt cp_ideal ")
    with pytest.raises(MeasureError):
        fit.check_corner(write_corner(tmp_path, HEADER, netlist))


def test_netlist_without_hbts_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.check_corner(write_corner(tmp_path, HEADER, NETLIST.replace("npn13g2", "")))


def test_environment_without_header_fails(tmp_path):
    environ = {"SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_CMOS": "1.2"}
    with pytest.raises(MeasureError):
        fit.Corner.from_environment(environ)


def test_header_of_another_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(MeasureError):
        fit.check_corner(write_corner(tmp_path, HEADER, NETLIST))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    fit.check_corner(write_corner(tmp_path, HEADER, NETLIST))


# band search

def centres(top=3.2e9, ratio=0.975):
    """Band centres at vmid a constant ratio apart, band 0 the fastest."""
    return {band: top * ratio ** band for band in range(32)}


def walk(known, ndiv, margin=fit.COUNT_MARGIN):
    """Run the search walk, handing it the bands it asks for, and return the
    bands it ran and the bands it can end in."""
    ran = {}
    while True:
        missing, finals = fit.search_walk(ran, ndiv, margin)
        if not missing:
            return sorted(ran), sorted(finals)
        ran.update({band: known[band] for band in missing})


def test_search_count_is_a_quarter_of_the_ring_cycles_in_32_reference_cycles():
    assert fit.search_count(2.2e9) == pytest.approx(176.0)


def test_search_walk_visits_the_binary_search_bands():
    # 2.4 GHz lies between band 9 (2.43 GHz, 194.6 counts) and band 10 (2.36 GHz, 188.8 counts)
    ran, finals = walk(centres(ratio=0.97), 24)
    assert ran == [8, 9, 10, 12, 16]
    assert finals == [9, 10]


def test_search_walk_follows_both_ways_near_the_boundary():
    # band 15 gives 175.1 counts against a boundary of 176.5, so its step can go either way
    ran, finals = walk(centres(), 22)
    assert ran == [8, 12, 14, 15, 16]
    assert finals == [14, 15, 16]
    assert walk(centres(), 22, margin=0.5)[1] == [14, 15]


def test_search_walk_counts_band_0_when_every_step_is_slow():
    ran, finals = walk(centres(top=2.45e9, ratio=0.96), 24)
    assert ran == [0, 1, 2, 4, 8, 16]
    assert finals == [0, 1]


def test_search_walk_keeps_an_end_band_for_its_count_at_the_force_tap():
    # every band too slow: band 0 is counted again at vmid + 0.2 V
    assert walk(centres(top=1.5e9), 20)[1] == [0]
    # every band too fast: band 31 is counted again at vmid - 0.2 V
    assert walk(centres(top=9e9), 20)[1] == [31]


def test_stand_ins_fill_the_bands_not_run_flat():
    table = {4: [(0.6, 3e9), (0.65, 3.1e9)], 8: [(0.6, 2e9), (0.65, 2.1e9)]}
    filled = fit.stand_ins(table, 0.6)
    assert sorted(filled) == list(range(32))
    assert filled[4] == table[4]
    assert filled[6][0][1] == pytest.approx(math.sqrt(6e18), rel=1e-9)
    assert filled[6][0][1] == filled[6][1][1]
    assert filled[0][0][1] == pytest.approx(3e9) and filled[31][0][1] == pytest.approx(2e9)


def test_at_vmid_picks_the_nearest_point():
    points = [(0.4, 2.1e9), (0.6, 2.2e9), (0.65, 2.22e9), (0.8, 2.3e9)]
    assert fit.at_vmid(points, 0.6) == 2.2e9
    assert fit.at_vmid(points, 0.63) == 2.22e9


def test_estimate_follows_the_line_through_the_points():
    points = [(0.6, 2.0e9), (0.65, 2.02e9)]
    assert fit.estimate(points, 0.8) == pytest.approx(2.08e9, rel=1e-9)
    assert fit.estimate(points, 0.4) == pytest.approx(1.92e9, rel=1e-9)
