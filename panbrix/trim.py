"""Seven-read binary search of the offset trim code.

Each read is one sinc3 output with a decimation of 512. The trim step is 1/160 in
ones-density on every corner, because the bridge current, the trim ladder and the feedback
DAC all scale with VDD and the DACs share one resistor material. Comparing each read with
half a step above 0.5 makes the search round to the nearest code instead of truncating.
"""

from dataclasses import dataclass, field

BITS = 7
MID_CODE = 1 << (BITS - 1)
DECIMATION = 512
STEP_DENSITY = 1.0 / 160.0


@dataclass
class Search:
    code: int
    reads: list = field(default_factory=list)


def search(read_density):
    """The code whose ones-density lies nearest 0.5, in seven reads.

    read_density(code) returns the ones-density of one read at that code, and must rise
    with the code.
    """
    result = Search(code=0)
    for bit in reversed(range(BITS)):
        trial = result.code | (1 << bit)
        density = read_density(trial)
        result.reads.append((trial, density))
        if density < 0.5 + 0.5 * STEP_DENSITY:
            result.code = trial
    return result

