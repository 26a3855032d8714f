# pbx_ctrl verification

`rtl/pbx_ctrl.sv` clocks the comparator, drives the choppers, holds both integrators in reset and
registers the bitstream. Four flops form the reset chain (two synchroniser stages and the
two-stage integrator hold), and one flop registers Q into BS on the falling edge. We check it three ways: a self-checking Icarus testbench around the real-number model, a power-up
reset test, and the kit's stock OpenROAD flow. `python3 -m panbrix.logic` and
`python3 -m panbrix.flow` run them, and they are the `logic` and `flow` benches of
`signoff/panbrix.toml`. Both run once, with no corner of their own, and work under `build/`.

## Reset sequence

INT_RST falls exactly on the fourth rising CLK edge after RST_N rises. The first two edges go
through the synchroniser, and the next two through the integrator hold. An edge counts when RST_N
is already high at it. With rising edges at 0.5, 1.5, 2.5 us and so on:

| RST_N rises at | first counted edge | INT_RST falls at |
| --- | --- | --- |
| 3.495 us | 3.5 us | 6.5 us |
| 34.505 us | 35.5 us | 38.5 us |

RST_N going low clears every flop at once, so INT_RST is asserted and BS goes to 0 without a clock
edge.

## Self-checking testbench

`tests/logic/pbx_ctrl_tb.sv` instantiates pbx_ctrl and `pbx_model` with its default parameters and
trim code 64, and runs 120 clocks at 1 MHz. Every check is made 1 ps after the event that
triggers it.

| check | made at |
| --- | --- |
| CMP_CLK equals CLK, and CHOP equals CLK and CHOP_EN | every change of CLK, CHOP_EN, CMP_CLK or CHOP |
| INT_RST equals a reference that counts rising edges after release | every CLK edge, every RST_N edge and every INT_RST change |
| INT_RST falls at the time in the table above | each release, 10 ns after the expected fall |
| BS equals the value Q had at the falling edge | every falling edge out of reset |
| BS is 0 | every falling edge in reset, and right after RST_N falls |
| BS does not move at the rising edge or after Q settles | every rising edge, and 250 ns after it |
| BS changes only at a falling edge | every change of BS out of reset |
| Q was 1 and 0 at ten falling edges or more | the end, because the BS checks need a live Q |

The run releases reset 5 ns before and 5 ns after a rising edge, asserts it in the high and the
low half of the clock and once for less than a clock, and turns CHOP_EN off and on in both halves.
It prints each failed check with its time, then `checks` and `failures`. The deliberate fault
`tests/faults/ctrl_bs_rising_edge.patch` moves the BS flop to the rising edge. Around the model,
applied to a copy of the RTL, that gave 189 failures out of 1150 checks, and the clean design
(`signoff sim signoff/panbrix.toml logic`) gave none out of 1151.

## Reset test

`tests/logic/pbx_ctrl_reset_tb.sv` starts pbx_ctrl with every flop unknown, as after power-up. CLK,
CHOP_EN and Q are driven from time 0, and RST_N is undriven for 1 ns and then held low. The four
outputs are sampled before the first clock edge, after two clocks in both clock phases, and two
clocks after release. `reset_x` counts the outputs that were X or Z at any sample. The test
`tests/test_logic.py` applies `tests/faults/ctrl_bs_no_reset.patch`, which drops the BS flop's
reset, and expects `reset_x = 1`.

## Flow

`flow/config.mk` takes the RTL through the stock flow on sky130hd with the constraints in
`flow/pbx_ctrl.sdc`. The flow repairs and times two corners, slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C), which lie outside the specification's supply and temperature range on both
sides. The clock is 1 MHz with 0.5 ns of uncertainty, and the SDC derates every cell and net delay
by 5% early and late. The hold margin is 0.1 ns. After the clock tree is built, the flow reads the
SDC again, repairs timing and legalises. Every legalisation keeps one site free beside each
conb_1 to avoid npc.2 errors.

| port | constraint |
| --- | --- |
| CLK | 1000 ns period |
| Q | 1 to 10 ns after the rising edge |
| CHOP_EN | 0 to 10 ns after the falling edge, and at most 50 ns to CHOP |
| RST_N | at most 20 ns to every flop, no hold check, since the release is synchronised |
| BS, INT_RST | 0 to 50 ns output delay from the rising edge |
| CMP_CLK | a generated clock, forwarded with no data check |
| every output | 50 fF load |

The bench reads the DRC and antenna counts from the detailed routing log and the worst slack of
each corner from a report that the flow writes after its final timing, then prints the worst of
the two corners. Any missing count, a corner with no timed path or a failed flow stops it with an
error. A note under `doc/notes/` explains why CHOP has no generated clock.

The figures below come from the flow bench in the clean-clone CI run of commit 7563b47, on the routed layout of this RTL and these constraints.

| figure | result |
| --- | --- |
| routing DRC plus antenna violations | 0 |
| worst setup slack | 19.82 ns (slow, RST_N to the synchroniser, against its 20 ns bound) |
| worst hold slack | 0.23 ns (fast, INT_RST output) |
| core area | 393 um^2 of cells, 26% of the core |
