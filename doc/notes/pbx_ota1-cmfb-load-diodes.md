# pbx_ota1: CMFB sense pairs left saturation on the high side

## What failed

In the first version of OTA1 the output common mode rose with the differential swing. With the
OTA driven open loop into 100 kOhm loads (the ota1_swing bench's set-up, which now uses 36 kOhm),
the common mode was 20 mV high at VCM +/- 0.14 V per side and 0.1 V high at +/- 0.27 V per side
(schematic, tt and ss_cold). At full swing the high output then pushed its PMOS cascode out of
saturation.

## Cause

The two degenerated difference pairs of the CMFB were loaded by standard-threshold PMOS diodes. A
4/2 pfet_01v8 at 5 uA needs about 1.28 V of gate drive, so the pair drains sat near 0.5 V. The
sense device on the rising output then had its gate near 1.0 V and its drain at 0.5 V, entered
triode and stopped adding current, so the sensed common mode compressed on one side only.

## Fix

The two diodes (MPX, MPY) and the CMFB share of the folding sources (MPC1, MPC2) are pfet_01v8_lvt.
The drains now sit near VDD - 0.6 V. The ota1_swing bench drives OTA1 open loop with pbx_bias into
36 kOhm loads, so that each side carries 8 uA at 0.29 V from VCM, the most that the DAC, signal and
trim currents ask of it. At +/- 0.29 V per side in either chopper phase it reads (schematic):

| corner | common-mode error (mV) | output swing (mV, differential) | output chopper drop (mV) |
| --- | --- | --- | --- |
| tt | 15.0 | 680 | 2.9 |
| ss_cold | 10.6 | 608 | 6.0 |
| ss_hot | 12.0 | 643 | 5.0 |
| ff_hot | 21.0 | 665 | 2.0 |

The output swing is where the outputs clip with those loads. The chopper drop is the worst voltage
across the LVT output chopper at full swing.
