# Noise budget tests

import math

import numpy as np
import pytest

from model.loop import Loop
from model.noise_budget import BAND, Source, budget, integrate, jitter, table, transfer

FREQUENCY = np.logspace(3, 9, 31)
F0 = 2.4e9


def quiet_loop(ndiv=24):
    """A loop whose gain is far too small to act anywhere in the band."""
    return Loop(1e-15, 1e3, ndiv, 7.4e3, 97e-12, 4e-12)


def fitted_loop(ndiv=24):
    return Loop(64e-6, 462e6, ndiv, 7.43e3, 97.3e-12, 4.06e-12, delay=609e-12)


def test_band_is_ten_kilohertz_to_fifty_megahertz():
    assert BAND == (10e3, 50e6)


def test_integral_of_a_falling_spectrum_known_answer():
    # Dominated by the lower edge: 20 kHz in its place would halve it
    psd = 3.0 / FREQUENCY ** 2
    assert integrate(FREQUENCY, psd) == pytest.approx(3.0 * (1 / 10e3 - 1 / 50e6), rel=1e-4)


def test_integral_of_a_flat_spectrum_known_answer():
    # Dominated by the upper edge: 25 MHz in its place would halve it
    assert integrate(FREQUENCY, np.full(31, 2e-12)) == pytest.approx(2e-12 * (50e6 - 10e3), rel=1e-9)


@pytest.mark.parametrize("frequency, psd, message", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "NaN"),
    (FREQUENCY, -np.ones(31), "negative"),
    (FREQUENCY[::-1], np.ones(31), "rising"),
    (FREQUENCY[FREQUENCY > 2e4], np.ones(np.count_nonzero(FREQUENCY > 2e4)), "short of"),
    (FREQUENCY, np.ones(30), "equal in length"),
    ([], [], "equal in length"),
])
def test_garbled_or_short_spectra_fail(frequency, psd, message):
    with pytest.raises(ValueError, match=message):
        integrate(frequency, psd)


def test_transfers_at_the_band_ends():
    loop = fitted_loop()
    inside, outside = np.array([10e3]), np.array([50e6])
    assert transfer(loop, "ring phase", outside, F0)[0] == pytest.approx(1.0, rel=0.01)
    assert transfer(loop, "ring phase", inside, F0)[0] < 1e-3
    assert transfer(loop, "reference phase", inside, F0)[0] == pytest.approx(24 ** 2, rel=0.01)
    assert transfer(loop, "pump current", inside, F0)[0] == pytest.approx((2 * math.pi * 24 / 64e-6) ** 2,
                                                                          rel=0.01)
    assert transfer(loop, "ring frequency", outside, F0)[0] == pytest.approx((F0 / 50e6) ** 2, rel=0.01)
    with pytest.raises(ValueError, match="unknown"):
        transfer(loop, "supply", inside, F0)


def test_free_running_ring_jitter_known_answer():
    # White frequency noise of 1e-18 /Hz in ln f: S_phi = f0^2 1e-18 / f^2
    psd = np.full(31, 1e-18)
    shares, total, _ = budget(quiet_loop(), F0, [Source("ring", "ring frequency", FREQUENCY, psd)])
    expected = math.sqrt(F0 ** 2 * 1e-18 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * F0)
    assert total == pytest.approx(expected, rel=1e-3)
    assert shares[0].share == pytest.approx(1.0)
    assert jitter(FREQUENCY, F0 ** 2 * 1e-18 / FREQUENCY ** 2, F0) == pytest.approx(expected, rel=1e-3)


def test_shares_add_up_and_sources_combine_in_power():
    loop = fitted_loop()
    sources = [Source("ring", "ring phase", FREQUENCY, 1e-6 / FREQUENCY ** 2),
               Source("pump", "pump current", FREQUENCY, np.full(31, 1e-24)),
               Source("reference", "reference phase", FREQUENCY, np.full(31, 1e-16))]
    shares, total, _ = budget(loop, F0, sources)
    assert sum(share.share for share in shares) == pytest.approx(1.0)
    assert math.sqrt(sum(share.jitter ** 2 for share in shares)) == pytest.approx(total)
    rows = table(loop, F0, sources, 1e3, 100e6)
    assert rows[0]["frequency_hz"] == pytest.approx(1e3)
    assert rows[-1]["frequency_hz"] == pytest.approx(100e6)
    assert all(row["total"] >= max(row[name] for name in ("ring", "pump", "reference")) for row in rows)


def test_missing_or_repeated_sources_fail():
    with pytest.raises(ValueError, match="no source"):
        budget(fitted_loop(), F0, [])
    twice = [Source("ring", "ring phase", FREQUENCY, np.ones(31))] * 2
    with pytest.raises(ValueError, match="repeat"):
        budget(fitted_loop(), F0, twice)
    with pytest.raises(ValueError, match="no noise"):
        budget(fitted_loop(), F0, [Source("ring", "ring phase", FREQUENCY, np.zeros(31))])
