# OTA1 layout

OTA1 is drawn with its choppers, CMFB, bias branch and IB filter by one Magic script,
`layout/pbx_ota1.tcl`. It places the PDK's own device generators in rows and wires them with
straight metal. `make layout` writes `build/layout/pbx_ota1.gds`, which is built and never
committed. The picture `doc/pbx_ota1_layout.png` comes from `scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_ota1.gds -rd png=doc/pbx_ota1_layout.png

![OTA1 layout](pbx_ota1_layout.png)

## Floorplan

The rows, from the bottom:

| row | contents |
| --- | --- |
| input pair, two rows | XM1 and XM2 as sixteen units of 20 fingers (8/0.5 each), ABBAABBA over BAABBAAB, so both sides share one centroid; a 2-finger dummy at each end of each row |
| cascodes | XMC1 and XMC2 as two 10-finger units each in ABBA order, and XMNCR |
| NMOS sinks | XMNT (49 fingers), XMNL1 and XMNL2 interdigitated in one 8-finger device, XMNK1 and XMNK2 as 5 um units in ABBA order |
| NMOS switches and bias | input and output chopper NMOS, CMFB tails, bias NMOS, the filter bypass XMFB and the phase-driver NMOS |
| CMFB, resistors, bias PMOS | the four CMFB sense devices, XRA, XRB, XRF, the filter capacitor XMCF and the bias and driver PMOS |
| PMOS | input and output chopper PMOS, XMPF1 and XMPF2 interdigitated in one 16-finger device, XMPC1 and XMPC2 in one 12-finger device, XMPK1 and XMPK2 as 2-finger units in ABBA order |

The input pair, its cascodes and XMNCR sit in one p-well isolated by deep n-well, with tail as the
p-well. Each CMFB sense device has its bulk on its own source, so each one gets its own isolated
p-well. This is why the CMFB pairs are placed in mirror order (A1 A2 B2 B1) rather than
interdigitated finger by finger. Every n-well ring of a deep n-well is tied to VDD, and the whole
core sits in a p-tap guard ring on VSS.

In an interdigitated pair the two devices share the gate and the source strips, and the drain
strips alternate between them. For example, XMPF's 16 fingers have eight drain strips, and every
other one goes to f1.

## Wiring

Every device keeps the guard ring that the generator draws, which is its bulk contact. On each
device the strips of one net are joined on metal2 at their own height and carried to a via stack
beside the device. A metal3 stub climbs from every stack to the channel above the row, and each
channel holds one metal2 track a net. Nets that are used in more than one channel also get a metal3
riser to the right of the rows. Each port is labelled on metal2 at the left end of its first track.

## Size

| width | height | area |
| --- | --- | --- |
| 236.93 um | 188.95 um | 44,768 um^2 |

The area is mostly wiring channels, because every row has a track for each of its nets.

## Checks

OTA1 has its own sign-off configuration of kind analog. Its rows are on the ota1_op bench (OTA1
alone, fed from a bridge at 0 Ohm and a 5 uA sink on IB, with resistive feedback for its operating
point). Its layout fault leaves out the gate via of one XM1 unit, which LVS catches.

| bench | corner | figure | extracted | schematic | limit |
| --- | --- | --- | --- | --- | --- |
| ota1_op | tt | output common-mode error | 4.31 mV | 4.37 mV | at most 20 mV |
| ota1_op | ss_cold | output common-mode error | 0.52 mV | 7.53 mV | at most 20 mV |
| ota1_op | ff_hot | output common-mode error | 7.26 mV | 1.09 mV | at most 20 mV |
| ota1_op | tt | supply current | 163.9 uA | 164.0 uA | at most 180 uA |
| ota1_op | ss_cold | supply current | 161.3 uA | 162.2 uA | at most 180 uA |
| ota1_op | ff_hot | supply current | 166.9 uA | 166.1 uA | at most 180 uA |

With the extracted OTA1 in the macro's benches (the other blocks stay schematic):

| bench | corner | phase margin | crossover | mid-band loop gain | input capacitance | CMFB phase margin |
| --- | --- | --- | --- | --- | --- | --- |
| ota1_loop | tt | 83.5 deg | 24.1 MHz | 2.85 | 4.24 pF | 94.1 deg |
| ota1_loop | ss_cold | 86.1 deg | 19.9 MHz | 2.43 | 4.17 pF | 93.7 deg |
| ota1_loop | ss_hot | 87.4 deg | 19.9 MHz | 2.42 | 4.13 pF | 93.7 deg |
| ota1_loop | ff_hot | 79.7 deg | 29.3 MHz | 3.38 | 4.27 pF | 94.6 deg |
| ota1_loop, schematic OTA1 | tt | 91.0 deg | 27.3 MHz | 2.86 | 3.77 pF | 94.2 deg |

The noise bench at ss_hot gives 7.66 nV/rtHz with the extracted OTA1 (the specification's limit is
14 nV/rtHz). Extraction adds 5.6 pF of wiring capacitance in all, and the 0.47 pF more at OTA1's
input costs about 7 degrees of margin at tt. We have not found out why the output common-mode error
moves by up to 7 mV between schematic and extraction at ss_cold and ff_hot.

## Extracted netlist and the input offset

The extracted netlist is flat and its devices are renumbered, one device a finger. XM1 becomes 160
devices with gate g1 between d1 and tail (for example `X2 d1 g1 tail tail`), and the numbers follow
Magic's extraction order, so they can change whenever the layout changes. A whole-macro run with
548 transistors in OTA1 alone was several times slower than with the schematic, so the build
merges the fingers again. `make build` runs `signoff extract` and then `panbrix/merge.py`, which
writes every group of fingers with the same model, size, gate, bulk and channel nets as one device
with nf fingers, and keeps every parasitic capacitor. That netlist, `build/ota1/pbx_ota1.spice`, is
what the macro's configuration simulates. On the ota1_loop bench at tt it gives 83.6 degrees of
phase margin and 4.26 pF of input capacitance, against 83.5 degrees and 4.24 pF with Magic's own
netlist (both extracted).

The density bench applies the specification's 2 mV input offset by raising delvto on every finger
of XM1. It looks the fingers up with `panbrix/fingers.py` in the netlist of its own run, so the
same deck works on the schematic, on Magic's netlist and on the merged one, and a netlist without
XM1 stops the run with an error.

## Not done

- The ad, as, pd and ps values in the schematic are still the estimates of the first cut. The
  extracted netlist carries the drawn ones.
- Antenna rules are not run by the sign-off tool.
