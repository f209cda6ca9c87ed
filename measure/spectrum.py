# ============================================================================
# spectrum.py   Noise shaping and in-band noise of a bitstream
# ============================================================================

import numpy as np

from measure.data import MeasureError

OSR        = 256
MIN_BITS   = 4096
SLOPE_BAND = (0.5e-3, 5e-3)   # of the clock: above the signal band, below the shaping's corner


def psd(bits):
    # One-sided density of y = 2 bit - 1 with a Hann window, in full scale
    # squared per unit of the clock frequency
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < MIN_BITS:
        raise MeasureError(f"{bits.size} bits, at least {MIN_BITS} needed for a spectrum")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    y = 2.0 * bits - 1.0
    y = y - np.mean(y)
    window = np.hanning(y.size)
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2 / np.sum(window ** 2)
    spectrum[1:] *= 2
    frequency = np.fft.rfftfreq(y.size)
    return frequency, spectrum


def measure(bits, slope_per_k=None):
    frequency, density = psd(bits)
    step = frequency[1]

    # Noise within the band of the decimator, DC and its window bins left out
    band = (frequency > 3 * step) & (frequency <= 0.5 / OSR)
    noise = np.sqrt(np.sum(density[band]) * step) / 2

    # Shaping: slope of a straight line through the log density over a decade
    span = (frequency >= SLOPE_BAND[0]) & (frequency <= SLOPE_BAND[1])
    slope = np.polyfit(np.log10(frequency[span]), 10 * np.log10(density[span]), 1)[0]

    figures = {"inband_noise_rms": float(noise), "shaping_db_per_decade": float(slope)}
    if slope_per_k:
        figures["inband_noise_mk"] = float(noise / abs(slope_per_k) * 1e3)
    return figures, (frequency, density)
