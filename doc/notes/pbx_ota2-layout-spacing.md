# pbx_ota2 layout: deep n-well and MIM spacing

## What failed

DRC of the first OTA2 layout (drc check of OTA2's own configuration, KLayout deck and Magic)
found seven dnwell.2 and dnwell.3 errors between the input pair units and capm.11 and capm.2b_a
errors beside every MIM plate.

## Cause

- Each input unit has its own deep n-well, and the units were placed side by side as in a plain
  row, 1 um apart. Deep n-wells must keep 6.3 um apart.
- The stack for a plate's top plate stood 0.5 um from the bottom plate's metal3. The kit keeps
  other metal3 at least 1.2 um from a bottom plate and 1.34 um from the top plate.

## Fix

The input pair units stand a 6 um gap apart, as OTA1's CMFB devices do, and procedure `mim` leaves
1.6 um between the stack on the left and the plate.
