# Whole-macro runs flipped latches at the clock edge

## What failed

The first whole-macro density runs at tt read ones-density errors of 0.016 to 0.043 at 0 Ohm, and
some runs lost their count window because INT_RST rose again in the middle of the run (density
bench, schematic). The bitstream showed the cause: BS sometimes changed right after a rising clock
edge, following the new comparator decision half a clock early, and in a few runs all four reset and
hold flops of pbx_ctrl cleared at once with RST_N high.

## Cause

Saving the flop's inner nodes around one event showed ngspice taking a single 0.9 ns step from the
start of the 2 ns clock ramp. Within that one step the SR latch of the comparator and the closed
master latch of the bitstream flop both settled in their other state, with the comparator clock
still low. The kit's logic cells carry no junction areas, so their storage nodes hold only a few fF,
and over such a step Newton is free to land on either stable state of a latch. Tightening the charge
tolerance (chgtol 1e-16) did not help, and reltol 1e-4 made each run three times slower.

## Fix

The density testbench drives CLK with 0.5 ns edges through 50 Ohm, which keeps the steps across the
edge short, and damps the trapezoidal rule slightly (xmu 0.4). An 80 us run at tt that showed seven
flips before showed none after, in 119 CPU-seconds against 99. The density measurement also refuses
a run in which BS moves away from a falling clock edge or the integrators leave reset more than
once, so a flip can no longer pass as a figure.

Every port of pbx_ctrl is now buffered as well, so its flops see a sharp internal clock whatever
the pad edge is. A delay cell in CMP_CLK was tried too and taken out again. It moved the comparator
decision past the end of the clock ramp, where the steps grow again, and a 90 us run at ss_cold
flipped the bitstream flop once with it and not at all without it.
