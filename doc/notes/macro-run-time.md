# Whole-macro transient over its run-time budget

## What failed

A 310 us whole-macro density run took 6 to 7 CPU-minutes at tt alone and about 8 with several runs
at once, against a budget of 4 CPU-minutes (density bench, schematic). With reltol 1e-4 it had not
finished after 16 CPU-minutes.

## Cause

The macro has 2340 circuit equations, most of them internal nodes of the kit's MOS models and of
about 70 res_xhigh_po instances, whose body is a voltage-dependent behavioural resistor. Loading
the devices takes about 75% of the CPU time, so the cost is the number of Newton iterations.

We profiled 80 us runs at tt with `rusage all` and with every time point written out. A clocked
period took about 80 accepted time points and 400 iterations, and 52 of those points fell in the
3 ns after the two clock edges, where the comparator decides, the flops switch and the choppers
and the DAC move. The 100 ns maximum step only set about 9 points a period. These levers did not
help:

| change (80 us at tt, PULSE clock) | time points | rejected | iterations |
| --- | --- | --- | --- |
| as before (trtol 7, 100 ns maximum step) | 5973 | 996 | 25193 |
| no junction areas on the logic cells | 6013 | 1136 | 25299 |
| 1 us maximum step | 5562 | 992 | 25166 |
| itl4=30 | 5973 | 996 | 25193 |
| xmu=0.5 | 6229 | 1160 | 26215 |

The rejected points are truncation-error rejections, since allowing more Newton iterations a point
changed nothing. After an edge the step grows by at most a factor of two a point, and trtol sets
how soon the truncation error lets it grow:

| change (80 us at tt, PWL clock, 250 ns maximum step) | time points | rejected | iterations | longest step within 2 ns of an edge |
| --- | --- | --- | --- | --- |
| trtol 7 (100 ns maximum step) | 6432 | 1081 | 26646 | 0.36 ns |
| trtol 14 | 4333 | 478 | 19176 | 0.32 ns |
| trtol 20 | 3865 | 312 | 17838 | 0.55 ns |
| trtol 30 | 3370 | 153 | 15990 | 0.49 ns |

The PWL clock takes about 6% more iterations than the PULSE clock, because it no longer skips the
breakpoints that the PULSE source lost (see the design note on latch flips).

trtol 30 was too far. In a full trim_check macro run at ss_cold (+12 Ohm, code 9) the bitstream flop
changed state 2.5 ns after a rising edge, where the steps had grown to 0.6 ns, and the run was
refused. At tt and 0 Ohm its bit pattern drifted away from the tight run's after a few clocks, and
both swings came out about 90 mV higher.

## Fix

The density testbench runs with trtol 14 and a 250 ns maximum step, and the density measurement
refuses a run with a step over 0.5 ns within 2 ns of a clock edge. The clock starts at 11 us and
RST_N is released at 12.5 us, once pbx_bias has settled (the startup testbench gives 10.1 us to
1% at ss_cold), so the run ends at 290 us with 279 clocked periods instead of 290. The saved nodes
were already the nine that the measurement needs.

| run (density bench, schematic, 290 us) | time points | rejected | iterations | CPU time |
| --- | --- | --- | --- | --- |
| tt, 0 Ohm, trtol 7 | 27834 | 4859 | 115602 | 664 s |
| tt, -3 Ohm, trtol 14 | 19543 | 2119 | 84830 | 534 s |
| tt, 0 Ohm, trtol 14 | 19540 | 2166 | 84523 | 481 s |
| tt, +3 Ohm, trtol 14 | 19555 | 2154 | 85294 | 505 s |

These CPU times were taken with five to nine other ngspice runs on the 8-core machine, at 5.7 to
6.3 ms an iteration. The earlier 6 to 7 CPU-minutes alone, for an estimated 117000 iterations (400
a period over 290 periods), suggest about 3.3 ms an iteration alone, which would put a trtol 14 run
alone at about 4.6 CPU-minutes, still above the budget. No run could be made alone on this
machine. The rest of the cost is in the devices themselves, and the behavioural res_xhigh_po
bodies are the next lever.

## Check against a tight run

A change made for speed is accepted when every case is within one bit (1/256) of its tight run
(reltol 1e-4, trtol 7, a 100 ns maximum step, no bypass), each integrator's swing is within 10 mV
of it, and the ones-density does not move the same way in all three dR cases at a corner. A
ones-density over 256 clocks moves by a bit, and a peak swing by a few mV, with any numerical
change, because the bit pattern drifts. The checks below were first judged against 0.002 and
5 mV, which even the unchanged deck misses, and are given here against the bar above.

