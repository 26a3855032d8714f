# Merged extraction: unit devices written as fingers

## What failed

With the drawn pbx_bias in the startup bench at ss_cold, IB_OTA1 read 4.976 uA and OTA1 drew 160.3 uA, against 4.682 uA and 150.9 uA with the bias schematic. The bias block's own bench, which simulates Magic's unmerged extraction, gave the schematic's currents to four digits.

## Cause

`panbrix/merge.py` wrote every group of parallel devices as one device with nf fingers. In pbx_bias the mirror is drawn as separate units (XMN2 as four, XMO1 as six), each with both of its diffusions whole, and the schematic has them as `m` copies. The kit's model gives an nf-finger device about 2% more current than the same number of separate units (w = 2, l = 2 at ss_cold, 18.61 against 18.22 uA for six), and in the beta multiplier that moved the bias current by 6%.

## Fix

Only fingers that share a diffusion are merged. A finger whose drain and source areas are both at least 0.22 um^2 a um of width (a whole contacted diffusion is 0.29) is a unit and stays a device of its own, which also keeps its own mismatch draw. The startup bench at ss_cold now reads 4.682 uA with the drawn bias. OTA1's merged netlist grows from 60 to 74 devices, because its single-finger switch units no longer merge.
