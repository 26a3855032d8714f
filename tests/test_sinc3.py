import numpy as np
import pytest

from panbrix import sinc3


def test_weights_shape_and_gain():
    taps = sinc3.weights(4)
    assert taps.size == sinc3.length(4) == 10
    assert taps.sum() == pytest.approx(1.0)
    # (1, 3, 6, 10, 12, 12, 10, 6, 3, 1) / 64
    assert taps * 64 == pytest.approx([1, 3, 6, 10, 12, 12, 10, 6, 3, 1])


def test_read_of_a_known_pattern():
    bits = np.tile([1, 1, 1, 0], 384)[: sinc3.length(512)]
    assert sinc3.read(bits, 512) == pytest.approx(0.75, abs=1e-3)
    assert sinc3.read(1 - bits, 512) == pytest.approx(0.25, abs=1e-3)


def test_read_centre_weighted():
    # a single one in the middle weighs 3/(4 N) of the read, far more than one at the end
    bits = np.zeros(sinc3.length(512))
    bits[len(bits) // 2] = 1
    middle = sinc3.read(bits, 512)
    bits = np.zeros(sinc3.length(512))
    bits[0] = 1
    assert middle == pytest.approx(0.75 / 512, rel=1e-3)
    assert sinc3.read(bits, 512) == pytest.approx(1 / 512**3)


def test_decimate_rate():
    outputs = sinc3.decimate(np.ones(2000), 16)
    assert outputs.size == (2000 - sinc3.length(16)) // 16 + 1
    assert outputs == pytest.approx(1.0)


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        sinc3.read(np.ones(1000), 512)
    with pytest.raises(ValueError):
        sinc3.weights(0)


def test_dc_pattern_exact_after_settling():
    # a pattern of period 8 with three ones is exactly 0.375 once the filter is full
    bits = np.tile([1, 0, 0, 1, 0, 0, 1, 0], 400)
    outputs = sinc3.decimate(bits, 64)
    assert outputs == pytest.approx(0.375, abs=1e-12)


def test_decimation_spacing():
    # a step from 0 to 1 at input 1000: the output at each multiple of N sees the step only
    # once its window reaches it, so an off-by-one in the spacing moves the first partial output
    decimation = 16
    bits = np.r_[np.zeros(1000), np.ones(1000)]
    outputs = sinc3.decimate(bits, decimation)
    window = sinc3.length(decimation)
    first_touch = [index for index, value in enumerate(outputs) if value > 0][0]
    assert first_touch * decimation + window - 1 >= 1000
    assert (first_touch - 1) * decimation + window - 1 < 1000
    assert outputs[-1] == pytest.approx(1.0)
