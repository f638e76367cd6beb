# Linear loop tests

import math

import pytest

from model.loop import Loop, design


def second_order(zeta, natural):
    """Loop with C2 = 0 and no delay, whose phase transfer is the textbook
    (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    icp, kvco, ndiv = 50e-6, 390e6, 22
    omega = 2 * math.pi * natural
    c1 = icp * kvco / (ndiv * omega ** 2)
    r1 = 2 * zeta / (omega * c1)
    return Loop(icp, kvco, ndiv, r1, c1, 0.0, sampling=False)


def textbook_bandwidth(zeta, natural):
    spread = 1 + 2 * zeta ** 2
    return natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_bandwidth_of_second_order_loop(zeta):
    natural = 1e6
    measured = second_order(zeta, natural).bandwidth()
    expected = textbook_bandwidth(zeta, natural)
    print(f"zeta {zeta}: bandwidth {measured / 1e6:.4f} MHz, textbook {expected / 1e6:.4f} MHz")
    assert measured == pytest.approx(expected, rel=1e-3)


def test_second_order_loop_gain_at_natural_frequency():
    # |G(j wn)| = sqrt(1 + 4 zeta^2) for the textbook loop
    zeta, natural = 0.707, 1e6
    gain = abs(second_order(zeta, natural).open_loop(natural))
    assert gain == pytest.approx(math.sqrt(1 + 4 * zeta ** 2), rel=1e-6)


def test_sampling_delay_lowers_phase_only():
    loop = Loop(50e-6, 390e6, 22, 10e3, 59e-12, 2.5e-12, sampling=False)
    delayed = Loop(50e-6, 390e6, 22, 10e3, 59e-12, 2.5e-12)
    assert delayed.crossover() == pytest.approx(loop.crossover(), rel=1e-9)
    lost = 360 * delayed.crossover() * 5e-9
    assert loop.phase_margin() - delayed.phase_margin() == pytest.approx(lost, rel=1e-6)


@pytest.mark.parametrize("ndiv", [20, 22, 24])
@pytest.mark.parametrize("kvco", [295e6, 390e6, 545e6])
def test_design_returns_crossover(ndiv, kvco):
    fc = 1.35e6
    r1, c1, c2 = design(kvco, 50e-6, ndiv, fc)
    loop = Loop(50e-6, kvco, ndiv, r1, c1, c2)
    print(f"N {ndiv}, kvco {kvco / 1e6:.0f} MHz/V: crossover {loop.crossover() / 1e6:.4f} MHz, "
          f"margin {loop.phase_margin():.1f} deg, bandwidth {loop.bandwidth() / 1e6:.3f} MHz")
    assert loop.crossover() == pytest.approx(fc, rel=0.05)
    assert c1 / c2 == pytest.approx(24, rel=1e-9)


def test_design_margin_without_delay():
    r1, c1, c2 = design(390e6, 50e-6, 22, 1.35e6)
    loop = Loop(50e-6, 390e6, 22, r1, c1, c2, sampling=False)
    best = math.degrees(math.atan(5) - math.atan(1 / 5))
    assert loop.phase_margin() == pytest.approx(best, abs=0.1)


def test_design_at_nominal_point():
    r1, c1, c2 = design(390e6, 50e-6, 22, 1.35e6)
    assert r1 == pytest.approx(10e3, rel=0.02)
    assert c1 == pytest.approx(59e-12, rel=0.02)
    assert c2 == pytest.approx(2.5e-12, rel=0.03)
    loop = Loop(50e-6, 390e6, 22, r1, c1, c2)
    assert loop.bandwidth() == pytest.approx(2e6, rel=0.15)


def test_capacitance_scales_with_gain_over_n():
    small = design(390e6, 50e-6, 22, 1.35e6)
    large = design(390e6, 100e-6, 22, 1.35e6)
    assert large[1] == pytest.approx(2 * small[1], rel=1e-12)
    assert large[0] == pytest.approx(small[0] / 2, rel=1e-12)


@pytest.mark.parametrize("field", ["icp", "kvco", "ndiv", "r1", "c1"])
@pytest.mark.parametrize("value", [0, -1.0, float("nan"), None])
def test_bad_loop_values_fail(field, value):
    values = dict(icp=50e-6, kvco=390e6, ndiv=22, r1=10e3, c1=59e-12, c2=2.5e-12)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("value", [0, -1.35e6, float("inf"), "1.35e6"])
def test_bad_design_values_fail(value):
    with pytest.raises(ValueError):
        design(390e6, 50e-6, 22, value)
