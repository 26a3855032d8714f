# DAC reference fit refused the extracted DAC

## What failed

With every block extracted, the model bench stopped at tt: "a pole and a zero miss the reference's response by 14%". The dac_reference deck's response followed a single pole near 21 kHz within 4% up to 100 kHz, but from 1.5 to 3.2 MHz, where it has fallen to a floor of 1.5 to 2% of its DC value, the fit missed it by 10 to 14%. The schematic DAC in the same deck stays within 0.8% of its fit up to 3.2 MHz.

## Cause

The floor is what is left of the supply's path to the DAC current once C_F holds the references together, and its size and phase come from small capacitances. Removing classes of extracted capacitors from the deck showed that no single one sets it: the bottom plates of C_F put 0.43 pF from REFL to VSS against 0.08 pF from REFH, and with those balanced the floor shrank so far that the same fit missed it by 34%. A pole and a zero cannot follow such a floor, and the model used them for the ripple up to 3 MHz.

## Fix

The model no longer takes the ripple's path from the fit. The block simulation hands the model the simulated response itself (`reference_table`, 100 Hz to 10 MHz, relative to DC), and each run takes its gain and phase at the ripple frequency by interpolation. The pole and zero remain for the recovery of the DAC current after its edges (`reference_droop`), which acts near the pole, so the fit is now judged within the same 10% up to ten times the pole's frequency. The tests keep the refused mismatch sample of the earlier note, and a miss of 30% inside that band still fails.

The first run with that change still stopped at ss_hot, now with a 40% miss inside the judged band: the fit used every frequency, and the floor pulled its pole from about 10 us to 7 us. Each pass after the first now fits only the frequencies up to ten times the last pole, and the model bench then passed at every corner (CI run of commit 36153c8).
