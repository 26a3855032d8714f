# Whole-macro runs flipped latches at the clock edge

## What failed

The first whole-macro density runs at tt read ones-density errors of 0.016 to 0.043 at 0 Ohm, and
some runs lost their count window because INT_RST rose again in the middle of the run (density
bench, schematic). The bitstream showed the cause: BS sometimes changed right after a rising clock
edge, following the new comparator decision half a clock early, and in a few runs all four reset and
hold flops of pbx_ctrl cleared at once with RST_N high. Later the same happened in the ff_hot run at
0 Ohm and in one trim_check macro run at ss_cold and one at ff_hot, which voided those runs.

## Cause

Saving the flop's inner nodes around one event showed ngspice taking a single 0.9 ns step from the
start of the clock ramp, and within that step the comparator's SR latch and the closed master latch
of the bitstream flop both settled in their other state. Over such a step Newton is free to land on
either stable state of a latch.

Writing every time point of an 80 us run at tt (density bench, schematic, run by hand) showed why the
step was that long. The clock was a PULSE source, and at 15 of 60 rising edges ngspice lost the
breakpoint at the end of the 0.5 ns ramp: it stepped from the start of the ramp straight to 1.3 to
2.8 ns after it, over the whole comparator decision. At the other edges the steps stayed at
0.32 ns or less for the nanosecond after the edge. We think the source's own period arithmetic
(the time modulo the period) puts some time points that lie exactly on a period start into the
period before, so the next corner is never set. A PULSE with another delay lost 11 of 69 rising
edges, and a PWL with repeat (r=) lost 15 of 69.

The kit's logic cells also had no junction areas, so their latch nodes held gate charge only. That
is against the rule for schematics, but adding the areas changed neither the lost breakpoints nor
the run time.

## Fix

- The density testbench (and with it every trim_check macro run) drives CLK from a PWL source that
  lists every corner of every clock period, written by `panbrix/clock.py`. Every one of its corners
  became a breakpoint in the runs below.
- The density measurement refuses a run in which any step across a clock edge, or within 2 ns
  after it, is longer than 0.5 ns. It already refused a run in which BS moves away from a falling
  clock edge or the integrators leave reset more than once.
- `panbrix/netlist.py` writes a copy of each kit cell that pbx_ctrl uses, with ad = as = 0.29 w and
  pd = ps = 2 (w + 0.29), into the pbx_ctrl netlist at build time.

The time-step control must keep the steps short for a few nanoseconds after an edge, not only
across it. With trtol 30 the steps grew to 0.6 ns within 3 ns of the edge, and a trim_check macro
run at ss_cold (+12 Ohm, code 9) had its bitstream flop flip 2.5 ns after a rising edge. The
testbench therefore stays at trtol 14 (see the design note on the whole-macro run time).

An earlier attempt, a delay cell in CMP_CLK, moved the comparator decision past the end of the clock
ramp and made things worse. Tightening chgtol to 1e-16 had not helped either, which fits a step set
by the lost breakpoint rather than by the charge tolerance.

## Runs

All runs are of the density bench or of trim_check's macro deck, on the schematic.

| run | clock, trtol | edges with a step over 0.5 ns | longest step within 2 ns of an edge | outcome |
| --- | --- | --- | --- | --- |
| density, tt, 0 Ohm, 80 us | PULSE, 7 | 15 of 120 | 2.8 ns | (profile only) |
| density, tt, 0 Ohm, 80 us | PWL, 7 | 0 of 120 | 0.36 ns | (profile only) |
| density, ff_hot, 0 Ohm | PWL, 30 | 0 of 558 | 0.49 ns | clean, error 0.0039 |
| trim_check, ss_cold, +12 Ohm (code 9) | PWL, 30 | 459 of 558 | 0.56 ns | refused, BS moved at 57.003 us |
| trim_check, ss_cold, +12 Ohm (code 9) | PWL, 14 | 0 of 558 | 0.38 ns | clean, density 0.5 |
| density, tt, 0 Ohm | PWL, 14 | 0 of 558 | 0.42 ns | clean, error 0 |
| density, ff_hot, 0 Ohm | PWL, 14 | 0 of 558 | 0.45 ns | clean, error 0 |
| trim_check, ff_hot, -12 Ohm (code 105) | PWL, 14 | 0 of 558 | 0.48 ns | clean, density 0.5 |

The trim_check rows are single macro runs made by hand with trim_check's own deck and code search,
one case a corner, not the whole five-case command. The longest step at ff_hot, 0.48 ns, is close to
the 0.5 ns limit, so another case at ff_hot could be refused rather than measured.

## Steps near the edge with OTA1 extracted

With OTA1's extracted netlist, C1 at 70 pF and OTA2's new common-mode loop, the whole-macro runs of
a CI run at commit 5502d1e were refused at early edges, before the counted clocks: 0.627 ns at
11.0 us (ss_cold, +3 Ohm), 0.607 and 0.606 ns at 17.0 and 20.0 us (ss_hot, -3 and 0 Ohm) and
0.518 ns at 15.5 us (tt, 0 Ohm). The untrimmed runs at ss_cold (+/-12 Ohm) were refused the same
way at 15.0 us, where INT_RST falls. trtol 14 leaves too little margin once the circuit changes,
because the step after a breakpoint is chosen by the truncation error of whatever moves at that
moment.

The clock now has corners of unchanged level every 0.4 ns for 2 ns after the end of each ramp.
Each corner is a breakpoint, so no step inside that window can be longer than 0.4 ns, whatever the
truncation error allows. The two ss_cold untrimmed runs then passed the check (density bench,
`runs/untrimmed.toml`, commit 29c9473, merged extracted OTA1) with 31,100 time points and 119,500
iterations each, against 22,700 and 103,000 before, which is 16% more iterations.

In the CI run of commit c2ea354, with bypass, the KLU solver and the 278 us run, none of the 16
density runs and 20 trim_check runs was refused by the edge-step check.

## With the logic as XSPICE primitives

The density bench, and with it trim_check's macro runs, now simulates pbx_ctrl as XSPICE
primitives (design note on the whole-macro run time). Its flops are event-driven and cannot settle
in the wrong state over a long step, which is why that view runs at trtol 30 where the transistor
logic needed 14. The comparator's StrongARM and SR latch are still transistors, and so is the logic
in the supply current's run (`transistor_logic = 1`), which keeps trtol 14. The edge-step check is
unchanged.

Fewer held corners were tried and dropped. ngspice cuts the step after a
breakpoint to a tenth of the gap to the next one and at most doubles it from one point to the next,
so corners h apart bound every step at about 0.55 h, and sets of two to four corners passed the
edge-step check. They still moved the integrator swings by 15 to 85 mV at tt (design note on the
whole-macro run time), so both views keep the five corners 0.4 ns apart. The trim_check case at
ss_cold (+12 Ohm, code 9) that flipped at trtol 30 has not been rerun with the XSPICE logic.
