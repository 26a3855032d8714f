# DC sweeps of the OTAs fall back to gmin stepping

## What failed

The first OTA2 deck of the loop model's block simulations took 150 CPU-seconds at tt, and the first OTA1 swing deck 75 (block simulations of the trim bench, tt, OTA1 extracted), against a budget of about 60 for the whole bench.

## Cause

Newton does not converge from the previous point of a DC sweep within its iteration limit, so ngspice falls back to gmin stepping at every point. The logs show it at nearly every point of the OTA1 sweeps tried, with the schematic and with the extracted OTA1 alike, and with OTA1's three xhigh_po resistors replaced by ideal ones. pbx_bias alone sweeps without it. Raising itl2 to 300 only doubled the time (800 iterations a point), and rshunt = 1e12 did not help. The cause inside the OTAs was not found.

In the first OTA2 deck every point also carried the AC copies, their comparators and C1, and `.option noopiter` was set, which this sweep does not need.

## Fix

Each sweep now sits in a deck of its own with only the block and its bias cell, and the AC figures come from one instance through `alter`. OTA1's swing is swept over plus and minus 16 mV in 0.5 mV steps, and OTA2's held output from 0 to plus and minus 0.8 V in 20 mV steps. The CPU time of each deck at tt, run one at a time by hand from the bench's own decks:

| deck | CPU seconds |
| --- | --- |
| currents | 1.6 |
| ota1_ac | 1.9 |
| ota1_swing | 12.9 |
| ota2 | 1.0 |
| ota2_swing | 12.4 |
| cmp_ramp1, cmp_ramp2, cmp_delay | 4.6, 4.9, 1.7 |
| total | 41 |

The two sweeps are still two thirds of the total.