The figures of the three tt cases are compared with runs of the same deck at reltol 1e-4 (trtol 7,
100 ns maximum step). One bit of 256 is 0.0039.

| case | ones-density | first integrator (mV) | second integrator (mV) | iterations at reltol 1e-4 |
| --- | --- | --- | --- | --- |
| -3 Ohm | 0.42188 against 0.42188 | 146.3 against 144.8 | 104.0 against 103.5 | 282392 |
| 0 Ohm | 0.5 against 0.5 | 108.2 against 109.7 | 86.6 against 89.7 | 278853 |
| +3 Ohm | 0.57812 against 0.57422 | 132.3 against 132.4 | 103.0 against 100.3 | 274699 |

The same three cases at the default trtol of 7 (250 ns maximum step) did no better:

| case | ones-density | first integrator (mV) | second integrator (mV) | iterations at trtol 7 |
| --- | --- | --- | --- | --- |
| -3 Ohm | 0.42578 | 142.1 | 104.1 | 117713 |
| 0 Ohm | 0.5 | 106.2 | 86.7 | 115602 |
| +3 Ohm | 0.57812 | 141.9 | 116.8 | 117194 |

At trtol 14 both swings stay within 3.2 mV of the tight runs. The ones-density agrees exactly at
-3 and 0 Ohm and is one bit higher at +3 Ohm, which meets the bar. At trtol 7 the ones-density is
one bit off at both -3 and +3 Ohm and the second integrator is 16.4 mV off at +3 Ohm, which misses
it. The swing is the peak over the bit pattern, and the
pattern of a run drifts with any change of the time points, so on these three cases trtol 14 is no
less accurate than trtol 7. The tight runs took 274699 to 282392 iterations, 28 to 29 CPU-minutes
each under the same load. The trtol 7 runs and the 0 Ohm trtol 14 run were made by hand from the
signoff decks of those cases with only trtol changed, so only the testbench's comments differ from
the committed one.

## With OTA1 extracted

Magic's netlist of OTA1 has one device a finger, 548 in all, and a density run at tt with it had
passed 19 CPU-minutes without finishing when it was stopped. The build now merges the fingers of
each transistor into one multi-finger device (`panbrix/merge.py`), which brings OTA1 back to 62
devices with all 433 parasitic capacitors. The held clock corners of the design note on latch
flips add about 16% to the iterations. In the CI run of commit 29c9473 the tt runs took 29,200 to
29,350 time points, 115,000 to 116,300 iterations and 824 to 835 CPU-seconds, with eight runs at
once on 8 cores.

## Fewer behavioural resistors, bypass and a shorter run

A tt run at 0 Ohm of the density bench at commit c18391d, made with `signoff sim signoff/panbrix.toml
density --corner tt --samples 0 --at dr=0` while the machine was otherwise almost idle, took 29,331
time points, 116,301 iterations and 859 CPU-seconds, 7.4 ms an iteration. Running alone is therefore
no faster than running eight at once (835 s in the CI run of commit 29c9473).

We then profiled 45 us of the same deck (the supply ramp, reset and 34 clocked periods), made by
hand from that run's deck with only the named change. Four to six of them ran at once, so their
CPU times scatter by about 15% between identical runs, while their iteration counts repeat
exactly.

| change (45 us at tt, 0 Ohm) | iterations | CPU time |
| --- | --- | --- |
| none, 78 res_xhigh_po instances | 14,528 | 108.5 s |
| every res_xhigh_po replaced by a linear resistor of its value (diagnostic only) | 14,463 | 48.6 s |
| the same, with bypass=1 | 14,314 | 44.4 s |
| OTA2's R_Z2 and degeneration and the VCM divider in res_high_po, the trim ladders one resistor a leg (33 res_xhigh_po) | 14,585 | 82.5 s |
| the same, with bypass=1 | 14,579 | 69.0 s |
| with the current-mode trim ladder (21 res_xhigh_po) and bypass=1 | 14,484 | 64.3 to 75.0 s |
| the same on the KLU solver, against the same deck on the default solver at the same time | 14,554 against 14,484 | 86.3 against 107.3 s |
| KLU, and the logic's RST_N, CHOP_EN and Q inputs unbuffered (18 transistors fewer), run just after | 14,366 | 73.8 s |
| no held clock corners | 12,411 | 88.0 s |
| trtol 20 | 13,898 | 71.0 s |
| 1 us maximum step | 14,770 | 74.5 s |

The behavioural res_xhigh_po bodies were more than half of the CPU time: each instance costs about
as much as 40 MOS devices, in the evaluation of its voltage-dependent expression. The held clock
corners cost about 15% of the iterations, but they are what keeps every latch decision out of a
long step (design note on latch flips). trtol and the maximum step moved little, and a lower
abstol and chgtol (not in the table) moved nothing.

