# Whole macro on drawn blocks: a false solution in the feedback DAC's resistor bars

## What failed

The first density run with every block extracted, at tt and -3 Ohm, read a supply current of -5.8 mA and a ones-density of 0.965. At 35.004 us, 4 ns after a rising clock edge, V1P fell from 0.895 V to 0.572 V within one time step of 1.38 ns, and the run never recovered. Saving every node of the same run up to 35.02 us showed where it started: the inner nodes of the feedback DAC's resistor bars jumped from about 0.6 V to as far as -214 V in that step. The same case with the logic on transistors stopped on a glitch of BS 4 ns after a rising edge. The density run of every block on its schematic, side by side at the same corner, had neither.

## Cause

Two changes met. The drawn comparator decided 4 to 9 ns after the clock edge (its extraction loads the decision nodes with 14 to 27 fF), when the time step had grown past a nanosecond again, so Newton crossed the whole decision and the DAC's switching in one step. And each R_DAC and R_F is drawn as five interdigitated bars, which Magic extracts as five instances of the kit's behavioural res_xhigh_po in series, twenty in all where the schematic has four. The behavioural model's body term depends on the voltage across it and on the substrate voltage, and with a large step Newton can settle its inner nodes at hundreds of volts, as the kit notes warn. The trim ladders likewise went from 28 to 44 xhigh_po instances, and each instance costs about 1% of a macro run.

## Fix

`panbrix/merge.py` now writes the bars of one xhigh_po resistor, joined only by wires, as one resistor of their summed length, and moves the wiring capacitance of each inner joint to the chain's two ends in proportion to its position. The merged netlists have the schematic's four DAC resistors and 28 ladder resistors again. The merged resistor leaves out the heads of the joints, which the bars have, about 0.1% of R_DAC (the trim_ladder bench at tt moved the DAC swing from 11.742 to 11.756 uA). The comparator is redrawn compactly so that it decides within about a nanosecond of the edge again (design note on the compact comparator layout).
