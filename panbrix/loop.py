"""Ideal second-order feedforward loop, the reference that the model is checked against.

The state is in units of the feedback DAC's full-scale charge per clock. With a constant
input u over a clock and an NRZ DAC, the first integrator ramps by u - v and the second
integrates that ramp, so it gains x1 + (u - v)/2. The comparator sees a1 x1 + x2.
"""

import numpy as np


class IdealLoop:
    def __init__(self, a1=1.6):
        if not 1.0 < a1 < 2.5:
            raise ValueError(f"a1 = {a1} is outside the loop's stable range")
        self.a1 = a1
        self.reset()

    def reset(self):
        self.x1 = 0.0
        self.x2 = 0.0
        self.bit = 0

    def run(self, u, clocks):
        """Bits for `clocks` clocks of the normalised input u (+1 is full scale)."""
        if not -1.0 < u < 1.0:
            raise ValueError(f"input {u} is at or beyond full scale")
        bits = np.empty(clocks, dtype=np.int8)
        for index in range(clocks):
            self.bit = 1 if self.a1 * self.x1 + self.x2 > 0 else 0
            feedback = 1.0 if self.bit else -1.0
            step = u - feedback
            self.x2 += self.x1 + 0.5 * step
            self.x1 += step
            bits[index] = self.bit
        return bits