The changes made:

- R_Z2 and OTA2's degeneration, and pbx_bias's VCM divider, are res_high_po, which the kit models as a
  plain resistor. The specification asks for res_xhigh_po only in the two DACs. This also removed the
  false solutions of the design note on OTA2's outputs above the supply.
- The two trim ladders have one resistor a leg, 28 in place of 46. A current-mode ladder of 16 was
  tried and withdrawn after a false solution inside it (design note on the current-mode trim
  ladder). With the feedback DAC's two and OTA1's three, 33 instances are left.
- bypass=1, which skips devices whose terminals have not moved, mostly the logic cells between edges.
- Four settling clocks after INT_RST falls instead of sixteen, so the run ends at 278 us.
- The KLU solver, which took a fifth less CPU time on the same iterations. KLU breaks `.noise`, so
  only the density testbench uses it.
- Only the logic's clock input is buffered. RST_N, CHOP_EN and Q go straight to their cells, which
  takes 18 transistors out of every macro run.

At commit f13f984 (OTA2 and the divider in res_high_po, the two-ladder trim with one resistor a leg,
bypass and the 278 us run), five tt runs at 0 Ohm with and without mismatch took 111,152 to 120,076
iterations and 583 to 638 CPU-seconds each, five at once (`signoff sim signoff/panbrix.toml density
--corner tt --at dr=0`).

The whole run at tt and 0 Ohm with the current-mode ladder, at commit abb0553 (`signoff sim
signoff/panbrix.toml density --corner tt --samples 0 --at dr=0`, schematic with OTA1 extracted), alone
on the machine, took 28,045 time points (1,072 rejected), 110,716 iterations and 322.8
CPU-seconds, 2.9 ms an iteration. That is 2.7 times faster than the 859 s at the start of this
round, and still 35% over the budget of 240 CPU-seconds.

## Load

The CPU time of one run depends on how many run at once. The same tt runs at 0 Ohm took 2.9 ms an
iteration alone, about 5.3 ms with five others, and 11.8 ms with about 25 ngspice processes on the
8 cores (the runs of the next section, made while a CI run's trim_check had twenty macro runs
going). Each ngspice then loses its caches at every switch, so oversubscribing the machine costs
CPU time as well as wall time. trim_check therefore runs its five cases on a quarter of the cores
(two at once on 8 cores), because signoff runs its four corners at once.

## Check against a tight run with the final settings

The three tt cases were run with the testbench's settings (trtol 14, bypass, KLU, 250 ns maximum
step) and with reltol 1e-4, trtol 7 and a 100 ns maximum step on the default solver. Both sets were
made by hand from the deck of commit f13f984 (the logic with every input buffered) with the
current-mode trim ladder swapped in, so they simulate the same netlist. One bit of 256 is 0.0039.

| case | ones-density | first integrator (mV) | second integrator (mV) | iterations at reltol 1e-4 |
| --- | --- | --- | --- | --- |
| -3 Ohm | 0.42578 against 0.42578 | 94.6 against 93.9 | 52.7 against 52.0 | 289,930 |
| 0 Ohm | 0.5 against 0.50391 | 101.4 against 103.5 | 50.8 against 56.3 | 287,707 |
| +3 Ohm | 0.57812 against 0.57812 | 94.4 against 94.0 | 57.7 against 55.2 | 288,752 |

At -3 and +3 Ohm the ones-density agrees exactly and both swings agree within 2.5 mV. At 0 Ohm one
decision of 256 comes out the other way and the second integrator's peak differs by 5.5 mV, which
meets the bar.
The tight runs took 1,839 to 1,886 CPU-seconds each with about ten runs at once.

## Check against a tight run with the two trim ladders

The check above used the current-mode trim ladder that was later withdrawn. With the final
circuit, the three tt cases of the CI run of commit 7563b47 were rerun by hand from their own
decks with reltol 1e-4, trtol 7 and a 100 ns maximum step on the default solver, and measured by
the same density script.

| case | ones-density | first integrator (mV) | second integrator (mV) | iterations at reltol 1e-4 |
| --- | --- | --- | --- | --- |
| -3 Ohm | 0.42969 against 0.42578 | 94.5 against 93.7 | 54.2 against 51.2 | 285,930 |
| 0 Ohm | 0.50391 against 0.50391 | 105.9 against 99.7 | 57.3 against 48.8 | 287,903 |
| +3 Ohm | 0.57812 against 0.57812 | 94.0 against 92.5 | 53.9 against 56.3 | 285,939 |

