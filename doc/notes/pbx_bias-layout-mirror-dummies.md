# pbx_bias layout: dummy fingers on the PMOS mirror

## What failed

LVS of the first bias layout found four pfet_01v8 in the layout against three in the schematic,
and left VGN and VGP unmatched (lvs check of the bias block's own sign-off configuration).

## Cause

XMP1 and XMP2 were drawn as one four-finger device with the strips VGN, VGN, VDD, VGP, VGP, so that
a dummy finger sat at each end. The generator gives every finger of a device the same gate, here
VGP. The dummy on the VGP side has gate, source and drain on VGP, and LVS drops it as a shorted
dummy. The one on the VGN side has its gate on VGP and both ends on VGN, which is a transistor.

## Fix

XMP1 and XMP2 are one two-finger device on a common VDD source strip, with no dummy fingers. A dummy
finger on that side could only be kept with its own gate, which needs a separate device. The
dummies at the ends of the NMOS mirror row are separate devices with gate, source and drain on VSS.
