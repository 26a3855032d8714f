# pbx_ota2 layout: a1 raised by the wiring of the degeneration

## What failed

The first OTA2 layout passed DRC and LVS, but the ota2_block bench on its extraction read
a1 = 1.764 at tt and 2.197 at ss_cold, against 1.612 and 2.008 on the schematic. The loop is
stable up to a1 = 2.2, so ss_cold stood 0.1% inside that limit.

## Cause

Two things add to the reading of R_Z2 C2 at 100 kHz, in about equal parts:

- C2's own parasitics. Magic extracts 55 fF between the plates of each 25 um MIM cell and 15 fF
  from each bottom plate to the substrate, none of which the kit's area-only model has. This part
  comes with the plates.
- Capacitance on SA and SB. With it the degeneration is a resistor in parallel with a capacitor,
  so G_m2 leads in phase at 100 kHz, and the bench reads the lead as a longer time constant. SA
  carried 148 fF. It ran on the risers at the right edge, so its tracks in the input pair, tail and
  degeneration rows each reached across the block, and SA and SB lay side by side over most of
  that length (33 fF between them, which counts twice in the differential half circuit).

Removing the extracted capacitors of SA and SB from the tt run lowered a1 from 1.764 to 1.674, and
removing those of CP and CN lowered it to 1.667.

## Fix

- SA and SB each sit between their own VSS shields, so they no longer couple to each other
  (0.5 fF now).
- They join their three rows on risers in the middle of the block, between VSS shield risers,
  and the tail sinks XMNTA and XMNTB stand either side of those risers.
- The degeneration chain starts and ends next to the middle, and its midpoint node runs across
  the row instead.

SA now carries 87 fF, 32 fF of it the junction of its p-wells, and the bench reads a1 = 1.713 at
tt, 2.124 at ss_cold and 1.347 at ff_hot on the extracted layout.

The plates then still had the generator's full contact, and Magic counted their top plate's metal4
over the bottom plate as 55 fF beside each plate. With the contact drawn as a narrow strip (ccov
1), as C1's plates have it, the same bench reads a1 = 1.649 at tt, 2.054 at ss_cold and 1.291 at
ff_hot, 2 to 2.5% above the schematic.
