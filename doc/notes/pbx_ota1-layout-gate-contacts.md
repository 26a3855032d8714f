# pbx_ota1 layout: gate strap across the input switches

## What failed

The first layout of OTA1 failed LVS with INP shorted to INN, and DRC found metal1 spacing and
minimum-area errors along the NMOS input switches (drc and lvs checks of OTA1's own sign-off
configuration, on the drawn layout).

## Cause

For a 0.15 um gate with more than one finger, the PDK's Magic device generator puts every other
gate contact below the device, because two contacts side by side at the 0.44 um finger pitch would
collide. To make room it also moves the diffusion up by 0.31 um. The layout script assumed that
every gate contact sits on top, so its gate strap landed on the top ends of the source and drain
strips and joined g1, g2, INP and INN.

## Fix

The four NMOS input switches (XMSNA1, XMSNA2, XMSNB1, XMSNB2, each 24/0.15 with nf = 4) are drawn
as four single-finger 6/0.15 units each, which keeps the finger width and the total width. No other
device of OTA1 has a 0.15 um gate with more than one finger.
