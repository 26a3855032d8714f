# pbx_ota1: bias-current noise reached the differential output

## What failed

The first noise run read 10.1 nV/rtHz at 630 kHz at tt, against about 7 nV/rtHz expected for the
input pair, the folding sources and the input chopper (schematic, noise bench with pbx_bias). With
an ideal 5 uA sink in place of pbx_bias the same run read 7.3 nV/rtHz.

## Cause

Noise on the IB current is common mode, but the feedback DAC is held in one state in the bench, as
it always is in operation. The OTA then delivers 2.8 uA into each virtual ground, so one output
branch carries 7.2 uA and the other 12.8 uA. The two folding cascodes have different gm, divide the
common-mode noise current differently, and about 7 nV/rtHz appears across the inputs.

## Fix

The PMOS gate line from the IB diode to every mirror goes through 1 MOhm of xhigh_po (XRF) with a
3.4 pF MOS capacitor to VDD (XMCF), a pole near 45 kHz. The chopped OTA only cares about noise near
1 MHz and its odd harmonics, where the filter takes out more than 20 dB. The white floor is now 6.9
nV/rtHz at tt (schematic, noise bench). The filter adds a 3.4 us time constant to OTA1's bias at
start-up.
