import numpy as np
import pytest

from panbrix import model_bench, spectrum

RATE = model_bench.RATE_HZ
BAND = model_bench.BAND_HZ
# the model bench's record, which test_white_noise_record_length justifies
RECORD = model_bench.SNDR_CLOCKS
RESOLUTION = RATE / RECORD


def coherent_case(amplitude=0.19, noise_amplitude=1e-4, seed=3):
    """A bin-centred tone and bin-centred noise tones eight bins apart, so no two lobes overlap."""
    time = np.arange(RECORD) / RATE
    tone_bin = 66
    samples = amplitude * np.sin(2 * np.pi * tone_bin * RESOLUTION * time)
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, 64)
    noise_bins = [b for b in range(13, 131, 8) if abs(b - tone_bin) > 8]
    for bin_index, phase in zip(noise_bins, phases):
        samples += noise_amplitude * np.sin(2 * np.pi * bin_index * RESOLUTION * time + phase)
    expected = 10 * np.log10(amplitude**2 / (len(noise_bins) * noise_amplitude**2))
    return samples, tone_bin * RESOLUTION, expected


def test_coherent_tone_known_noise():
    samples, tone, expected = coherent_case()
    assert spectrum.sndr_db(samples, RATE, BAND, tone) == pytest.approx(expected, abs=0.2)


def test_amplitude_factor_of_two():
    low, tone, _ = coherent_case(amplitude=0.1)
    high, _, _ = coherent_case(amplitude=0.2)
    difference = spectrum.sndr_db(high, RATE, BAND, tone) - spectrum.sndr_db(low, RATE, BAND, tone)
    assert difference == pytest.approx(20 * np.log10(2), abs=0.05)


def test_noise_outside_band_does_not_count():
    samples, tone, expected = coherent_case()
    time = np.arange(RECORD) / RATE
    samples = samples + 0.05 * np.sin(2 * np.pi * 20e3 * time)
    assert spectrum.sndr_db(samples, RATE, BAND, tone) == pytest.approx(expected, abs=0.2)


def test_offset_does_not_count():
    samples, tone, expected = coherent_case()
    assert spectrum.sndr_db(samples + 0.3, RATE, BAND, tone) == pytest.approx(expected, abs=0.2)


def test_white_noise_record_length():
    # The model's record of 2^17 clocks puts 118 noise bins in 1 kHz. Gaussian noise of known
    # power then reads within about 0.5 dB (one sigma), which this bounds over eight seeds.
    time = np.arange(RECORD) / RATE
    sigma = 1e-4
    band_bins = int(BAND / RESOLUTION) - spectrum.LOBE_BINS - (2 * spectrum.LOBE_BINS + 1)
    expected = 10 * np.log10((0.19**2 / 2) / (sigma**2 * band_bins * RESOLUTION / (RATE / 2)))
    errors = []
    for seed in range(8):
        noise = sigma * np.random.default_rng(seed).standard_normal(RECORD)
        samples = 0.19 * np.sin(2 * np.pi * 503 * time + 0.3) + noise
        errors.append(spectrum.sndr_db(samples, RATE, BAND, 503) - expected)
    assert max(abs(error) for error in errors) < 1.5
    assert abs(np.mean(errors)) < 0.5


def test_leakage_floor_of_a_noncoherent_tone():
    time = np.arange(RECORD) / RATE
    samples = 0.19 * np.sin(2 * np.pi * 503 * time) + 1e-8 * np.random.default_rng(1).standard_normal(RECORD)
    assert spectrum.sndr_db(samples, RATE, BAND, 503) > 100


def test_bipolar():
    assert spectrum.bipolar([0, 1, 1]) == pytest.approx([-1, 1, 1])
    with pytest.raises(ValueError):
        spectrum.bipolar([0, 2, 1])
    with pytest.raises(ValueError):
        spectrum.bipolar([])


@pytest.mark.parametrize("samples", [np.array([]), np.ones((64, 64)), np.r_[np.zeros(100), np.nan]])
def test_garbled_record_fails(samples):
    with pytest.raises(ValueError):
        spectrum.sndr_db(samples, RATE, BAND, 503)


def test_unresolved_tone_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.random.default_rng(0).standard_normal(4096), RATE, BAND, 503)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.random.default_rng(0).standard_normal(RECORD), RATE, RATE, 503)
