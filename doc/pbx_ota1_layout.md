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

A track runs beside its neighbours for up to 230 um, and a riser beside its neighbours for up to
190 um, which couples about 20 fF between two adjacent nets. The order of the tracks and risers is
therefore chosen for the choppers. The differential pairs of the signal path (g1/g2, INP/INN, d1/d2,
f1/f2, n1/n2 and o1/o2) come last, each pair between two VSS shields, and every other net stays
outside the shields in alphabetical order. For example, the channel above the NMOS switches reads,
from the bottom, CHOP, IB, OUTN, OUTP, RST, VSS, cha, chb and the bias nets, then VSS, g1, g2, VSS,
INP, INN, VSS, o1, o2, VSS. A shield track runs from the left end of its channel to the VSS riser,
and a shield riser runs from the guard ring to the top channel. The two nets of a pair then see
the same neighbours, so a phase or bias line couples alike to both. A line that couples to one gate
only puts the same charge on it at every CHOP edge, and the input chopper turns that into a DC
current, which is why the first layout had a chopped residual offset of about 0.1 Ohm (see the
note on the layout's chopper coupling).

## Size

| width | height | area |
| --- | --- | --- |
| 241.73 um | 205.75 um | 49,736 um^2 |

The area is mostly wiring channels, because every row has a track for each of its nets. The
shields cost 11% over the first layout (236.93 by 188.95 um).

## Checks

OTA1 has its own sign-off configuration of kind analog. Its rows are on the ota1_op bench (OTA1
alone, fed from a bridge at 0 Ohm and a 5 uA sink on IB, with resistive feedback for its operating
point) and on the coupling bench. Its layout fault leaves out the gate via of one XM1 unit, which
LVS catches. The extracted figures below come from `signoff run signoff/pbx_ota1.toml` at commit
78ae59c, which ends SIGNOFF PASS with DRC, LVS and the fault met, and the schematic ones from
`signoff sim signoff/pbx_ota1.toml ota1_op --corner tt,ss_cold,ff_hot --schematic` at commit
577d2d0 (the same layout).

| bench | corner | figure | extracted | schematic | limit |
| --- | --- | --- | --- | --- | --- |
| ota1_op | tt | output common-mode error | 4.31 mV | 4.31 mV | at most 20 mV |
| ota1_op | ss_cold | output common-mode error | 0.52 mV | 7.53 mV | at most 20 mV |
| ota1_op | ff_hot | output common-mode error | 7.26 mV | 1.09 mV | at most 20 mV |
| ota1_op | tt | supply current | 163.9 uA | 164.0 uA | at most 180 uA |
| ota1_op | ss_cold | supply current | 161.3 uA | 162.2 uA | at most 180 uA |
| ota1_op | ff_hot | supply current | 166.9 uA | 166.1 uA | at most 180 uA |
| coupling | all | coupling asymmetry | 0.21 | | at most 1 |

### Coupling symmetry

`panbrix/coupling.py` reads the extracted netlist and sums the capacitance between every two nets.
For each aggressor (CHOP, cha, chb, IB, nb and pbf) and each pair (g1/g2, INP/INN, d1/d2, f1/f2,
n1/n2 and o1/o2) it prints both couplings and the ratio |a - b| / max(1 fF, 0.1 max(a, b)). The row
takes the worst ratio, which must stay at most 1. It runs once, since the extraction is the same at
every corner. The pairs inside the output chopper are included because the layout of commit
fa00c35, which shielded only g1/g2, INP/INN and o1/o2, still coupled chb, cmy, nb and pbf to one
folding node by up to 10 fF more than to the other. The ota1_residual bench read -0.0205 Ohm on it
at tt, against -0.0139 Ohm once the other pairs were shielded too. The worst couplings, before and
after the shields:

| aggressor | pair | first layout | now |
| --- | --- | --- | --- |
| chb | g1/g2 | 20.53 and 3.91 fF | 3.53 and 3.54 fF |
| cha | g1/g2 | 3.66 and 3.46 fF | 3.12 and 3.14 fF |
| IB | INP/INN | 0.05 and 7.38 fF | 0.05 and 0.05 fF |
| nb | g1/g2 | 0.68 and 15.24 fF | 0.07 and 0.06 fF |
| nb | o1/o2 | 20.30 and 0.34 fF | 0.29 and 0.33 fF |
| pbf | o1/o2 | 0.28 and 20.64 fF | 0.19 and 0.19 fF |
| chb | f1/f2 | 2.71 and 0.27 fF | 0.26 and 0.27 fF |
| pbf | f1/f2 | 3.34 and 13.00 fF | 3.47 and 3.68 fF |
| worst ratio | | 9.87 (pbf on o1/o2) | 0.21 (pbf on f1/f2) |

### Chopped residual offset

The ota1_residual bench runs OTA1 in the first integrator at 0 Ohm, with the bridge (four 3.5 kOhm
arms and 5 pF on each output), C1, the feedback DAC toggling 1010 from Q and QB (0.3 ns edges
through 5 kOhm, 3 ns after each rising clock edge), the trim ladders at code 64, pbx_bias and
OTA2 as the load, and the wire loads of pbx_top. CHOP toggles at 1 MHz and INT_RST is released
after 2.5 us. There is no comparator, so V1 drifts at the rate of whatever DC current is left in
C1. The bench samples V1 at the same point of every second clock from 8 us to 48 us, fits a
straight line, and repeats the run with the arms moved by 0.5 Ohm. The residual offset is the
drift at 0 Ohm over the drift per Ohm, so it reads directly in Ohm of arm change and has the
sign of dR.

The calibration matters. Over this window the drift per Ohm is only 0.62 (ss_cold) to 0.67 (ff_hot)
of what C1 and the bridge current per Ohm (VDD/R^2) predict, so a drift converted with them reads
about a third low. At tt about 0.73 of a bridge current reaches C1 at the start of the window, and
we have not traced why. The rest of the loss grows with V1, because the chopped integrator leaks
with a time constant of about 220 us at tt. We checked the bench at tt by hand with the arms at 0.05
Ohm in both runs, which read 0.0361 Ohm, exactly 0.05 Ohm above the 0 Ohm figure. A run with reltol
1e-4 and a 5 ns maximum step read -0.0137 Ohm against -0.0139 Ohm.

`signoff sim signoff/panbrix.toml ota1_residual --corner C --samples 0`, with `--schematic` for the
schematic column, at commit 577d2d0. The first layout's column is the same run with the OTA1
subcircuit in the run's netlist replaced by the merged extraction of the layout at commit bdd19ca.
Every other block is the schematic.

| corner | first layout | extracted now | schematic OTA1 | drift per Ohm, extracted | limit |
| --- | --- | --- | --- | --- | --- |
| tt | +0.106 Ohm | -0.0139 Ohm | -0.0065 Ohm | 109 mV | at most 0.03 Ohm |
| ss_cold | +0.149 Ohm | -0.0145 Ohm | -0.0062 Ohm | 88 mV | at most 0.03 Ohm |
| ss_hot | +0.135 Ohm | -0.0160 Ohm | -0.0073 Ohm | 87 mV | at most 0.03 Ohm |
| ff_hot | +0.095 Ohm | -0.0090 Ohm | -0.0057 Ohm | 134 mV | at most 0.03 Ohm |

The extracted OTA1 still reads 0.003 to 0.009 Ohm more negative than the schematic. The phase and
bias lines now differ by at most 0.21 fF between the two sides of any pair, so the rest must come
from elsewhere, for example the drawn junction areas, which the schematic only estimates, or the
static capacitance to VSS (g1 has 5.5 fF more than g2). We have not traced it further. One run of
the bench takes about 40 CPU-seconds at each corner.

### In the macro's benches

With the extracted OTA1 in the macro's benches (the other blocks stay schematic), from
`signoff sim signoff/panbrix.toml ota1_loop --corner C --samples 0` at commit 577d2d0:

| bench | corner | phase margin | crossover | mid-band loop gain | input capacitance | CMFB phase margin |
| --- | --- | --- | --- | --- | --- | --- |
| ota1_loop | tt | 85.3 deg | 21.9 MHz | 2.85 | 4.48 pF | 94.7 deg |
| ota1_loop | ss_cold | 87.7 deg | 17.9 MHz | 2.46 | 4.41 pF | 94.2 deg |
| ota1_loop | ss_hot | 88.9 deg | 17.9 MHz | 2.44 | 4.35 pF | 94.2 deg |
| ota1_loop | ff_hot | 81.7 deg | 26.9 MHz | 3.37 | 4.50 pF | 95.4 deg |
| ota1_loop, schematic OTA1 | tt | 92.3 deg | 24.8 MHz | 2.86 | 3.77 pF | 94.8 deg |

The schematic row adds `--schematic`. The noise bench at ss_hot (`signoff sim signoff/panbrix.toml
noise --corner ss_hot --samples 0`, same commit) gives 8.01 nV/rtHz with the extracted OTA1 (the
specification's limit is 14 nV/rtHz). Extraction adds 6.0 pF of wiring capacitance in all, 0.4 pF
more than the first layout because of the shields, and puts 0.7 pF more at OTA1's input than the
schematic has. We have not found out why the output common-mode error moves by up to 7 mV between
schematic and extraction at ss_cold and ff_hot.

## Extracted netlist and the input offset

The extracted netlist is flat and its devices are renumbered, one device a finger. XM1 becomes 160
devices with gate g1 between d1 and tail (for example `X2 d1 g1 tail tail`), and the numbers follow
Magic's extraction order, so they can change whenever the layout changes. A whole-macro run with
548 transistors in OTA1 alone was several times slower than with the schematic, so the build
merges the fingers again. `make build` runs `signoff extract` and then `panbrix/merge.py`, which
writes every group of fingers with the same model, size, gate, bulk and channel nets as one device
with nf fingers, and keeps every parasitic capacitor. That netlist, `build/merged/pbx_ota1.spice`, is
what the macro's configuration simulates. On the ota1_loop bench at tt, with the first layout, it
gave 83.6 degrees of phase margin and 4.26 pF of input capacitance, against 83.5 degrees and
4.24 pF with Magic's own netlist (both extracted).

The density bench applies the specification's 2 mV input offset by raising delvto on every finger
of XM1. It looks the fingers up with `panbrix/fingers.py` in the netlist of its own run, so the
same deck works on the schematic, on Magic's netlist and on the merged one, and a netlist without
XM1 stops the run with an error. With the shielded layout, `panbrix/fingers.py` finds XM1 as one
device of 160 fingers in the merged netlist and as 160 devices in Magic's.

## Not done

- The ad, as, pd and ps values in the schematic are still the estimates of the first cut. The
  extracted netlist carries the drawn ones.
- Antenna rules are not run by the sign-off tool.
