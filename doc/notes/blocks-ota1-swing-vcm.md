# OTA1's swing deck pulled VCM down

## What failed

The first OTA1 swing deck of the loop model's block simulations (block simulations of the trim bench, tt, OTA1 extracted) gave an output that jumped from 410 mV to 291 mV differential between 7.0 and 7.2 mV of input, and its gain fell from 59 to 38 V/V. The negative side jumped alike, and a sweep up from 0 mV by hand showed the jump at the same input, so the sweep had found a second solution rather than a limit of OTA1.

## Cause

The 36 kOhm loads returned to VCM, the bias cell's own output. That node comes from a divider of 1.1 MOhm resistors, about 550 kOhm, so any common-mode current of the loads moves it. Past 7 mV VCM fell from 0.85 V to 0.45 V, OTA1's common-mode loop followed it, and the outputs sat near 0.44 V.

## Fix

The loads return to a copy of VCM made by a voltage-controlled source, so they no longer load the bias cell. The sweep is then smooth, VCM stays at 0.902 V over the whole sweep, and the 10% gain loss lies at 699 mV differential at tt.

## Same fault in the ota1_swing bench

The ota1_swing bench returns its loads to the bias cell's VCM as well. Its nominal deck at tt was rerun by hand with VCM printed along the sweep (schematic of pbx_bias, OTA1 extracted). VCM read 0.853 V at 0 mV input but 0.452 V at plus and minus 10 mV and 0.459 V at plus and minus 30 mV, in both chopper phases. The bench's swing_mv (680 mV) and cm_err_mv (15 mV, taken against that same VCM) are therefore read in a state the macro never reaches. That bench has not been changed here, so its ota1_swing and ota1_output_chopper_drop rows still rest on it.
