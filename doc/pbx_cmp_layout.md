# Comparator layout

The comparator is drawn by `layout/pbx_cmp.tcl` directly in the kit's layers (diffusion, poly,
contacts, local interconnect and two metals), with the small drawing procedures at the end of
`layout/devices.tcl`. Devices share diffusion wherever they share a node, so every wire of the
decision path is a few microns long. `make layout` writes `build/layout/pbx_cmp.gds`, which is
built and never committed. The picture comes from `scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_cmp.gds -rd png=doc/pbx_cmp_layout.png

![Comparator layout](pbx_cmp_layout.png)

The StrongARM decides on a millivolt, so the cell is drawn as its own mirror image about the
middle, with the nets of each pair exchanged. The left half is the A side (XP, A, AI, SN, Q, INP)
and the right half the B side (XN, B, BI, RN, QB, INN). The script draws one half from the middle
outwards and calls the same procedure for the other half with x negated.

## Floorplan

| row, from the bottom | A side, from the middle outwards (the B side is its mirror image) |
| --- | --- |
| input channel | the INP and INN tracks between VSS shields, with a TAIL bar above and below |
| lower quad row | XN drain, the lower unit of XM2 (INN), TAIL, half of XMT, VSS, an lvt dummy, VSS |
| drain channel | the XP and XN tracks between VSS shields |
| upper quad row | TAIL (shared in the middle), the upper unit of XM1 (INP), XP, XM3, A, a poly dummy |
| hop channel | the gate contacts of the upper units, the A and B hops between VDD shields |
| precharge row | XMPXP, VDD, XM5, A, XMPA, VDD, then the CLK poly and the VDD rail with the n-well tap |
| latch PMOS row | XMQP2 and XMQP1 (VDD shared in the middle), XMSA1 and XMIA1 |
| latch NMOS row | XMQN2 and XMQN1 (VSS shared in the middle), XMSA2 and XMIA2 |

A p-tap guard ring on VSS surrounds the cell. In the upper quad row XM3 shares its XP diffusion
with the upper unit of XM1, and in the precharge row XM5 shares its A diffusion with XMPA and its
VDD diffusion with XMPXP. The precharge devices are 0.42 um wide and XM5 is 1 um wide, so the
diffusion steps down at least 0.25 um away from XM5's gate. XM3 and XM5 share one straight gate
line (B), and the A spine runs straight up from XM3 through XM5 and turns once to the gate of the
first buffer. The buffers and the SR latch sit above the StrongARM in the n-well of the precharge
row.

Every size of the schematic is kept. XM1 and XM2 (1/0.5 each) are drawn as two 0.5/0.5 units each
and XMT (1/0.15) as two 0.5/0.15 halves. LVS merges the parallel units into the schematic's
single devices.

## Matching

The four input units form a common-centroid quad over two rows. XM1 has its upper unit on the A
side and its lower unit on the B side, and XM2 the reverse, so both devices share one centroid in
the middle of the quad. Each row is its own mirror image with the nets exchanged, so the units of
XM1 and XM2 in one row are exact mirror images. The lower row ends in lvt dummies (0.5/0.5, every
terminal on VSS), and their gates run on past the ends of the upper row as its dummies.

Exact mirror symmetry cannot hold for a net that must cross the middle, because its mirror image
would occupy the same place. Four pairs cross it: the drains of the quad (XP, XN), its gates (INP,
INN), the cross-coupled gates (A, B) and the latch outputs (Q, QB). Each crossing runs on two
tracks at different heights. The decision path's three crossings lie between shields (VSS for the
quad, VDD for the hops), and whatever crosses the tracks reaches past both of them, so the two
nets of a pair differ only in the order of their tracks.

The input nets need the most care, because a coupling from a line that moves at the clock edge
reaches the comparator through the 160 kOhm source. CLK rises by the supply and TAIL falls by
about half a volt at the edge, so both are kept symmetric about the middle of the input tracks.
A second TAIL bar lies below the tracks as the mirror image of the first, and the gate contacts of
XMT sit level with the middle of the tracks. CLK reaches the precharge row on two metal2 risers
at the edges of the cell, so it never crosses a pair.

## Wiring

Contacts and short runs are on local interconnect, the crossing tracks, hops, shields and the VDD
rail on metal1, and three kinds of riser on metal2: INP and INN from the lower to the upper quad
row, XP and XN from the upper quad row to their precharge devices, and CLK at the edges. No
routing channel, riser column or shield procedure of the shared procedures is used.

In the extraction of commit 263ee4e the two nets of each pair differ as follows:

| pair | A side | B side |
| --- | --- | --- |
| XP, XN | 1.515 fF | 1.513 fF |
| A, B | 2.574 fF | 2.573 fF |
| INP, INN | 1.856 fF | 1.848 fF |
| AI, BI | 0.673 fF | 0.674 fF |
| SN, RN | 0.991 fF | 0.990 fF |
| Q, QB | 0.926 fF | 0.924 fF |
| CLK to INP, INN | 0.1579 fF | 0.1583 fF |
| TAIL to INP, INN | 0.1689 fF | 0.1688 fF |
| XP to INP, XN to INN | 0.1513 fF | 0.1511 fF |

INP has 0.009 fF more to VSS than INN, which moves nothing at the edge. The latch crossing has no
shields, so Q couples 0.035 fF more to VSS and QB 0.035 fF more to VDD. That acts only after the
decision, on nodes that carry 22 fF of load each.

The wiring capacitance of the decision nodes, summed over every extracted coupling of the net:

| net | commit 954da3d (rows and channels) | commit 263ee4e (compact) |
| --- | --- | --- |
| XP | 22.67 fF | 1.52 fF |
| XN | 22.65 fF | 1.51 fF |
| A | 21.54 fF | 2.57 fF |
| B | 21.53 fF | 2.57 fF |

## Size

| width | height | area |
| --- | --- | --- |
| 8.05 um | 14.52 um | 117 um^2 |

The layout it replaces was 128.59 um by 52.63 um (6,768 um^2).

## Checks

The comparator's own configuration (`signoff/pbx_cmp.toml`, kind analog) runs the cmp bench on
the comparator alone: 20 alternating decisions at plus and minus 1 mV fed through 160 kOhm, two
50 uV ramps for the hysteresis, the CLK to Q delay on a 1 mV input and the supply current. The
delay limit is 2.5 ns, inside the 10 ns that the excess loop delay budget gives the comparator and
latch, because the macro's benches need a decision within about a nanosecond of the edge. The
current limit is the 3 uA of the block budget. `signoff run -j 2 signoff/pbx_cmp.toml` at commit
263ee4e ends SIGNOFF PASS with DRC (Magic and KLayout), LVS and the four rows. The extracted
figures come from that run, the schematic ones from `signoff sim signoff/pbx_cmp.toml cmp --corner
tt,ss_cold,ff_hot --schematic` at the same commit.

| row | corner | extracted | schematic | limit |
| --- | --- | --- | --- | --- |
| wrong decisions of 20 | tt | 0 | 0 | at most 0 |
| wrong decisions of 20 | ss_cold | 0 | 0 | at most 0 |
| wrong decisions of 20 | ff_hot | 0 | 0 | at most 0 |
| hysteresis | tt | 50 uV | 50 uV | at most 500 uV |
| hysteresis | ss_cold | 50 uV | 50 uV | at most 500 uV |
| hysteresis | ff_hot | 50 uV | 50 uV | at most 500 uV |
| delay | tt | 1.24 ns | 0.93 ns | at most 2.5 ns |
| delay | ss_cold | 2.03 ns | 1.46 ns | at most 2.5 ns |
| delay | ff_hot | 0.94 ns | 0.71 ns | at most 2.5 ns |
| supply current | tt | 0.10 uA | 0.09 uA | at most 3 uA |
| supply current | ss_cold | 0.09 uA | 0.08 uA | at most 3 uA |
| supply current | ff_hot | 0.23 uA | 0.20 uA | at most 3 uA |

A hysteresis of 50 uV is one ramp step, so none that the ramps resolve. The threshold (the mean of
the two ramps) reads -50, 0 and -50 uV at tt, ss_cold and ff_hot on the extraction, against 0 on
the schematic. The delay is 1.3 to 1.4 times the schematic's at every corner.

## Extracted netlist

Magic's netlist has one device a finger and the schematic's net names in lower case (xp, a, ai,
sn, qs, tail), with the ports in upper case. `make build/merged/pbx_cmp.spice` writes the merged
netlist for the macro's benches, where the two halves of XMT and the two units of XM1 and of XM2
each become one device with nf = 2 and the shorted dummies are left out.

## Not done

- Antenna rules are not run by the sign-off tool.
- The mismatch of the input pair is not simulated on the layout. The macro's comparator offset
  under mismatch is a matter of the 1/0.5 input devices, which the layout keeps.