At 0 and +3 Ohm the ones-density agrees exactly, and at -3 Ohm one decision of 256 differs. The
swings agree within 3 mV at -3 and +3 Ohm and within 8.5 mV at 0 Ohm, where the peaks come from
bit patterns that have drifted apart. That meets the bar, and every row keeps a margin of at least
0.025 in ones-density and 290 mV in swing at tt. The tight runs took 1,464 to 1,473 CPU-seconds each, three at once.

## Attempts on the budget

| attempt | commit | what changed | tt run at 0 Ohm |
| --- | --- | --- | --- |
| 1 | 29c9473 | trtol 14, a PWL clock with held corners, reset released at 12.5 us, 290 us, OTA1's fingers merged | 116,301 iterations, 835 CPU-s with eight at once (859 s nearly alone at c18391d) |
| 2 | f13f984 | res_high_po for OTA2 and the VCM divider, bypass, four settling clocks, 278 us | 111,152 iterations, 584 CPU-s with five at once |
| 3 | abb0553 | the current-mode trim ladder, KLU, unbuffered logic inputs | 110,716 iterations, 323 CPU-s alone |
| 3, as kept | c2ea354 | the same with the two trim ladders back (33 res_xhigh_po), gmin-stepping start | 109,919 iterations, 428 CPU-s with eight at once |

The budget of 4 CPU-minutes a run is still missed. What is left is about 110,000 Newton
iterations, two thirds of them in the 3 ns after the clock edges, and 33 behavioural res_xhigh_po
that the specification requires in the two DACs and that OTA1's layout has. The whole CI run of
commit c2ea354 printed 39 minutes 12 seconds and 275 CPU-minutes, against 30 minutes and 200
CPU-minutes (the run of commit 96c77e6, with the current-mode ladder and without OTA1's own
configuration, printed 31 minutes 42 seconds and 220 CPU-minutes).

## With the model benches

The CI run of commit 7563b47 added the model bench (one macro run at each corner) and took the
trim search onto the model. It printed 48 minutes 38 seconds and 327.8 CPU-minutes for 40 macro
runs, and the run at tt and 0 Ohm took 377 CPU-seconds. For part of that run signoff had twelve
ngspice processes on the 8 cores, and the macro runs of that stretch took up to 790 CPU-seconds.
Nothing in the circuits changed, so the attempts above still stand as the record for the run
time of one macro run.

## The logic as XSPICE primitives

`make build` now also writes `build/ctrl/pbx_ctrl_xspice.spice`: the synthesized pbx_ctrl as one
XSPICE primitive a kit cell (d_dff for dfrtp_1 and dfrtn_1 with their clears and clock edges, d_and,
d_inverter, d_buffer for the clock input buffer and the four output buffers, d_pullup for conb_1),
with the delays of the kit's tt Liberty at each net's load and each input's transition, adc bridges
at half the corner's supply and dac bridges ramping rail to rail in the time that Liberty's 20-80%
transition takes over 60% of the swing (`panbrix/netlist.py --xspice`, Liberty read by
`panbrix/liberty.py`). The same file holds pbx_top_xspice, pbx_top with that view in place of
pbx_ctrl. The density bench uses it unless `transistor_logic = 1`, which the supply current row
sets; that run keeps trtol 14.

Two things made the first XSPICE runs slower than the transistor logic:

