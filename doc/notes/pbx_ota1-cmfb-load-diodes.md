# pbx_ota1: CMFB sense pairs left saturation on the high side

## What failed

In the first version of OTA1 the output common mode rose with the differential swing. With the
OTA driven open loop into 100 kOhm loads, the common mode was 20 mV high at VCM +/- 0.14 V per side
and 0.1 V high at +/- 0.27 V per side (schematic, tt and ss_cold). At full swing the high output
then pushed its PMOS cascode out of saturation.

## Cause

The two degenerated difference pairs of the CMFB were loaded by standard-threshold PMOS diodes. A
4/2 pfet_01v8 at 5 uA needs about 1.28 V of gate drive, so the pair drains sat near 0.5 V. The
sense device on the rising output then had its gate near 1.0 V and its drain at 0.5 V, entered
triode and stopped adding current, so the sensed common mode compressed on one side only.

## Fix

The two diodes (MPX, MPY) and the CMFB share of the folding sources (MPC1, MPC2) are pfet_01v8_lvt.
The drains now sit near VDD - 0.6 V. The common-mode error stays within 12 mV up to VCM +/- 0.29 V
per side at every corner (schematic, open-loop swing run of OTA1 with pbx_bias).
