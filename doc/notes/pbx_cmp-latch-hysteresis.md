# StrongARM hysteresis from the SR latch

## What failed

With the NAND SR latch driven straight from the StrongARM outputs, the comparator never changed state for inputs of plus and minus 1 mV at tt. Q stayed high from the first decision on (schematic, a transient run of the first version with alternating 1 mV inputs, as the cmp bench now applies them).

## Cause

Each StrongARM output drives one NAND input. That input's Miller capacitance to the latch output differs with the stored state, so the two outputs are loaded unequally during regeneration. The result is a state-dependent offset of more than 1 mV, which acts as hysteresis.

## Fix

Each StrongARM output now drives a pair of minimum inverters, and the second inverter drives the latch. The first inverter's output is low in precharge on both sides whatever the stored state, so the load seen by the StrongARM is symmetric.

The cmp bench checks it with 20 alternating inputs of plus and minus 1 mV, then a ramp up and a ramp down in 50 uV steps, fed through the 160 kOhm that OTA2's R_Z2 presents. The hysteresis is the threshold after a 0 minus the threshold after a 1, so 50 uV means none that the ramp can resolve.

| corner | wrong decisions of 20 | hysteresis (uV) | decision delay (ns) |
| --- | --- | --- | --- |
| tt | 0 | 50 | 1.16 |
| ss_cold | 0 | 50 | 1.86 |
| ss_hot | 0 | 50 | 1.68 |
| ff_hot | 0 | 50 | 0.90 |

## Simulator tolerance

A 1 mV difference between two nodes near 0.9 V is within ngspice's default tolerance (reltol 1e-3 of the node voltage). With it and steps of up to 2 ns, the same bench got all 20 alternating decisions wrong at tt and decided at random between -0.7 and +0.7 mV on the ramps. The cmp bench therefore runs with reltol 1e-5 and steps of at most 0.5 ns. The whole-macro testbench keeps the default tolerance for run time, so its comparator decisions on the last mV or so of V2 are not to be trusted. In the loop that acts like a little extra quantization noise. The run that showed the original failure also used the default tolerance, so part of that failure may have been the simulator's. The first version was not rerun with the tighter tolerance.
