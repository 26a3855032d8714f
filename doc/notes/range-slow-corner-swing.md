# The second integrator swings past 400 mV at +16 Ohm at the slow corners

## What failed

The model check at +16 Ohm and code 64 (`make model-checks` at commit 0dd3c30, the whole macro on transistors against
the model at the same corner) agreed on the ones-density at both resistor corners, 0.9688 against
0.9648 at ss_cold and 0.8398 against 0.8438 at ff_hot. At ss_cold the second integrator peaked at
813 mV on transistors, against 263 mV in the model and the 400 mV that the integrators are held to
in the density rows. At ff_hot it peaked at 272 mV.

## Cause

The density per Ohm follows R_DAC's resistor corner. At ss_cold R_DAC is high and the gain is 1.15,
so +16 Ohm asks for a ones-density of 0.96 and the loop runs within a few percent of full scale,
with long runs of equal bits that OTA2 integrates far beyond its linear range. The model clips V2
at the linear range that its block simulation finds, so it follows the count but not the peak.

## Fix

None in the circuit yet. A +16 Ohm die reads correctly at every corner, which is what the trim
search needs, and the range_deviation row holds the count to its line. The swing limit is kept for
the specification's -3, 0 and +3 Ohm, where it is met. At 12 Ohm both integrators stay within
105 mV at ss_cold (`make untrimmed` at commit f6beb54), so the limit is crossed between 12 and
16 Ohm there. The datasheet gives the 813 mV under Gain and input range, and the planned gain trim
is the way to give the full +/-20 Ohm at every corner. The check's row stays in the recorded run
as a listed miss.
