# pbx_bias layout: metal3 beside the VCM capacitor

## What failed

DRC of the first bias layout found three capm.11 errors in Magic (metal3 within 1.34 um of a MIM
top plate) and one capm.2b_a error in KLayout (metal3 within 1.2 um of a MIM bottom plate), all just
above XCV (drc check of the bias block's own sign-off configuration).

## Cause

The metal4 bus that picks up the top plate, with its via3 and metal3 landing, sat 0.5 um above the
plate's metal3, and the stacks of both terminals stood just above it. Other metal3 must keep
1.34 um from the top plate and 1.2 um from any bottom plate that is not its own.

## Fix

The bus sits 1.5 um above the bottom plate, and the MIM array keeps 1.5 um of clearance on every
side, so that the stubs of the neighbouring devices and the tracks of the channel below stay clear
too. The feedback DAC's C_F array is drawn by the same procedure and passed DRC at its first run.
