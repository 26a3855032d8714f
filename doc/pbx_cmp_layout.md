# Comparator layout

The comparator is drawn by `layout/pbx_cmp.tcl` from the PDK's Magic device generators, with the
procedures that every block's script shares (`layout/devices.tcl`). `make layout` writes
`build/layout/pbx_cmp.gds`, which is built and never committed. The picture comes from
`scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_cmp.gds -rd png=doc/pbx_cmp_layout.png

![Comparator layout](pbx_cmp_layout.png)

The StrongARM decides on a millivolt, so every net of the B side (XN, B, BI, RN, QB, BS, INN) is
drawn as the mirror image of its A side twin (XP, A, AI, SN, Q, QS, INP). The script draws the A side of each row and the procedure `mirror` places the same
generator cells flipped about the middle, with the same wiring mirrored and the nets of each
pair exchanged.

## Floorplan

| row, from the bottom | A side, from the outside in | middle |
| --- | --- | --- |
| lower | XMQN2, XMQN1, XMQP2, XMQP1 (latch), XMSA2, XMSA1 (second buffer), half of XMT, a dummy, the lower A unit of XM1 | riser gap |
| middle | a dummy and the upper B unit of XM2 | riser gap |
| upper | XMIA2, XMIA1 (first buffer), XMPA, XMPXP (precharge), XM5, XM3 | riser gap |

The B side of each row is the mirror image. XM1 and XM2 (1/0.5 each) are drawn as two 0.5/0.5
units each. The lower row holds an XM1 unit left of the gap and an XM2 unit right of it, and the
middle row the reverse, directly above, so the four units form a cross-coupled quad and both
devices share one centroid. Each row of the quad ends in a dummy on VSS. XMT (1/0.15) is drawn as
two 0.5/0.15 halves, one on each side. LVS merges the parallel units into the schematic's single
devices, and the schematic keeps every size.

## Wiring

Each row has its own channel of metal2 tracks, as in OTA1, and every pair (XP/XN, A/B, INP/INN,
AI/BI, SN/RN, Q/QB, QS/BS) sits between two VSS shields. The nets that join two rows (XP, XN, AI,
BI, INP, INN, TAIL) do not use the risers at the right edge, which would lengthen one side only.
They climb instead in the gap in the middle of the rows, on risers placed symmetrically about the
centre line with a VSS shield riser between every two of them, in this order:

    AI  VSS  XP  VSS  INP  VSS  TAIL  VSS  INN  VSS  XN  VSS  BI

Within a channel each row's nets carry a suffix (XP.u, XP.c) so that the shared procedures treat
them as separate nets, and the risers join them. Two details keep the two tracks of a pair alike
(procedure `match_pairs`):

- The second net's track is the mirror image of the first, including the 1.6 um by which the first
  track of every net is lengthened for its label.
- The stubs of the lower track are carried up to the height of the upper track, so both nets have
  stubs of the same length beside the same neighbours.

The supply and clock tracks run on to the right edge, so each row also has stacks for CLK, VDD and
VSS at its left end, which make them pass under both sides alike.

In the extracted netlist the two nets of each pair on the decision path differ by less than
0.02 fF in total capacitance:

| pair | A side | B side |
| --- | --- | --- |
| XP, XN | 22.67 fF | 22.65 fF |
| A, B | 21.54 fF | 21.53 fF |
| INP, INN | 14.40 fF | 14.40 fF |
| Q, QB | 33.79 fF | 33.82 fF |

Single couplings on the latch side differ by up to 0.2 fF (CLK to Q and to QB), which acts only
after the decision.

## Size

| width | height | area |
| --- | --- | --- |
| 128.59 um | 52.63 um | 6,768 um^2 |

## Checks

The comparator's own configuration (`signoff/pbx_cmp.toml`, kind analog) runs the cmp bench of the
macro on the comparator alone: 20 alternating decisions at plus and minus 1 mV fed through
160 kOhm, two 50 uV ramps for the hysteresis, the CLK to Q delay on a 1 mV input and the supply
current. The delay limit is the 10 ns that the excess loop delay budget gives the comparator and
latch, and the current limit the 3 uA of the block budget. `signoff run -j 2
signoff/pbx_cmp.toml` ends SIGNOFF PASS with DRC (Magic and KLayout), LVS and the four rows. The
extracted figures come from that run, the schematic ones from `signoff sim signoff/pbx_cmp.toml
cmp --corner tt,ss_cold,ff_hot --schematic`, both at commit f280bef.

| row | corner | extracted | schematic | limit |
| --- | --- | --- | --- | --- |
| wrong decisions of 20 | tt | 0 | 0 | at most 0 |
| wrong decisions of 20 | ss_cold | 0 | 0 | at most 0 |
| wrong decisions of 20 | ff_hot | 0 | 0 | at most 0 |
| hysteresis | tt | 50 uV | 50 uV | at most 500 uV |
| hysteresis | ss_cold | 50 uV | 50 uV | at most 500 uV |
| hysteresis | ff_hot | 50 uV | 50 uV | at most 500 uV |
| delay | tt | 5.32 ns | 0.93 ns | at most 10 ns |
| delay | ss_cold | 8.73 ns | 1.46 ns | at most 10 ns |
| delay | ff_hot | 3.80 ns | 0.71 ns | at most 10 ns |
| supply current | tt | 0.41 uA | 0.09 uA | at most 3 uA |
| supply current | ss_cold | 0.37 uA | 0.08 uA | at most 3 uA |
| supply current | ff_hot | 0.57 uA | 0.20 uA | at most 3 uA |

A hysteresis of 50 uV is one ramp step, so none that the ramps resolve. The threshold (the mean of
the two ramps) reads 200, 150 and 250 uV at tt, ss_cold and ff_hot on the extraction, against 0 on
the schematic, which is what is left of the layout's asymmetry.

The delay is five to six times the schematic's, because every node of the decision path now
carries 14 to 27 fF of wiring against the 2 fF that the schematic estimated for A and B. The schematic's
sizes are kept, and the ss_cold corner keeps 1.3 ns of the budget. The extra supply current is
the same wiring charged and discharged once a clock.

## Extracted netlist

Magic's netlist has one device a finger and the schematic's net names in lower case (xp, a, ai,
sn, qs, tail), with the ports in upper case. `make build/merged/pbx_cmp.spice` writes the merged
netlist for the macro's benches, where the two halves of XMT and the two units of XM1 and of XM2
each become one device with nf = 2.

## Not done

- Antenna rules are not run by the sign-off tool.
- The mismatch of the input pair is not simulated on the layout. The macro's comparator offset
  under mismatch is a matter of the 1/0.5 input devices, which the layout keeps.
