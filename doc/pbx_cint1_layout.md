# C1 layout

The first integrator's capacitors and their reset switches are drawn by `layout/pbx_cint1.tcl`.
C1 of each side is 39 plates of the PDK's `cap_mim_m3_1`, 29.85 um square, and both sides share
one array of 121 plates. The kit's generator draws one plate cell, which the script places 121
times and wires with straight metal. `make layout` writes `build/layout/pbx_cint1.gds`, which is
built and never committed. The picture comes from `scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_cint1.gds -rd png=doc/pbx_cint1_layout.png

![C1 layout](pbx_cint1_layout.png)

## Floorplan

The plates sit in 11 rows of 11 at a pitch of 32.91 um across and 38.35 um up. The outer ring of
40 plates is dummies, and the inner 9 by 9 holds the two sides and three more dummies. The two
reset switches (XMRP and XMRN, 4/0.15 each) sit side by side below the array, with their own
channel, and the whole block sits in a p-tap guard ring on VSS.

As in the schematic, every top plate is on an input (INP or INN) and every bottom plate on an
output (OUTN or OUTP), so the bottom plates' capacitance to the substrate loads OTA1's outputs
and not the virtual grounds. A dummy has both plates on VSS, which LVS drops as a shorted device.

## Matching

The inner array, top row first, with P for a plate of the p side (INP to OUTN), N for the n side
(INN to OUTP) and D for a dummy:

    NNPNPNPND
    PPNPPPNPN
    PNPNNNPPP
    NPNPNNNPN
    PPPNDPNNP
    NNNPNPPPN
    PNPNPNNNP
    NPNPNPNPP
    DNPPPNPNN

With the centre plate as the origin and x and y counted in plates, the two sides have equal sums
of x, y, x^2, y^2 and xy (all zero), so a linear or quadratic gradient across the array moves both
sides' C1 alike. The 78 plates fill no rectangle with an odd number of rows and of columns, and
along an even dimension 39 plates cannot have their centroid in the middle. The centre and two
opposite corners of the inner array are therefore dummies. The pattern was found by a search that
kept the moments equal and the number of neighbours of the same side low (36 of the 144
neighbouring pairs).

## Wiring

Each plate reaches the channel above its row on metal3. The bottom plate continues upwards as
its own stub. The top plate's contact is one narrow metal4 strip down the middle of the plate
(the generator's `ccov 1`), and a metal4 tab from that strip lands on metal3 1.25 um above the
row. A full metal4 cover over the top plate would add 3.4 pF a side to the extracted C1 that is
not there on silicon (design note on the top plate's metal4).

Every channel holds the same seven slots of metal2, from the bottom: OUTN, INP, an empty slot,
VSS for the dummies, an empty slot, INN and OUTP. Each input runs beside its own side's output,
so the coupling between them adds to C1 rather than across the sides, and the outputs stay apart.
The empty slots keep the VSS track from the inputs, which takes 0.12 pF a side off the virtual
grounds. In the switch channel and in the riser bank on the right the order is RST and VSS, then
INP and OUTN and then OUTP and INN, each pair between VSS shields. Ports are labelled on metal2
at the left end of their track in the switch channel.

Metal3 must keep 1.2 um from a bottom plate and 1.34 um from a top plate that it does not
belong to, which sets the 1.2 um between plates, the height of the tab's landing and the 1.2 um
between a channel's last track and the next row (design note on the plate spacing).

## Size

| width | height | area |
| --- | --- | --- |
| 373.96 um | 445.06 um | 166,434 um^2 |

The array takes 121 plate sites for 78 plates, so the dummy ring costs about a third of the area.
The switches and their channel take the bottom 21 um.

## Checks

pbx_cint1 has its own sign-off configuration of kind analog, `signoff/pbx_cint1.toml`, with
three rows on the cint1_block bench (`benches/pbx_cint1_block.spice`). The bench holds both
inputs at VDD/2 as OTA1's virtual grounds do, turns the reset switches off, and drives one output
at a time with 1 V at 100 kHz while the other is held. The current into the held input of the same
side gives that side's C1, and the current into VSS gives the driven bottom plate's capacitance to
VSS. It also drives each input in turn to print the top plates' capacitance to VSS.

The limits follow from the design. C1 sets K1 = f VDD T/(R_DAC C1) and with it both integrator
swings, which the density bench holds below 400 mV with C1 at 70 pF (62.1 pF at ff_hot, where
the kit's capacitors are low, and 78.8 pF at ss_cold). The C1 row allows 60 to 81 pF, which is
the kit's own spread and 3% either way for the wiring. The ones-density does not depend on C1, so
the two sides need not match closely, and the mismatch row at 0.5% is there to catch wiring on
one side only (a single plate is 2.6%). The bottom plates load OTA1's output, and (C_x + C_L)/g_m1
is part of the loop delay, so 1.3 pF adds at most 1 ns at OTA1's least g_m1 of 1.3 mS.

The extracted figures come from `signoff run -j 2 signoff/pbx_cint1.toml` at commit ec282b4,
which ends SIGNOFF PASS with DRC (Magic and KLayout), LVS and every row met. The schematic ones
come from `signoff sim signoff/pbx_cint1.toml cint1_block --corner tt,ss_cold,ff_hot --schematic`
at the same commit. The model of `cap_mim_m3_1` has no terminal to the substrate, so the
schematic's bottom-plate figure is only the reset switch's junction.

| corner | figure | extracted, p side | extracted, n side | schematic | limit |
| --- | --- | --- | --- | --- | --- |
| tt | C1 | 70.737 pF | 70.740 pF | 70.200 pF | 60 to 81 pF |
| ss_cold | C1 | 79.307 pF | 79.309 pF | 78.769 pF | 60 to 81 pF |
| ff_hot | C1 | 62.620 pF | 62.623 pF | 62.083 pF | 60 to 81 pF |
| tt | C1 mismatch | 0.0035% | | 0.0000% | at most 0.5% |
| ss_cold | C1 mismatch | 0.0030% | | 0.0000% | at most 0.5% |
| ff_hot | C1 mismatch | 0.0039% | | 0.0001% | at most 0.5% |
| tt | bottom plates to VSS | 0.915 pF | 0.931 pF | 0.002 pF | at most 1.3 pF |
| ss_cold | bottom plates to VSS | 0.915 pF | 0.931 pF | 0.002 pF | at most 1.3 pF |
| ff_hot | bottom plates to VSS | 0.914 pF | 0.931 pF | 0.002 pF | at most 1.3 pF |
| tt | top plates to VSS (no row) | 0.338 pF | 0.347 pF | 0.002 pF | |

The wiring adds 0.54 pF to each side's C1 (0.77%). About 0.2 pF of that, by Magic's own
coefficients, is the metal4 strip over each top plate, which Magic still counts as overlap with
the bottom plate, and the rest is the input tracks beside their outputs. Each input couples 6 to
7 fF to the other side's output. The mismatch was not simulated. The kit's model gives a sigma
of 0.09% a plate, 0.015% for 39.

## In the macro's benches

The macro's configuration still simulates the schematic of pbx_cint1. With a copy of it that
adds the merged extraction (`build/merged/pbx_cint1.spice`) for pbx_cint1, at commit ec282b4
and tt (`signoff sim CONFIG BENCH --corner tt --samples 0`):

| bench | figure | drawn C1 | schematic C1 |
| --- | --- | --- | --- |
| ota1_loop | phase margin | 88.8 deg | 85.4 deg |
| ota1_loop | crossover | 19.0 MHz | 21.9 MHz |
| ota1_loop | mid-band loop gain | 2.80 | 2.85 |
| ota1_residual | chopped residual offset | -0.0140 Ohm | -0.0138 Ohm |
| ota1_residual | drift per Ohm | 107.7 mV | 108.8 mV |

The drop in crossover comes from the plates' parasitic capacitance and not from C1 itself. With
every parasitic capacitor of the extraction removed by hand the same deck gave the schematic's
figures exactly, with those of the bottom plates to VSS removed 19.5 MHz, and with those of the
top plates to VSS removed 18.8 MHz (an earlier wiring, commit 2ffb970). The first layout, whose
channels put OUTN beside OUTP and VSS beside each input, crossed at 18.2 MHz. The architecture
expects the crossover near 20 to 27 MHz, and the phase margin rises as it falls.

## Extracted netlist

The extracted netlist is flat, with 121 `cap_mim_m3_1` devices of 29.85 by 29.85 um (39 on each
side and 43 dummies from VSS to VSS), the two switches and the parasitic capacitors. It has no
inner nets. Every plate is its own device, so each draws its own mismatch, as the separate
instances of the design note on cap_mim_m3_1's mult do. The dummies and the plates' internal nodes
cost little in a whole-macro run: ota1_residual took 34.1 CPU-seconds with the drawn C1 against
31.5 with the schematic, within the scatter of the machine.

## Not done

- Antenna rules are not run by the sign-off tool.
- The top plates are contacted along one strip. The kit's model takes their series resistance
  from a full contact, and what the strip adds has not been checked.
- About 0.2 pF a side of the extracted C1 is Magic's overlap of the top plate's metal4 strip
  with the bottom plate, which the top plate shields on silicon. It stays in the figures above.
