# pbx_ota2: output common mode still settling when the integrators leave reset

## What failed

At the release of INT_RST, V2's common mode stood 0.632 V against a final 0.853 V at ss_cold and 0.736 V against 0.902 V at tt, and it came within 20 mV only 9 to 15 us later, inside the 256 counted clocks. Our own rerun of the density bench at ss_cold and 0 Ohm (schematic, the new `v2_cm_settle_mv` figure) gave 215.7 mV for the worst one-clock mean against the final common mode. Every row was still met, but the comparator decided from 0.63 V of common mode for the first clocks after each wake-up.

## Cause

C2 was two 10 pF capacitors from CP and CN to VSS. They start at 0 V with the supply, and only the CMFB can charge them, with the 1.25 uA of one folded unit a side and a common-mode loop whose g_m is a few uS. That loop settles with a time constant of about 4 us into 10 pF, so the charge was still arriving long after the bias had started. The reset switches short the two sides to each other and leave the common mode alone.

## Fix

C2 is now 5 pF across CP and CN, drawn as four 25 um plates with the top plate of two of them on each side. The differential signal sees 10 pF a side as before, so R_Z2 C2 and the model's coefficients do not move (a1 = 1.61 at tt, ota2_loop bench, schematic), and the common-mode loop now drives only wiring and the plates' bottom-plate capacitance. Its unity-gain frequency is 4.6 to 5.1 MHz with 75.5 to 76.6 degrees of phase margin at tt, ss_cold and ff_hot (ota2_loop bench, schematic). At ss_cold and 0 Ohm the density bench now reads 1.39 mV (schematic), and the row v2_cm_release holds the figure within 20 mV at every corner. As a side effect C2 takes a quarter of the MIM area it did.
