# Integrator swings at ff_hot and on untrimmed reads

## What failed

At ff_hot and +3 Ohm the first integrator peaked at 442 mV and the second at 464 mV, against the specification's 400 mV (density bench, ff_hot, schematic, first cut with C1 = 45 pF and G_m2 = 4.1 uS). The other corners stayed within 198 and 216 mV. An untrimmed read (dr = 12, code = 64) put the second integrator at 452 mV at tt.

## Cause

K1 = f VDD T/(R_DAC C1) is largest at ff_hot, where VDD is 1.9 V and R_DAC and C1 are both low. There a1 is only 1.21, near the low end of the stable range, so the loop's states also run larger than at the other corners. V2 follows K2 = G_m2 K1 T/C2, so it carries the same factor again.

A first step to C1 = 59 pF with the first cut's OTA2 on 600 kOhm of degeneration brought ff_hot to 258 to 267 mV at plus and minus 3 Ohm. A later run with the same C1 and an intermediate OTA2 (top sources in triode, G_m2 2.3 uS and 47 dB of DC gain, described in the note on OTA2's common mode) peaked at 402 mV at -3 Ohm, at 119 us, well after the start. The cause of that difference was not isolated, so C1 was sized against the worst run seen rather than against the architecture's state bound.

## Fix

C1 is 70 pF a side (39 plates), so K1 is 0.64 of the first cut's. G_m2 is 3.0 uS at tt (15 degeneration units instead of 10), 0.73 of the first cut's, with R_Z2 and C2 kept, so a1 is unchanged (1.60 at tt, 2.06 at the slow corners, 1.21 at ff_hot). OTA1's loop keeps at least 87 degrees of phase margin with the larger C1 (ota1_loop bench, all four corners, schematic).

Results of the density bench with the final circuits (schematic). The untrimmed runs are dr = plus and minus 12 at code 64.

| corner | dr (Ohm) | error | int1 (mV) | int2 (mV) | idd (uA) |
| --- | --- | --- | --- | --- | --- |
| ff_hot | -3 | 0.0125 | 262 | 191 | 288.6 |
| ff_hot | 0 | 0.0078 | 279 | 250 | 288.9 |
| ff_hot | +3 | 0.0125 | 275 | 193 | 289.0 |
| tt | -3 | 0.0008 | 135 | 103 | 213.6 |
| tt | 0 | 0.0039 | 177 | 122 | 213.4 |
| ss_cold | -3 | 0.0109 | 111 | 73 | 168.3 |
| ss_cold | 0 | 0 | 69 | 34 | 168.4 |
| ss_cold | +3 | 0.0109 | 100 | 61 | 168.3 |
| ss_hot | -3 | 0.0109 | 78 | 46 | 202.5 |
| ss_hot | 0 | 0 | 71 | 33 | 202.5 |
| tt, untrimmed | -12 | 0.0008 | 162 | 237 | 213.5 |
| tt, untrimmed | +12 | 0.0047 | 119 | 105 | 213.5 |
| ff_hot, untrimmed | -12 | voided | 249 | 319 | 287.6 |
| ff_hot, untrimmed | +12 | voided | 254 | 332 | 287.8 |

Three runs were voided by the density measurement itself, all by the logic's latch flips described in the design note on latch flips. The swings of the two voided untrimmed runs were read by hand over the same 256 clocks, because the loop itself ran on (the flip at -12 Ohm re-asserted INT_RST for one clock at 33 us, before the window, and the one at +12 Ohm moved BS at 81 us). Their raw ones-densities are 0.246 and 0.758 against 0.2 and 0.8, which may be the flips' doing and is not a figure. At tt and +3 Ohm INT_RST rose again at 71 us, and V2P then stayed at 2.65 V, above the supply, for the rest of the run. A node above VDD is a false solution of the behavioural xhigh_po (R_Z2) rather than a circuit state, so that run has no figure.

The ss_hot run at +3 Ohm stopped on an ngspice error from the behavioural xhigh_po ("out of range for ^") and has no figure either.

Not run: ss_hot and ss_cold at plus and minus 12 Ohm (the ss_cold runs were started but stopped before they finished), the mismatch samples at tt, and the voided cases again.
