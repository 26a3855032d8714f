# OTA2's outputs jumped above the supply in whole-macro runs

## What failed

In the CI run of commit 29c9473, the density bench's second mismatch sample at tt and 0 Ohm ran
normally until about 210 us, when V2P and V2N jumped to 2.96 V and 3.17 V, above the 1.8 V supply.
The first integrator then railed (1.44 V differential) and the ones-density read 0.668, so
ones_density_mismatch was missed. The same jump was seen in two earlier runs: a density run at tt and +3 Ohm made during OTA2's
redesign (V2P at 2.65 V after INT_RST rose again at 71 us), and the untrimmed run at ff_hot and -12 Ohm of
`runs/untrimmed.toml` at commit 892f172, whose second integrator read 4.4 V. All were on the
schematic of OTA2.

## Cause

No circuit state puts a node above the supply, so these are false solutions that Newton found.
The kit's res_xhigh_po body is a behavioural resistor whose value is multiplied by
1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2), with bp2 = -0.1228. That factor reaches zero, and the
resistance turns negative, at about 100 V across one of OTA2's 40 kOhm units. A Newton iteration
that overshoots that far can then settle on a solution that holds only because the resistor is
negative. R_Z2 and the degeneration of OTA2 are built from these units, and their nodes are the
ones that jumped.

## Fix

Not made yet. The plan is to build R_Z2 and OTA2's degeneration from res_high_po, which the kit
models as a plain resistor, keeping the two in one material so that G_m2 still tracks 1/R_Z2.
The specification asks for res_xhigh_po only in the feedback and trim DACs. Until then
ones_density_mismatch stays in the pending list with this cause.
