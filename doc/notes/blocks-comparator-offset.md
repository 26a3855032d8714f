# Comparator delays under mismatch

## What failed

The first comparator deck of the loop model's block simulations took t_cmp and t_dac on inputs of plus and minus 1 mV and found the offset from one ramp of 2 mV steps. With the kit's mismatch on (tt, seeds 1 and 2, schematic, the simulate function run by hand with the mismatch switch set in the header), Q never fell on the -1 mV input, and the run failed.

## Cause

The comparator's threshold was -16 mV in one sample and +14 mV in the other. Its input pair is 1/0.5 um to keep the kickback low, so its offset under mismatch is far larger than the 1 mV the delay inputs assumed.

## Fix

The threshold is found first, by a ramp of 4 mV steps over plus and minus 26 mV and then one of 0.25 mV steps around what the first ramp found. The delays are then taken at 1 mV either side of that threshold. The same two samples then give thresholds of -16.0 and +14.0 mV, and 1.18 and 1.27 ns from CLK to the DAC current's midpoint. A sample whose threshold lies beyond 26 mV makes the bench fail rather than report a delay at the wrong overdrive.
