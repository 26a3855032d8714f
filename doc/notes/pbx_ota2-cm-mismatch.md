# pbx_ota2: output common mode moved far under mismatch

OTA2's output common mode is set by its triode-pair CMFB. The two triode devices (XMTP, XMTN) degenerate the output sinks, with their gates on the outputs, and a replica half circuit with its triode device at VCM sets the sink gate voltage (RDRAIN). The loop settles where the pair's conductance equals the replica's, which is at VCM when the two match.

## What failed

With the kit's mismatch on, V2's common mode sat between -74 and +116 mV from VCM over eight samples at tt (ota2_cm bench, schematic, first-cut devices with the 600 kOhm degeneration). The output current of each sample's own bias also moved by -33% to +4%.

## Cause

Three things added up.

- Every mirror was a unit with `m` copies, and copies made with `m` share one mismatch draw, so a ten-unit source spread like a single 0.5/4 device (about 3.5% a unit in a probe of 24 devices at tt).
- The replica was one fifth of a half circuit, built from one or two of those units, and the folded current is the difference of two mirror currents (source minus tail), which doubles the relative error of the source.
- The sense devices (0.42/1.2) held CMX near 40 to 70 mV. With so little degeneration a change of sink current needs a large move of the sensed common mode, so every current error became tens of mV.

Three intermediate versions failed as well (ota2_cm and ota2_loop benches, schematic).

- Wide single devices (5/8 for a 2.5 uA source against a 0.5/8 diode) broke the unit ratio through the narrow-width effect. The tail carried 1.78 uA against 2.34 uA from the source, the folded current fell to 0.57 uA, and the spread was still -53 to +19 mV at tt.
- Longer sense devices (0.5/8) lifted CMX to 0.24 V at ss_hot, the sinks fell into triode, and the common mode stood 51 mV high at the nominal ss_hot corner.
- With 2.5/8 source units the weak PCAS diode left the top sources only 0.22 V, where they sat in triode and carried 1.07 uA instead of 1.32 uA. Their output conductance took part of the signal current at the folding nodes, so G_m2 fell to 2.31 uS at tt and the integrator's DC gain to 47 dB. LVT cascodes gave the sources room but left the top cascode only 55 mV at full swing at ff_hot.

## Fix

| change | reason |
| --- | --- |
| units of 1.25 uA, PMOS 5/8 LVT and NMOS 5/8, each matched device its own instance | about 1% spread a unit in moderate inversion, independent draws, and a low enough saturation voltage for the top sources |
| tail reference XMPT is one PMOS unit into one NMOS unit diode | the folded current is exactly one unit at every corner |
| replica is a whole half circuit with the same devices | main and replica errors are equal in size and no 1:5 ratio error is added |
| sense devices LVT 0.5/3.5, replica sense a single equal device | CMX between 100 and 165 mV over the corners, a steeper sense, and no series stack that would differ from the pair |
| NMOS cascodes (XMN6A, XMN6B, XMNRC) LVT, NCAS and PCAS biased from 0.5 uA | the sinks keep at least 170 mV and the top cascodes at least 224 mV at full swing |

The replica costs 2.5 uA more, and OTA2 draws 12.0 uA at tt. Results from the ota2_cm bench (schematic). cm_err_mv is at balanced outputs, cm_err_swing_mv the worst of balanced and plus or minus 400 mV differential, and sink_mv the least drain-source voltage of the sinks over that swing.

| run | cm_err_mv | cm_err_swing_mv | sink_mv |
| --- | --- | --- | --- |
| tt | -0.1 | 3.2 | 217 |
| ss_cold | 0.0 | 1.8 | 179 |
| ss_hot | 0.0 | 0.7 | 170 |
| ff_hot | -0.2 | 5.4 | 253 |
| tt, 8 mismatch samples | -20.7 to +8.1 | at most 20.7 | at least 209 |
| ff_hot, 8 mismatch samples | -19.7 to +8.0 | at most 19.7 | at least 244 |

The common-mode loop keeps at least 107 degrees of phase margin at every corner, with its crossover at 38 to 53 kHz, and the mid-band gain G_m2 R_Z2 stays within 0.476 to 0.479 over the four corners (ota2_loop bench, schematic). G_m2 is 2.98 uS at tt, 2.59 uS at ss_cold, 2.60 uS at ss_hot and 3.51 uS at ff_hot, with the 600 kOhm degeneration that the integrator swings asked for.
