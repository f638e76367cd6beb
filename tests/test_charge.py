# Pump charge measurement tests

import numpy as np
import pytest

from measure import MeasureError
from measure.charge import charge_zero, pulse_overlap, window_charge, worst_offset, zero_at


def test_zero_of_known_line():
    # 50 uA pump with 0.5 fC of excess up charge settles 10 ps early
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = 50e-6 * (offsets + 10e-12)
    zero, slope = charge_zero(offsets, charges)
    print(f"zero {zero * 1e12:.3f} ps, slope {slope * 1e6:.2f} uA")
    assert zero == pytest.approx(-10e-12, abs=1e-15)
    assert slope == pytest.approx(50e-6, rel=1e-9)


def test_zero_scales_with_pump_current():
    # the same charge error at half the current doubles the offset
    offsets = [0.0, 40e-12]
    full, _ = charge_zero(offsets, [0.5e-15 + 50e-6 * x for x in offsets])
    half, _ = charge_zero(offsets, [0.5e-15 + 25e-6 * x for x in offsets])
    assert half == pytest.approx(2 * full, rel=1e-9)


def test_swapped_pump_gives_negative_slope():
    offsets = [-20e-12, 20e-12]
    _, slope = charge_zero(offsets, [-50e-6 * x for x in offsets])
    assert slope < 0


def test_zero_needs_two_offsets():
    with pytest.raises(MeasureError):
        charge_zero([10e-12, 10e-12], [1e-15, 2e-15])


def test_zero_rejects_nan():
    with pytest.raises(MeasureError):
        charge_zero([0.0, 20e-12], [1e-15, float("nan")])


def test_worst_offset_in_both_orders():
    assert worst_offset([3e-12, -12e-12]) == (pytest.approx(12e-12), 1)
    assert worst_offset([-12e-12, 3e-12]) == (pytest.approx(12e-12), 0)
    assert worst_offset([12e-12, -3e-12]) == (pytest.approx(12e-12), 0)


def test_worst_offset_rejects_empty():
    with pytest.raises(MeasureError):
        worst_offset([])


def test_zero_at_known_point():
    # 1 fC too much up at 5 ps with a 25 uA pump: zero 40 ps earlier
    assert zero_at(5e-12, 1e-15, 25e-6) == pytest.approx(-35e-12)
    assert zero_at(5e-12, -1e-15, 25e-6) == pytest.approx(45e-12)
    with pytest.raises(MeasureError):
        zero_at(0.0, 1e-15, 0.0)


def test_window_charge_of_a_pulse():
    # 50 uA for 400 ps on uneven steps is 20 fC, and the window clips it
    time = np.array([0.0, 1e-9, 1e-9 + 1e-12, 1.2e-9, 1.4e-9, 1.4e-9 + 1e-12, 5e-9])
    current = np.array([0.0, 0.0, 50e-6, 50e-6, 50e-6, 0.0, 0.0])
    whole = window_charge(time, current, 0.5e-9, 4e-9)
    print(f"whole pulse {whole * 1e15:.3f} fC")
    assert whole == pytest.approx(20e-15, rel=0.01)
    assert window_charge(time, current, 1.1e-9, 4e-9) == pytest.approx(15e-15, rel=0.01)
    assert window_charge(time, -current, 0.5e-9, 4e-9) == pytest.approx(-20e-15, rel=0.01)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 6e-9), (2e-9, 1e-9)])
def test_window_charge_rejects_a_window_outside(start, stop):
    time = np.linspace(0.0, 5e-9, 11)
    with pytest.raises(MeasureError):
        window_charge(time, np.ones(11) * 1e-6, start, stop)


def test_window_charge_rejects_garbled_input():
    time = np.linspace(0.0, 5e-9, 11)
    current = np.ones(11) * 1e-6
    current[3] = np.nan
    with pytest.raises(MeasureError):
        window_charge(time, current, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        window_charge(time[::-1], np.ones(11), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        window_charge(time, np.ones(10), 1e-9, 2e-9)


def test_pulse_overlap_in_both_orders():
    # dn leads by 30 ps, up ends 10 ps later: 370 ps of both on
    up = ([1.33e-9], [1.75e-9])
    dn = ([1.30e-9], [1.74e-9])
    assert pulse_overlap(*up, *dn, 1e-9, 2e-9) == pytest.approx(410e-12)
    assert pulse_overlap(*dn, *up, 1e-9, 2e-9) == pytest.approx(410e-12)
    late_up = ([1.60e-9], [1.75e-9])
    assert pulse_overlap(*late_up, *dn, 1e-9, 2e-9) == pytest.approx(140e-12)


def test_pulse_overlap_takes_the_pulse_of_its_window():
    up = ([0.3e-9, 1.3e-9], [0.7e-9, 1.7e-9])
    dn = ([0.3e-9, 1.35e-9], [0.7e-9, 1.65e-9])
    assert pulse_overlap(*up, *dn, 1e-9, 2e-9) == pytest.approx(300e-12)


def test_pulse_overlap_rejects_a_missing_pulse():
    with pytest.raises(MeasureError):
        pulse_overlap([1.3e-9], [1.7e-9], [0.3e-9], [0.7e-9], 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        pulse_overlap([1.3e-9], [1.2e-9], [1.3e-9], [1.7e-9], 1e-9, 2e-9)
