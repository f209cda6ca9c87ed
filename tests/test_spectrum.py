# ============================================================================
# test_spectrum.py   Known-answer tests of the bitstream spectrum
# ============================================================================

import numpy as np
import pytest

from measure.data import MeasureError
from measure.spectrum import measure, psd

BITS = 65536


def loop(seed=7):
    # The modulator's loop (a1 = 0.2, b2 = 0.4, a2 = 0.5) on an input with a
    # trace of dither, which breaks up idle tones without filling the band
    u = 0.1234567 + 1e-6 * np.random.default_rng(seed).standard_normal(BITS)
    x1 = x2 = 0.0
    y = -1.0
    bits = np.zeros(BITS, dtype=int)
    for n in range(BITS):
        x2 += 0.5 * (x1 - 0.4 * y)
        x1 += 0.2 * (u[n] - y)
        y = 1.0 if x2 >= 0 else -1.0
        bits[n] = y > 0
    return bits


def test_tone_lands_in_its_bin():
    n = np.arange(BITS)
    bits = (np.sin(2 * np.pi * 1024 / BITS * n) > 0).astype(int)
    frequency, density = psd(bits)
    assert frequency[np.argmax(density)] == pytest.approx(1024 / BITS)


def test_white_bits_are_flat_and_loud():
    bits = np.random.default_rng(1).integers(0, 2, BITS)
    figures, _ = measure(bits)
    assert abs(figures["shaping_db_per_decade"]) < 3
    # Full-scale white noise: variance 1 over 0.5, so 1 / (2 OSR) in band
    assert figures["inband_noise_rms"] == pytest.approx(np.sqrt(1 / 256) / 2, rel=0.1)


def test_second_order_loop_rises_by_40_db_a_decade():
    figures, _ = measure(loop())
    assert figures["shaping_db_per_decade"] == pytest.approx(40, abs=5)


def test_shaped_noise_is_far_below_white_in_band():
    white = np.random.default_rng(1).integers(0, 2, BITS)
    assert measure(loop())[0]["inband_noise_rms"] < measure(white)[0]["inband_noise_rms"] / 30


def test_noise_in_kelvin_follows_the_slope():
    bits = np.random.default_rng(1).integers(0, 2, BITS)
    figures, _ = measure(bits, slope_per_k=-0.002)
    assert figures["inband_noise_mk"] == pytest.approx(figures["inband_noise_rms"] / 0.002 * 1e3)


@pytest.mark.parametrize("bits", [np.ones(100, dtype=int), np.full(BITS, 2), np.ones((2, BITS), dtype=int)])
def test_bad_bits_fail(bits):
    with pytest.raises(MeasureError):
        measure(bits)
