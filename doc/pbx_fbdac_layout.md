# Feedback DAC layout

The feedback DAC is drawn by one Magic script, `layout/pbx_fbdac.tcl`, from the PDK's own device
generators, with the row, channel and riser procedures of OTA1's script and the bar and MIM array
procedures that the bias block uses too. `make build/layout/pbx_fbdac.gds` writes the GDS, which is
built and never committed. The picture `doc/pbx_fbdac_layout.png` comes from
`scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_fbdac.gds -rd png=doc/pbx_fbdac_layout.png

![Feedback DAC layout](pbx_fbdac_layout.png)

## Floorplan

The block has two rows, from the bottom:

| row | contents |
| --- | --- |
| drivers and resistors | XMNP and XMNN, XMPP and XMPN, the R_DAC array (XRP and XRN, 12 bars) and the R_F array (XRFH and XRFL, 12 bars) |
| C_F | the 28 plates of XCF as one array of four rows and seven columns |

The whole core sits in a p-tap guard ring on VSS. The block is as wide as the C_F array, which
leaves room to the right of the resistors in the first row.

## Matching

XRP and XRN are drawn as five bars each of 20.64 um, interdigitated as P N N P P N N P P N, with
a dummy bar at each end tied to VSS. XRFH and XRFL are a second array of the same kind (H L L H H L
L H H L). Five bars a resistor cannot share one centroid in a single row, but the two centroids
lie 0.38 um apart, a fifth of a bar pitch. With an odd number of bars each resistor starts at the
bottom of the array and ends at the top, so DP and DN leave below the R_DAC array and OUTP and OUTN
above it (see the note on the feedback DAC layout's bar ends). Every joint between bars adds a
head, alike on both sides. In the kit's model at tt five bars of 20.64 um in series read 0.11%
above one resistor of 103.21 um (a two-resistor deck run by hand), and the extracted full scale is
0.1% below the schematic's.

Each pair of drivers sits side by side with the drains facing each other: XMNP has REFL on its
left strip and DP on its right, and XMNN has DN on its left and REFL on its right. XMPP and XMPN
are placed the same way about REFH.

C_F is one array of 28 plates of 29.85 um. The plates abut side by side, so their bottom plates
(REFL, on metal3) form one sheet, and metal3 painted across the gaps between the rows joins the
rows. Each plate's contact is a narrow strip down its middle (ccov 1), and a 1 um metal4 strip down each
column joins the top plates (REFH) to a bus above the array. Magic counts metal4 over a bottom
plate as capacitance beside the plate's own, and with the generator's full contact that added
2.35 pF (4.7%) to C_F.

## Wiring

The devices are wired as in OTA1: strips of one net joined on metal2 to a via stack beside the
device, a metal3 stub from every stack to the channel above the row, one metal2 track a net,
metal3 risers on the right for nets used in both channels, and each port labelled on metal2 at the
left end of its first track. In the bar arrays each head climbs on metal2 to a metal1 line below or
above the array, as in the bias block.

Q and QB swing DP and DN between the two references whenever the bit changes, and OUTP and OUTN
are the virtual grounds. So both pairs are shielded in the channel and in the riser
bank: DP and DN between two VSS shields, then OUTP and OUTN between two more, with Q, QB and the
other nets outside them. The couplings of the switching nets to the two virtual grounds in the
extracted netlist:

| net | to OUTP | to OUTN |
| --- | --- | --- |
| Q | 0.000 fF | 0.000 fF |
| QB | 0.000 fF | 0.000 fF |
| DP | 0.022 fF | 0.091 fF |
| DN | 0.022 fF | 0.040 fF |

The first layout had four bars a resistor, and DP coupled 4.77 fF to OUTN while DN coupled only
0.08 fF to OUTP. The extraction puts 0.24 pF between REFH and REFL beside the plates' own 50 pF, and 0.41 pF from
REFL to VSS under the bottom plates.

## Size

| width | height | area |
| --- | --- | --- |
| 232.62 um | 185.02 um | 43,039 um^2 |

The plates of C_F alone cover 222 by 123 um.

## Checks

The feedback DAC has its own sign-off configuration of kind analog, with DRC in Magic and KLayout,
LVS and one bench, `benches/pbx_fbdac_block.spice`. Both outputs are held at VDD/2 by voltage
sources that measure their currents. A DC sweep takes the currents with Q low and with Q high (QB
its complement), and the deck stops without figures when either reference sits on the wrong side
of VDD/2 or a current has the wrong sign, since the behavioural xhigh_po can settle on a false
operating point. A transient then toggles Q as 1010 at 1 MHz, with 0.3 ns edges 3 ns after each
clock edge, and averages the differential current over ten periods from 10 us.

The figures are given in Ohm of arm change of a 3.5 kOhm bridge, which puts 2 VDD dR/R^2 into the
virtual grounds. Full scale is half the step of the differential current between the two states,
20 Ohm by design. The side difference compares the steps of the OUTP and OUTN currents. The toggle
offset is the mean differential current while Q toggles, which stays near zero unless the Q and QB
edges reach the two sides unequally.

The extracted figures come from `signoff run -j 2 signoff/pbx_fbdac.toml` at commit 97e1d43, rerun
with the narrow plate contacts (ff_hot's toggle offset moved from 0.0007 to 0.0029 Ohm and the
other figures by less than their last digit), which ends SIGNOFF PASS with DRC, LVS and every row met. The schematic ones come from
`signoff sim signoff/pbx_fbdac.toml pbx_fbdac_block --corner tt,ss_cold,ff_hot --schematic` at the
same commit.

| row | corner | figure | extracted | schematic | limit |
| --- | --- | --- | --- | --- | --- |
| fbdac_block_full_scale | tt | full scale | 19.978 Ohm | 20.000 Ohm | 16.7 to 25 Ohm |
| fbdac_block_full_scale | ss_cold | full scale | 17.356 Ohm | 17.375 Ohm | 16.7 to 25 Ohm |
| fbdac_block_full_scale | ff_hot | full scale | 23.512 Ohm | 23.537 Ohm | 16.7 to 25 Ohm |
| fbdac_block_side_difference | tt | side difference | 6e-11 % | 3e-11 % | at most 0.25% |
| fbdac_block_side_difference | ss_cold | side difference | 4e-11 % | 1e-10 % | at most 0.25% |
| fbdac_block_side_difference | ff_hot | side difference | 5e-11 % | 5e-11 % | at most 0.25% |
| fbdac_block_toggle_offset | tt | toggle offset | 0.0011 Ohm | 0.0005 Ohm | at most 0.05 Ohm |
| fbdac_block_toggle_offset | ss_cold | toggle offset | 0.0015 Ohm | 0.0006 Ohm | at most 0.05 Ohm |
| fbdac_block_toggle_offset | ff_hot | toggle offset | 0.0029 Ohm | 0.0018 Ohm | at most 0.05 Ohm |

At tt the extracted DAC delivers 2.936 uA into OUTP with Q low and 2.935 uA out of it with Q high,
and OUTN the reverse, with REFH at 1352 mV and REFL at 448 mV. The two sides agree to numerical precision at DC in both
netlists, since extraction is capacitance only and the sides are drawn alike.

The limits:

- Full scale sets the gain, ones-density = 0.5 + dR/(2 full scale). The specification's
  ones-density limit at typical is 0.03 at plus or minus 3 Ohm, and a full scale from 16.7 to
  25 Ohm keeps the gain's share of that error within half of it. The res corners move it by about
  15% either way.
- A difference of 0.25% between the sides is 0.05 Ohm of the 20 Ohm full scale.
- 0.05 Ohm of toggle offset is a fifth of the 0.25 Ohm that the specification leaves after trim.

The toggle offset is under 1 nA in a 6 uA square wave, so the transient holds its steps to 2 ns
and reltol to 1e-4. The deck of the extracted run at tt, rerun by hand in its folder, read
0.0040 Ohm with 10 ns steps and the default reltol and 0.0015 Ohm with 1 ns steps and reltol 1e-5,
against 0.0011 Ohm with the bench's settings. The figure is therefore good to about 0.0005 Ohm, a
hundredth of the limit. One run of the bench takes a few seconds.

## Extracted netlist

Magic's netlist is flat, with one device a finger and the schematic's net names, and the build
merges the fingers with `panbrix/merge.py` into `build/merged/pbx_fbdac.spice`. The block has no
subcircuit below it, so no inner net is renamed. The model's `model_dac_reference` deck probes
`v(xdac.refh)` and `v(xdac.refl)`, which the extracted netlist keeps as refh and refl.

## Not done

- The macro's configuration still simulates the schematic of pbx_fbdac, because its `layout` and
  `extracted` keys have not been added there.
- Antenna rules are not run by the sign-off tool.
