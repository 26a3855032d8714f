"""Third-order sinc decimator."""

import numpy as np


def weights(decimation):
    """Impulse response of sinc3 with unit DC gain, 3 N - 2 taps long."""
    if decimation < 1:
        raise ValueError("decimation must be at least 1")
    box = np.ones(decimation)
    taps = np.convolve(np.convolve(box, box), box)
    return taps / taps.sum()


def length(decimation):
    return 3 * decimation - 2


def decimate(bits, decimation):
    """Every output of the filter, one each `decimation` inputs once it is full."""
    bits = np.asarray(bits, dtype=float)
    taps = weights(decimation)
    if bits.size < taps.size:
        raise ValueError(f"{bits.size} bits, one output needs {taps.size}")
    full = np.convolve(bits, taps, mode="valid")
    return full[::decimation]


def read(bits, decimation):
    """The single output over exactly one filter length: the ones-density of the read."""
    bits = np.asarray(bits, dtype=float)
    if bits.size != length(decimation):
        raise ValueError(f"a read takes {length(decimation)} bits, got {bits.size}")
    return float(np.dot(bits, weights(decimation)))
