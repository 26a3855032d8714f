# pbx_cmp layout: decision delay over the budget

## What failed

The first mirrored layout, with the input quad in the middle of one long row between the two halves
of the cross-coupled pair, decided correctly but took 11.8 ns from CLK to Q on a 1 mV input at
ss_cold (cmp bench, extracted layout), against the 10 ns that the excess loop delay budget gives
the comparator and latch. The schematic takes 1.46 ns.

## Cause

The wiring loads every node of the decision path with 20 to 45 fF, against about 2 fF in the
schematic. Two parts of it cost most:

- A and B each ran 70 um, because the cross-coupled devices XM3 to XM6 sat on either side of the
  input quad and the riser gap, so every cross-coupled gate reached over them.
- The risers in the gap stood side by side at 0.4 um, and INP beside XP over 20 um coupled 3.8 fF.
  XP falls by most of the supply at every decision, and the kickback through that coupling pulled
  INP down and took drive from the input pair. Tripling the riser pitch without shields changed
  little, because the riser beside XP was then AI.

Halving the wiring on the input nodes alone made the same run 0.8 ns faster. Doubling the width of
XM3 to XM6 made it only 0.66 ns faster, because the input pair's current sets the pace while XP,
XN, A and B discharge.

## Fix

- The cross-coupled pair, the precharge devices and the first buffer moved to a row of their own,
  next to the riser gap, so A and B no longer cross the quad. A and B now carry 21.5 fF.
- The risers of the inputs and of XP and XN run between VSS shield risers.

The cmp bench then gives 8.73 ns at ss_cold, 5.32 ns at tt and 3.80 ns at ff_hot on the extracted
layout, with every size of the schematic kept.
