# cap_mim_m3_1 ignores mult

## What failed

The first OTA2 schematic drew each C2 as one `sky130_fd_pr__cap_mim_m3_1` with `w=50 l=50 mult=2`, meant as 10 pF. The ota2_loop testbench at tt measured a1 = 0.81 instead of 1.6 (schematic).

## Cause

In the PDK's ngspice model the capacitance is `sw_cap_mim_ca*wc*lc`. The `mult` parameter only scales the mismatch term, so the instance was 5 pF.

## Fix

Each C2 is now two 50 um x 50 um instances in parallel (5.03 pF each at tt). With that the same testbench gives a1 = 1.60 at tt (schematic). Any other cell that uses `mult` on this capacitor has the same error. The ngspice instance multiplier `m` does scale it, but separate instances also keep the mismatch draws apart.
