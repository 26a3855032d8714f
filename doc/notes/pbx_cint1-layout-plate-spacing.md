# pbx_cint1 layout: metal3 too close to the MIM plates

## What failed

DRC of the first layout of C1 found capm.2b_a between every two neighbouring plates (KLayout deck,
121 errors) and capm.11 along the top edge of every plate (Magic, 17,126 markers), in the drc
check of pbx_cint1's own sign-off configuration. Later, with OUTP moved to the last track of each
channel, Magic found capm.11 again at the bottom edge of the plates above (234 markers).

## Cause

A MIM's bottom plate must keep 1.2 um from any other metal3, and its top plate 1.34 um from
metal3 that is not its own bottom plate. The plates were 1.0 um apart, and the metal3 landing of
each top plate's tab sat 0.4 um above its own bottom plate. After the reordering, the stubs to
the last track ended 0.4 um below the next row of plates, where the shield track had kept them
away before.

## Fix

The plates are 1.2 um apart, the tab lands 1.25 um above the row, and a channel ends 1.2 um above
its last track, whatever that track is.