- ngspice sets trtol to 1 for any circuit with an XSPICE 'A' device ("Reducing trtol to 1 for
  xspice 'A' devices"), unless the control variable xtrtol says otherwise. The deck sets it.
- `.if` in a deck stops ngspice from dropping unused models, and the combined sky130 models leave
  89 parameters of unused capacitor and RDL models undefined at tt, ss and ff with the project's
  res and cap corners; the deck gives them placeholder values (none of them is defined by the kit
  at those corners, and no kit subcircuit uses those models).

Profile runs of 45 us (supply ramp, reset and 34 clocked periods) at tt and +3 Ohm, made by hand
from the signoff decks, three at once:

| run (45 us, tt, +3 Ohm) | iterations | accepted points | rejected | analysis time |
| --- | --- | --- | --- | --- |
| transistor logic, a813482 | 14,431 | 3,487 | 142 | 20.6 s and 27.1 s (two batches) |
| XSPICE, trtol forced to 1 | 28,984 | 7,426 | 1,453 | 26.5 s |
| XSPICE, trtol forced to 1, chgtol 1e-13 trtol 30 in .option | 20,284 | 5,234 | 589 | 19.9 s |
| XSPICE with every internal delay lumped into the output buffers | 28,837 | 7,426 | 1,461 | 34.5 s |
| XSPICE, xtrtol 14 | 16,271 | 4,340 | 236 | 19.9 s (against 27.1 s) |
| XSPICE, xtrtol 30, chgtol 1e-13 | 14,113 | 3,779 | 16 | 15.2 s (against 27.1 s) |

Lumping the internal delays moved nothing, so the internal digital events cost no time points.

Whole runs (`signoff sim signoff/panbrix.toml density --corner tt --samples 0 --at dr=3`, and the
run deck of commit a813482 rerun by hand), the three at the same time with other simulations on
the machine:

| run (278 us, tt, +3 Ohm) | iterations | accepted points | rejected | analysis time | density | int1 (mV) | int2 (mV) | idd (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a813482 (transistor logic, trtol 14) | 109,007 | 26,930 | 1,029 | 178.6 s | 0.57812 | 94.0 | 53.9 | 214.28 |
| XSPICE logic, xtrtol 30, chgtol 1e-13 | 106,130 | 29,046 | 114 | 109.8 s | 0.58203 | 95.0 | 57.5 | 208.94 |
| transistor logic, trtol 14, chgtol 1e-13 | 93,218 | 23,283 | 61 | 179.3 s | 0.58203 | 90.2 | 56.4 | 214.39 |

The XSPICE run costs 0.615 of the baseline's time, short of half. It takes as many
iterations as the baseline; each costs 1.03 ms against 1.64 ms. The transistor-logic run shows
that chgtol 1e-13 alone takes 14% of the iterations off, but its time did not fall with them.

The two views at tt and 0 Ohm, through signoff (`signoff sim signoff/panbrix.toml density --corner
tt --samples 0 --at dr=0`, both runs at once, commit 9f0cb89's deck): XSPICE 106,730 iterations,
29,216 points, 137.8 s, density 0.50391, int1 103.2 mV, int2 53.1 mV, idd 207.3 uA; transistors
93,693 iterations, 23,270 points, 195.2 s, density 0.50391, int1 103.3 mV, int2 54.5 mV, idd
212.6 uA. Every row of that case was met, the new ones_density_transistor_logic among them. The
+3 Ohm pair above agrees as well (0.58203 both, swings within 4.8 and 1.1 mV).


## Fewer held clock corners for the XSPICE logic

With the XSPICE logic nearly every time point of a clock follows a breakpoint. ngspice cuts the
step after a breakpoint to a tenth of the gap to the next one (or of the step before, if that is
shorter) and lets it at most double from one point to the next, so each breakpoint costs four to
five points. A clock has about 23 of them: the two ends of the clock's ramp and five held corners
at each edge, and the two ends of each output bridge's ramp (CMP_CLK and CHOP at both edges, BS
when it changes). Two breakpoints a few picoseconds apart cost more. The CHOP bridge starts its
ramp 3 ps before the held corner 0.9 ns after the rising edge, and the step after that corner
begins at a tenth of a picosecond, about ten extra points a clock.

Because the step grows at most twofold, corners h apart bound it at about 0.55 h whatever the
truncation error allows, so fewer corners can still keep the edge-step check (0.5 ns within 2 ns of
an edge). We tried several sets, each run deck made by hand from a signoff deck with only the clock
changed. The corners are given in ns after the start of each ramp (the ramp ends at 0.5 ns). The
references are the tight runs of the final deck below: 0.42578, 93.4 and 53.6 mV at -3 Ohm, and
0.57812, 92.0 and 57.4 mV at +3 Ohm.

| logic, case | corners after the rising edge | after the falling edge | iterations | points | density | int1 (mV) | int2 (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| XSPICE, +3 Ohm (kept) | 0.9, 1.3, 1.7, 2.1, 2.5 | the same | 106,130 | 29,046 | 0.58203 | 95.0 | 57.5 |
| XSPICE, +3 Ohm | 1.35, 2.2 | 1.35, 2.2 | 81,623 | 21,308 | 0.57422 | 117.6 | 73.2 |
| XSPICE, +3 Ohm | 1.35, 2.2 | 0.9 to 2.5 | 92,096 | 24,301 | 0.57422 | 116.4 | 71.7 |
| XSPICE, +3 Ohm | 0.9 to 2.5 | 1.35, 2.2 | 96,257 | 26,216 | 0.58203 | 95.3 | 56.6 |
| XSPICE, +3 Ohm | 1.1, 1.7, 2.3 | 1.1, 1.7, 2.3 | 91,147 | 24,430 | 0.57422 | 89.5 | 55.6 |
| XSPICE, +3 Ohm | 1.1, 1.7, 2.3 | 1.35, 2.2 | 85,583 | 22,682 | 0.57422 | 89.7 | 55.6 |
| XSPICE, +3 Ohm | 1.0, 1.4, 1.8, 2.3 | 1.35, 2.2 | 90,838 | 24,341 | 0.57812 | 90.7 | 55.7 |
| XSPICE, -3 Ohm (kept) | 0.9, 1.3, 1.7, 2.1, 2.5 | the same | 106,864 | 29,210 | 0.42969 | 93.5 | 50.5 |
| XSPICE, -3 Ohm | 1.0, 1.4, 1.8, 2.3 | 1.35, 2.2 | 90,908 | 24,384 | 0.42578 | 111.8 | 56.3 |
| transistors, -3 Ohm (kept) | 0.9, 1.3, 1.7, 2.1, 2.5 | the same | 93,288 | 23,240 | 0.42578 | 91.2 | 49.6 |
| transistors, -3 Ohm | 1.1, 1.7, 2.3 | 1.35, 2.2 | 82,937 | 19,295 | 0.42578 | 145.2 | 113.6 |
| transistors, -3 Ohm | 1.0, 1.4, 1.8, 2.3 | 1.35, 2.2 | 86,265 | 20,087 | 0.42578 | 174.9 | 125.5 |

Every run passed the edge-step check, and no ones-density moved by more than a bit, yet the
swings did. Corners 0.85 ns apart after the rising edge moved both swings by 15 to 25 mV. The set
with corners 0.4 to 0.5 ns apart after the rising edge and two after the falling edge met the bar
at +3 Ohm, took 14% of the iterations off, and was committed with a clock of its own for the
XSPICE view, but at -3 Ohm it put the first integrator's peak 18.4 mV above its tight run. With the
transistor logic, whose chopper and comparator edges carry no bridge breakpoints, the same corners
nearly doubled both swings. The density bench therefore keeps five corners 0.4 ns apart at both
edges for both views. A bound on the step is not enough here, because the swing also depends on
where the steps fall on the chopper and DAC edges, which only a tight run shows.

## Against half of a813482's CPU time

The design review, finding G3, asks for a density run at tt at half the CPU time of commit
a813482's, measured side by side. Each pair below ran at tt and +3 Ohm, started at the same
moment, with other simulations on the machine. CPU is the user time of the ngspice process
(`/usr/bin/time`), and iterations come from `rusage all`. The XSPICE runs are signoff decks of this
branch rerun by hand, and the baseline is the run deck of commit a813482 rerun by hand. The deck of
commit 5f727ed simulates what the final deck does (only comments differ).

| pair | a813482 | this branch | ratio |
| --- | --- | --- | --- |
| deck of 5f727ed, two at once | 243.0 s, 109,007 iterations | 127.9 s, 106,130 iterations | 0.526 |
| deck of 5f727ed, three at once with the next row | 196.7 s | 107.1 s | 0.545 |
| corners 1.1, 1.7, 2.3 and 1.35, 2.2 (rejected), three at once | 196.7 s | 83.1 s, 85,583 iterations | 0.423 |
| corners 1.0, 1.4, 1.8, 2.3 and 1.35, 2.2 (rejected), two at once | 174.6 s | 99.1 s, 90,838 iterations | 0.568 |
| the same, with a second XSPICE run after the first so that the baseline never ran alone | 135.7 s | 77.9 s | 0.574 |
| XSPICE logic at trtol 14 (commit 274ac3a, withdrawn), with a second XSPICE run after the first | 151.7 s | 94.5 s, 108,613 iterations | 0.623 |
| deck of 6415f73 (what the final deck simulates), with a second XSPICE run after the first | 162.9 s | 107.0 s, 106,130 iterations | 0.657 |

The baseline's own time moved from 135.7 to 243.0 s between pairs with the same 109,007
iterations, so only ratios within a pair mean anything. Within a pair an iteration of the XSPICE
logic costs 0.54 to 0.69 of the baseline's, and the final deck takes 0.97 of its iterations. The
final deck cost 0.526, 0.545 and 0.657 of the baseline's CPU time in its three pairs, so half is
not reached.

Two time-step options moved nothing on the deck with the thinned clock (tt, +3 Ohm): chgtol 1e-12
took 88,824 iterations and an xtrtol of 50 took 89,788, against 90,838. A minimum breakpoint
spacing of 20 or 50 ps (`minbreak`) gave exactly the same run. The iterations of the XSPICE run
are set by its breakpoints, and no longer by the truncation error.

What is left to try: an output bridge that puts one breakpoint on each edge instead of two (a fast
dac_bridge behind the buffer's own output resistance and the pin's load, about 4 of the 23
breakpoints a clock), and the 33 behavioural res_xhigh_po bodies, whose expression is evaluated at
every iteration and cannot be bypassed.

## Check against the tight runs

`make tight` at commit 6415f73 (`signoff run -j 3 runs/tight.toml`, then `python3 -m
panbrix.density compare build/signoff/tight/spec/density tight`) ran every case of the density
bench with the XSPICE logic twice: with the bench's own options (xtrtol 30 at that commit) and with
the tight ones (`tight = 1`). The tight runs took 241,754 to 259,210 iterations and 258 to 361 s of
analysis time each, three at once.

| case | ones-density, bench against tight | first integrator (mV) | second integrator (mV) | verdict |
| --- | --- | --- | --- | --- |
| tt, -3 Ohm | 0.42969 against 0.42578 | 93.5 against 93.4 | 50.5 against 53.6 | met |
| tt, 0 Ohm | 0.50391 against 0.50391 | 103.2 against 102.6 | 53.1 against 54.2 | met |
| tt, +3 Ohm | 0.58203 against 0.57812 | 95.0 against 92.0 | 57.5 against 57.4 | met |
| ss_cold, -3 Ohm | 0.41797 against 0.41797 | 64.5 against 65.3 | 35.4 against 36.2 | met |
| ss_cold, 0 Ohm | 0.50000 against 0.50000 | 63.1 against 61.8 | 32.5 against 31.8 | met |
| ss_cold, +3 Ohm | 0.58984 against 0.58984 | 63.2 against 64.6 | 36.1 against 37.1 | met |
| ff_hot, -3 Ohm | 0.43750 against 0.43750 | 187.8 against 169.9 | 126.2 against 101.8 | missed, both swings |
| ff_hot, 0 Ohm | 0.50391 against 0.50000 | 190.6 against 155.9 | 115.5 against 95.3 | missed, both swings |
| ff_hot, +3 Ohm | 0.56250 against 0.56641 | 179.7 against 165.5 | 118.1 against 104.8 | missed, both swings |

Every ones-density is within one bit of its tight run, and no corner moves the same way in all
three cases (tt moves +1, 0 and +1 bit, ff_hot 0, +1 and -1). At tt and ss_cold every swing is
within 3.1 mV, but at ff_hot both swings of every case came out 13 to 35 mV high. The same case at
ff_hot and 0 Ohm with xtrtol 14 took 109,213 iterations against 106,796 and read 166.7 and
100.2 mV, so commit 274ac3a ran the XSPICE logic at trtol 14. The tight runs do not depend on that
option, so only the bench's own runs were repeated against them (`runs/tight.toml` with
`tight = [0]`, `signoff run -j 2`, commit 274ac3a):

| case | ones-density, bench at trtol 14 against tight | first integrator (mV) | second integrator (mV) | iterations |
| --- | --- | --- | --- | --- |
| tt, -3 Ohm | 0.42578 against 0.42578 | 95.8 against 93.4 | 51.8 against 53.6 | 108,745 |
| tt, 0 Ohm | 0.50000 against 0.50391 | 99.5 against 102.6 | 50.4 against 54.2 | 108,948 |
| tt, +3 Ohm | 0.57812 against 0.57812 | 90.6 against 92.0 | 56.0 against 57.4 | 108,613 |
| ss_cold, -3 Ohm | 0.41797 against 0.41797 | 63.0 against 65.3 | 33.6 against 36.2 | 106,910 |
| ss_cold, 0 Ohm | 0.50000 against 0.50000 | 61.3 against 61.8 | 32.3 against 31.8 | 107,212 |
| ss_cold, +3 Ohm | 0.59375 against 0.58984 | 64.4 against 64.6 | 35.7 against 37.1 | 106,616 |
| ff_hot, -3 Ohm | 0.43750 against 0.43750 | 211.6 against 169.9 | 128.1 against 101.8 | 108,357 |
| ff_hot, 0 Ohm | 0.50391 against 0.50000 | 166.7 against 155.9 | 100.2 against 95.3 | 109,213 |
| ff_hot, +3 Ohm | 0.56250 against 0.56641 | 186.7 against 165.5 | 132.6 against 104.8 | 108,987 |

trtol 14 left ff_hot as far off (10.8 to 41.7 mV in the first integrator), so the deck went back to
trtol 30 (commit d775bbb, which simulates what commit 6415f73 does). The density bench therefore
meets the bar at tt and ss_cold and misses it at ff_hot, in the swings only. The cause at ff_hot
is not known. Neither trtol moves it, which leaves chgtol, bypass, reltol and the maximum step,
each of which the tight run sets differently. For comparison, the bench with the transistor logic
read 172.6 and 108.6 mV at ff_hot and -3 Ohm in the CI run of commit 7563b47, close to the XSPICE
tight run's 169.9 and 101.8 mV.

## The ff_hot swings against the tight runs

Each option in which the tight run differs from the bench was then tried alone on the bench's run
at ff_hot and -3 Ohm (the deck of commit d775bbb rerun by hand, one change each, four at once).
The bench read 187.8 and 126.2 mV there and its tight run 169.9 and 101.8 mV.

| change to the bench's run (ff_hot, -3 Ohm) | iterations | first integrator (mV) | second integrator (mV) | user CPU |
| --- | --- | --- | --- | --- |
| bypass off | 107,005 | 178.6 | 115.9 | 162.6 s |
| chgtol 1e-14 | 112,800 | 181.4 | 111.9 | 149.7 s |
| reltol 1e-4 | 128,093 | 182.2 | 123.0 | 166.5 s |
| 100 ns maximum step | 109,433 | 165.0 | 101.6 | 149.1 s |

The 100 ns step matched this case, so all nine cases were rerun with it against the same tight
runs. It did not hold up: at ff_hot and 0 Ohm the swings read 190.3 and 114.4 mV against 155.9
and 95.3 mV, at +3 Ohm 188.6 and 135.3 against 165.5 and 104.8 mV, and at ss_cold and 0 Ohm the
ones-density moved two bits (0.50781 against 0.50000), so the bench kept its 250 ns step. The
tight run itself moves less: at ff_hot and 0 Ohm a tight run with a 90 ns maximum step read
0.50000, 155.9 and 95.8 mV, and one with trtol 6 read 0.50391, 152.4 and 87.5 mV, against 0.50000,
155.9 and 95.3 mV at 100 ns and trtol 7.

So at ff_hot the bench's swings lie 13 to 35 mV above the tight runs' in every case, with the
ones-density within one bit. We have not found which combination of the tight options the swings
at ff_hot need. The bench reads high, so its swing rows are pessimistic there
(worst 190.6 mV against 400 mV), but the accuracy bar of 10 mV is missed at ff_hot and stays
listed as missed.

## The two logic views

`make logic-views` at commit 6415f73 (`signoff run -j 2 runs/logic_views.toml`, then `python3 -m
panbrix.density compare build/signoff/logic_views/spec/density transistor_logic`) ran the three tt
cases with both views. Its verdict was "agree".

| case | ones-density, XSPICE against transistors | first integrator (mV) | second integrator (mV) | idd (uA) | iterations |
| --- | --- | --- | --- | --- | --- |
| tt, -3 Ohm | 0.42969 against 0.42578 | 93.5 against 91.2 | 50.5 against 49.6 | 206.95 against 214.15 | 106,864 against 93,288 |
| tt, 0 Ohm | 0.50391 against 0.50391 | 103.2 against 103.3 | 53.1 against 54.5 | 207.32 against 212.64 | 106,730 against 93,693 |
| tt, +3 Ohm | 0.58203 against 0.58203 | 95.0 against 90.2 | 57.5 against 56.4 | 208.94 against 214.39 | 106,130 against 93,218 |

Both views meet the bar against each other: one bit at -3 Ohm, none elsewhere, and swings within
4.8 mV. The XSPICE view draws no current in the logic, so its idd is 5 to 7 uA lower, which is why
the supply current row keeps the transistor logic. The transistor view has no tight run of its
own in this round.

## With every block extracted

Drawing OTA2, the comparator, the bias, both DACs and C1 put their merged extractions into every
macro run. The density run at tt and +3 Ohm of commit 3febce8 (every block extracted) and of
commit 07948de (only OTA1 extracted), started at once and alone on the machine, took 101.6 and
99.2 s of user CPU time, 1.02 times the run before the blocks were drawn. The extracted macro has
1,332 equations against 1,158 and 12,633 non-zeroes against 9,025, which costs more a time point,
while the Newton iterations fell from 107,110 to 104,928. Run with four other macro runs on eight
cores, the same pairs scattered from 1.17 to 1.69, which is the machine's load and not the
circuit's.

Two earlier states of the extraction cost more and are gone. Magic's bars of the feedback DAC and
the trim ladders were 36 more behavioural xhigh_po instances, and the first drawn comparator
decided 4 to 9 ns after the edge, when the step had grown again. Merging each resistor's bars
into one resistor and redrawing the comparator compactly removed both (design notes on the DAC's
resistor bars and on the compact comparator layout). `panbrix/merge.py` also sums parallel
capacitors, which took the trim ladder's 942 capacitors down to 697.
