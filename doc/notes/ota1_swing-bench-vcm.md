# OTA1 swing bench read with VCM pulled away

## What failed

The ota1_swing bench returned its two 36 kOhm loads to pbx_bias's VCM node. That node is a
divider of about 550 kOhm, so any difference between the two load currents moves it. Run by hand
at tt, VCM read 0.853 V at 0 mV of input but 0.452 V at plus and minus 10 mV, and the bench's
swing (680 mV worst at tt) and chopper drop were read with OTA1's outputs and its CMFB reference
far below VDD/2, a state the macro never reaches. The block simulations of the loop model met the
same problem first (see the note on the OTA1 swing deck of those simulations).

## Cause

The loads were a bench convenience tied to the nearest VCM net. In the macro, OTA1's outputs see
C1 and OTA2's gates and draw no DC current from VCM.

## Fix

The loads now return to a buffered copy of VCM (a unity-gain controlled source, bench only).
`signoff sim signoff/panbrix.toml ota1_swing --corner tt,ss_cold,ss_hot,ff_hot` (OTA1 extracted)
then reads a swing of 805.9, 639.0, 746.2 and 1039.4 mV, and a worst output chopper drop of 7.4,
9.4, 9.7 and 5.7 mV. Both rows are still met, with the least margin at ss_cold (639 against 580 mV)
and ss_hot (9.7 against 20 mV).
