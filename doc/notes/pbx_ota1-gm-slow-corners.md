# OTA1 transconductance short at the slow corners

## What failed

With 5 uA from pbx_bias, g_m1 was 1.25 mS at ss_cold and ss_hot and the mid-band loop gain of the
first integrator 2.05, below the 1.3 mS and 2.2 that the loop needs (ota1_loop bench, schematic).

## Cause

pbx_bias is a constant-gm reference, so its current follows 1/(mu R^2). At ss_cold, with the
resistors high, IB_OTA1 fell to 3.9 uA, 21% below nominal. The input pair runs in weak inversion,
where g_m1 follows the current, not the constant-gm condition of the reference.

## Fix

IB_OTA1 is 6 uA (XMO1 of six units). OTA1 scales every branch from that one current, so the tail is
about 145 uA at tt and g_m1 rises by about 20% at every corner. The macro supply current at tt goes
up by about 30 uA, well inside the specification's 250 uA.
