"""Windowed FFT of a bitstream and its SNDR in a band."""

import numpy as np

# four-term Blackman-Harris, sidelobes below -92 dB
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** index * term * np.cos(index * phase) for index, term in enumerate(WINDOW_TERMS))


def power_spectrum(samples):
    """One-sided power of each bin of the windowed record, mean removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError(f"a record needs at least 16 samples in one row, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a number")
    taps = window(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * taps)
    return np.abs(spectrum) ** 2 / np.sum(taps**2)


def sndr_db(samples, rate_hz, band_hz, tone_hz):
    """SNDR of a tone in the band from DC to band_hz.

    The tone is the largest bin within a lobe of tone_hz, and its power is the lobe around it.
    DC and the bins of its lobe are left out, so an offset does not count as noise.
    """
    power = power_spectrum(samples)
    resolution = rate_hz / len(samples)
    band = int(np.floor(band_hz / resolution))
    if not 0 < band_hz < rate_hz / 2 or band >= power.size:
        raise ValueError(f"band of {band_hz} Hz outside the record's spectrum")
    expected = int(round(tone_hz / resolution))
    if expected - LOBE_BINS <= 2 * LOBE_BINS or expected + LOBE_BINS > band:
        raise ValueError(f"a {tone_hz} Hz tone is not resolved from DC and the band edge in {len(samples)} samples")

    near = np.arange(expected - LOBE_BINS, expected + LOBE_BINS + 1)
    peak = near[np.argmax(power[near])]
    tone = np.arange(peak - LOBE_BINS, peak + LOBE_BINS + 1)
    in_band = np.arange(LOBE_BINS + 1, band + 1)
    noise_bins = np.setdiff1d(in_band, tone)
    signal = power[tone].sum()
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise ValueError("no noise in the band, the record cannot be a modulator's")
    return 10 * np.log10(signal / noise)


def bipolar(bits):
    """A 0/1 bitstream as +1/-1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0
