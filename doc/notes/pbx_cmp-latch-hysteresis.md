# StrongARM hysteresis from the SR latch

## What failed

With the NAND SR latch driven straight from the StrongARM outputs, the comparator never changed state for inputs of plus and minus 1 mV at tt. Q stayed high from the first decision on (private transient check, schematic).

## Cause

Each StrongARM output drives one NAND input. That input's Miller capacitance to the latch output differs with the stored state, so the two outputs are loaded unequally during regeneration. The result is a state-dependent offset of more than 1 mV, which acts as hysteresis.

## Fix

Each StrongARM output now drives a pair of minimum inverters, and the second inverter drives the latch. The first inverter's output is low in precharge on both sides whatever the stored state, so the load seen by the StrongARM is symmetric. The check now resolves alternating 1 mV inputs at tt, ss_cold, ss_hot and ff_hot, with two more gate delays in the path.
