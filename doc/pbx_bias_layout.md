# Bias layout

The bias block is drawn by one Magic script, `layout/pbx_bias.tcl`, from the PDK's own device
generators. It uses the row, channel and riser procedures that OTA1's script uses, and two that
were added for this block and the feedback DAC: an array of straight resistor bars joined in
series by metal, and an array of MIM plates. `make build/layout/pbx_bias.gds` writes the GDS, which
is built and never committed. The picture `doc/pbx_bias_layout.png` comes from
`scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_bias.gds -rd png=doc/pbx_bias_layout.png

![Bias layout](pbx_bias_layout.png)

## Floorplan

The block has two rows, from the bottom:

| row | contents |
| --- | --- |
| mirror | fifteen single NMOS units of XMN1's size (2/2): a dummy, XMO1, XMO2, XMO1, XMN2, XMO1, XMN2, XMN1, XMN2, XMO1, XMN2, XMO1, XMO2, XMO1 and a dummy |
| start-up, resistors, capacitor, PMOS | XMD, XMS and XCN, the VCM divider (38 bars), XRB between two dummy bars, the VCM capacitor XCV, XMP1 and XMP2 as one two-finger device, and XCP |

The whole core sits in a p-tap guard ring on VSS, and every device keeps the guard ring that its
generator draws, which is its bulk contact.

## Matching

The mirror row is symmetric about XMN1, so XMN1, the four units of XMN2, the six of XMO1 and the
two of XMO2 all have their centroid at XMN1's centre. That holds the IB_OTA1 and IB_OTA2 ratios to
XMN1 against a gradient along the row. The dummies at the ends have gate, source and drain on VSS,
which LVS drops.

XMP1 and XMP2 are one device with two fingers on a shared VDD source strip, with XMP1's drain
(VGN) on the left and XMP2's (VGP) on the right. It has no dummy fingers. The generator gives every
finger of a device the same gate, so a dummy beside VGN would be a transistor from VGN to VGP (see
the note on the bias layout's mirror dummies).

XRB is one straight bar of 122 um between two dummy bars of the same size, tied to VSS. We kept it
in one piece because every joint between bars adds a head. In the kit's model at tt, two bars of
61 um in series read 0.9% above one bar of 122 um (a two-resistor deck run by hand), and the core
current goes as 1/R^2. That bar sets the height of the second row.

The divider is drawn to the same height as nine bars of 121.11 um for each of XRV1 to XRV4,
interdigitated as 1234 4321 1234 4321 1234 4321 1234 4321 1234 with a dummy bar at each end. Nine
bars a resistor cannot share one centroid, but the four centroids lie within 0.28 um of each other.
The joints add eight heads to each resistor, the same on all four, so VCM does not move.

## Wiring

The devices are wired as in OTA1. The strips of each net are joined on metal2 and carried to a via
stack beside the device. A metal3 stub climbs from every stack to the channel above the row, which
holds one metal2 track a net, and nets used in both channels get a metal3 riser on the right. Each
port is labelled on metal2 at the left end of its first track. The block has no differential pair,
so no track is shielded.

In a bar array each head climbs on metal2 to a metal1 line below or above the array. The joints
between the bars of one resistor are packed onto as few lines as they can share, and a net that
leaves the array ends in a stack on the right. For example, the divider's bottom lines carry VDD,
VCM, X, LEG and VSS to their stacks, and its top lines carry the joints, VCM, X, LEG and VSS.

XCV's top plate (VCM) is on metal4, which runs up to a via3 and a stack above the plate. Its
bottom plate (VSS) is the metal3 under the plate, which reaches its own stack. Every other metal3
stays 1.2 um from the bottom plate and 1.34 um from the top plate (see the note on the bias
layout's MIM spacing).

## Size

| width | height | area |
| --- | --- | --- |
| 135.25 um | 165.65 um | 22,404 um^2 |

Most of the area is the second row, whose height is set by XRB's single bar while the MOS devices
and XCV in it are short.

## Checks

The bias block has its own sign-off configuration of kind analog, with DRC in Magic and KLayout,
LVS and one bench, `benches/pbx_bias_block.spice`. The bench ramps the supply from 0 V to VDD in
10 us and runs to 60 us. Each sink is held by a voltage source at the voltage that its OTA's bias
diode gives it, which is 1.24 to 1.35 V below VDD for OTA1's diode and 0.65 to 0.88 V for OTA2's
over the three corners, so the sinks are held 1.3 V and 0.8 V below VDD. VCM carries 2 pF for the
CMFB gates. The start-up row takes the last time at which either sink current or VCM is more than
1% from its final value, and a bias that never started reads the run length.

The extracted figures come from `signoff run -j 2 signoff/pbx_bias.toml` at commit 97e1d43, which
ends SIGNOFF PASS with DRC, LVS and every row met. The schematic ones come from
`signoff sim signoff/pbx_bias.toml pbx_bias_block --corner tt,ss_cold,ff_hot --schematic` at the
same commit.

| row | corner | figure | extracted | schematic | limit |
| --- | --- | --- | --- | --- | --- |
| bias_block_startup | tt | settling from the ramp | 13.94 us | 13.32 us | at most 20 us |
| bias_block_startup | ss_cold | settling from the ramp | 17.64 us | 16.87 us | at most 20 us |
| bias_block_startup | ff_hot | settling from the ramp | 12.59 us | 12.66 us | at most 20 us |
| bias_block_ib_ota1 | tt | IB_OTA1 | 5.918 uA | 5.918 uA | at least 4.3 uA |
| bias_block_ib_ota1 | ss_cold | IB_OTA1 | 4.692 uA | 4.692 uA | at least 4.3 uA |
| bias_block_ib_ota1 | ff_hot | IB_OTA1 | 7.917 uA | 7.917 uA | at least 4.3 uA |
| bias_block_ib_ota1_tt | tt | IB_OTA1 | 5.918 uA | 5.918 uA | at most 6.9 uA |
| bias_block_ratio | tt | IB_OTA1 / IB_OTA2 | 2.866 | 2.866 | 2.7 to 3.3 |
| bias_block_ratio | ss_cold | IB_OTA1 / IB_OTA2 | 2.844 | 2.844 | 2.7 to 3.3 |
| bias_block_ratio | ff_hot | IB_OTA1 / IB_OTA2 | 2.889 | 2.889 | 2.7 to 3.3 |
| bias_block_vcm_error | tt | \|VCM - VDD/2\| | 2.18 mV | 2.20 mV | at most 10 mV |
| bias_block_vcm_error | ss_cold | \|VCM - VDD/2\| | 3.07 mV | 3.09 mV | at most 10 mV |
| bias_block_vcm_error | ff_hot | \|VCM - VDD/2\| | 1.92 mV | 1.94 mV | at most 10 mV |

VCM is the last to settle at every corner. The sink currents alone settle by 10.80 us (tt), 12.35 us
(ss_cold) and 10.14 us (ff_hot) extracted, against 10.32, 11.67 and 9.70 us on the schematic. The
extraction adds about 100 fF to VCM, on top of XCV and the bench's 2 pF, and 150 to 160 fF to each
of VGN and VGP. The currents themselves agree to four digits, since nothing at DC depends on the
wiring capacitance and the drawn devices have the schematic's sizes.

The limits follow from the blocks that the currents feed:

- IB_OTA1 sets OTA1's g_m1, which must stay above 1.3 mS at every corner. With the extracted OTA1
  the mid-band loop gain reads 2.46 at ss_cold against the 2.2 that the loop needs (OTA1 layout,
  In the macro's benches), so g_m1 has about 10% in hand, and 4.3 uA is 8% below the 4.69 uA
  that the bias gives at ss_cold.
- In the startup bench at tt, OTA1 and OTA2 draw 191.9 uA and 12.0 uA with 5.91 uA in IB_OTA1
  (`signoff sim signoff/panbrix.toml startup --corner tt --samples 0` at commit 97e1d43), about
  34 uA of supply for each uA of IB_OTA1. The macro draws 213 uA at tt, so 6.9 uA keeps it within
  the specification's 250 uA. The specification gives supply current at typical only, and this
  row is held there alone.
- The ratio band is a tenth either side of 3. It reads 2.87 and not 3 because the sinks sit at
  different drain voltages (XMO1 at 0.5 V and XMO2 at 1.0 V at tt), and the band leaves room for
  that while a unit more or less in either sink, which moves the ratio by at least a sixth, falls
  outside it.
- VCM sets the output common mode of both integrators, and 10 mV is a small part of the 0.25 V
  that OTA1's outputs have on either side of VDD/2 at ss_cold.

The extracted divider has nine res_high_po_0p35 bars a resistor, where the schematic has one
generic res_high_po of w = 0.35 um. LVS takes the two as one device. The bias supply current reads
2.819 uA extracted and 2.825 uA on the schematic at tt, so the models differ very little.

## Extracted netlist

Magic's netlist is flat, with one device a finger and the schematic's net names, and the build
merges the fingers with `panbrix/merge.py` into `build/merged/pbx_bias.spice`. The block has no
subcircuit below it, so no inner net is renamed: VGN, VGP, NS, X and LEG keep their names (in lower
case, as ngspice reads every name). No bench of the macro probes them.

## Not done

- The macro's configuration still simulates the schematic of pbx_bias, because its `layout` and
  `extracted` keys have not been added there.
- Antenna rules are not run by the sign-off tool.
