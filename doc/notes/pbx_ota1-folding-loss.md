# pbx_ota1: folding nodes lost 12% of the signal current

## What failed

The mid-band loop gain of the first integrator came out at 2.19 at tt, where g_m1 R_s predicts 2.52
(schematic, ota1_loop bench). The short-circuit transconductance of OTA1 was 0.88 of the input-pair gm.

## Cause

The input pair is wide and short (L = 0.5 um), so its drain conductance is about 30 uS. That sat
directly on the folding nodes, against only 0.17 mS of cascode gm at 10 uA a branch, and took 12%
of the signal current.

## Fix

An LVT cascode (MC1, MC2) is placed on the input pair. Its gate (vci) comes from a diode (MNCR)
whose source is the tail, so the pair keeps about 0.25 V of drain-source voltage at every corner
while the input common mode follows VDD/2. The PMOS folding cascodes are LVT and twice as wide, and
the cascode bias keeps the folding sources 0.4 V from VDD. The short-circuit transconductance is now
0.95 of the pair's gm and the mid-band loop gain is 2.40 at tt (schematic, ota1_loop bench).
