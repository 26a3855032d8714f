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

R_Z2 and OTA2's degeneration are now built from res_high_po units of 40 kOhm (w 0.69 um,
l 83.9 um), which the kit models as a plain resistor, so both stay in one material and G_m2 still
tracks 1/R_Z2. The specification asks for res_xhigh_po only in the feedback and trim DACs.
pbx_bias's VCM divider, whose xhigh_po stopped the ota1_swing dc sweep at ss_cold on an overflow,
is res_high_po too.

The same mismatch sample then ran clean (density bench at tt, 0 Ohm, sample 2, `signoff sim
signoff/panbrix.toml density --corner tt --at dr=0` at commit f13f984, schematic with OTA1
extracted): V2P and V2N stayed below 0.96 V, and the ones-density read 0.5039. That run's
measurement stopped first on a waveform file whose time column repeated, because a step onto a
held clock corner was under a picosecond and wrdata printed it with nine digits. The figure above
was taken from the same file with the repeated rows dropped, and the density bench now writes 15
digits. At ss_cold the ota1_swing bench reads 606.5 mV and a chopper drop of 5.9 mV (`signoff sim
signoff/panbrix.toml ota1_swing` at commit 8184ce9).

The untrimmed run at ff_hot and -12 Ohm (`make untrimmed` at commit 6c139d9) reads 0.246 with both
integrators within 170 mV, and every density run of the CI run of commit c2ea354, mismatch sample 2
at tt included, was clean.
