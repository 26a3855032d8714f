# Trim ladder layout

The offset trim is drawn by `layout/pbx_trim.tcl`: the two 7-bit R-2R ladders, the seven bit
buffers with their rail drivers, and the two termination devices. Every resistor is built from
one of two xhigh_po units, a narrow one (2.85 um wide, 534.96 um long) for bits 0 to 3 and a wide
one (5.73 um wide, 1086.39 um long) for bits 4 to 6. A series resistor is one unit, and a 2R leg
is two units in series, which LVS merges into the schematic's single resistor. The kit's
generator draws each unit once as a serpentine, and the script places it as often as needed.
`make layout` writes `build/layout/pbx_trim.gds`, which is built and never committed. The
picture comes from `scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_trim.gds -rd png=doc/pbx_trim_layout.png

![Trim layout](pbx_trim_layout.png)

## Floorplan

The rows, from the bottom:

| row | contents |
| --- | --- |
| NMOS drivers | XTERMP, XMNP0 to XMNP6, the NMOS of the seven inverters, XMNN6 to XMNN0 |
| PMOS drivers | XMPP0 to XMPP6, the PMOS of the seven inverters, XMPN6 to XMPN0, XTERMN |
| narrow units | two dummies, 13 pairs of p and n units, two dummies |
| wide units, three rows | a dummy, three pairs of p and n units, a dummy |

A narrow unit is four segments of 135.22 um and a wide one eight segments of 140.24 um, so all
four resistor rows are about 140 um tall and 400 um wide. The second dummy at each end of the
narrow row makes it as wide as the others. Segments and units alike are 0.48 um apart, so every
row is one even grating of poly. Both heads of a unit sit at the bottom, and each resistor row
has its channel below it. The driver rows have theirs above, as in OTA1. The transistors are
drawn as the schematic gives them, each a single finger (the PMOS drivers 24 um wide), and the
whole block sits in a p-tap guard ring on VSS, which is also the resistors' body.

## Matching

Every unit of the n ladder sits one unit to the right of its twin in the p ladder. A linear
gradient then scales all of one ladder's units by the same factor against the other's, and
the ratios inside the two ladders, which set the steps, are the same.

Within a ladder the units are placed about the centre of their section. The narrow section, by
position from the left:

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| unit | XRS0 | XRT | XR0 | XR1 | XR2 | XR3 | XRS2 | XR3 | XR2 | XR1 | XR0 | XRT | XRS1 |

The wide section, as three rows of three per ladder, top row first:

| row | left | middle | right |
| --- | --- | --- | --- |
| top | XRS4 | XR6 | XR4 |
| middle | XR5 | XRS5 | XR5 |
| bottom | XR4 | XR6 | XRS3 |

Each 2R leg then has its centroid in the middle of its section, and so does the series unit that
meets the section's top leg at its node (XRS5 for XR6, XRS2 for XR3). The rail drivers of the p side take
the left half of each driver row and those of the n side mirror them on the right. XTERMP sits
beside XMNP0 at the left end of the NMOS row and XTERMN beside XMPN0 at the right end of the PMOS
row.

## Wiring

Each head gets metal1 over its contacts and a via stack, and a metal3 stub runs down from it to
its net's metal2 track in the channel below. Nets used in more than one channel, such as the
driver outputs DP0 to DP6 and DN0 to DN6, the ladder nodes and the middles of the XR4 and XR6
legs, rise on metal3 to the right of the rows. OUTP and OUTN, the virtual grounds, sit between
VSS shields in every channel and in the riser bank, so both see the same neighbours. Ports are
labelled on metal2 at the left end of their first track.

The unit lengths are those of the schematic as Magic extracts them. Magic counts each bend of a
serpentine short (about 2.0 um for the narrow width and 5.1 um for the wide), and the generator
snaps the bends to the grid, so the extracted length jumps by up to 0.5 um between segment
lengths 0.005 um apart. The segments were therefore chosen by extracting a few neighbouring
values. They give 534.97 um for 534.96 um and 1086.37 um for 1086.39 um, and LVS sees the merged
legs at 1069.94 um (1069.99 um in the schematic) and 2172.74 um (2172.86 um).

## Size

| width | height | area |
| --- | --- | --- |
| 442.72 um | 719.28 um | 318,440 um^2 |

The 54 units take 70% of it. Most of the rest is the channels and the two driver rows, which fill
only the left third of their width.

## Checks

pbx_trim has its own sign-off configuration of kind analog, `signoff/pbx_trim.toml`, with rows on
the trim_block bench (`benches/pbx_trim_block.spice`). The bench is the macro's trim_ladder bench
without the feedback DAC: the trim pins follow a swept code through 1 kOhm each, both outputs are
held at VDD/2, and every one of the 128 codes is a point of one DC sweep. Its rows hold the
specification's bars for the ladder (at most 0.1 LSB on the worst |step - 1 LSB| and no falling
step) at every corner, and again over eight mismatch samples at tt.

The extracted figures come from `signoff run -j 2 signoff/pbx_trim.toml` at commit ec282b4, which
ends SIGNOFF PASS with DRC (Magic and KLayout), LVS and every row met. The schematic ones come
from `signoff sim signoff/pbx_trim.toml trim_block --corner tt,ss_cold,ff_hot --schematic`, and
for the samples `--corner tt --samples 8 --schematic`, at the same commit.

| corner | figure | extracted | schematic | limit |
| --- | --- | --- | --- | --- |
| tt | worst \|step - 1 LSB\| | 0.0124 LSB | 0.0123 LSB | at most 0.1 LSB |
| ss_cold | worst \|step - 1 LSB\| | 0.0118 LSB | 0.0117 LSB | at most 0.1 LSB |
| ff_hot | worst \|step - 1 LSB\| | 0.0142 LSB | 0.0141 LSB | at most 0.1 LSB |
| tt, 8 samples | worst \|step - 1 LSB\| | 0.0338 LSB | 0.0404 LSB | at most 0.1 LSB |
| all | falling steps | 0 | 0 | none |
| tt | LSB current | 73.460 nA | 73.459 nA | |
| tt | step at 63 to 64 | 0.9876 LSB | 0.9877 LSB | |
| tt | span against the bridge | -15.996 to +15.750 Ohm | -15.996 to +15.749 Ohm | |

The samples draw the mismatch of each unit on its own in the extraction and of each whole
resistor in the schematic, so the two columns come from different draws.

## In the macro's benches

The macro's configuration still simulates the schematic of pbx_trim. With a copy of it that adds
the merged extraction (`build/merged/pbx_trim.spice`) for pbx_trim, at commits 2ffb970 and ec282b4
(the same trim layout) and tt, with `--samples 0` unless a sample count is given:

| bench | figure | drawn trim | schematic trim |
| --- | --- | --- | --- |
| trim_ladder | worst \|step - 1 LSB\| | 0.0124 LSB | 0.0123 LSB |
| trim_ladder, 8 samples | worst \|step - 1 LSB\| | 0.0764 LSB | 0.0655 LSB |
| trim_ladder | step in ones-density | 0.99987 LSB | 0.99986 LSB |
| ota1_residual | chopped residual offset | -0.0136 Ohm | -0.0138 Ohm |
| ota1_loop | phase margin | 85.1 deg | 85.4 deg |
| ota1_loop | crossover | 22.3 MHz | 21.9 MHz |

The extraction is slow to simulate. It has 54 behavioural xhigh_po resistors (44 units and 10
dummies from VSS to VSS) where the schematic has 28. The ota1_residual deck at tt, rerun by hand
with `rusage all`, took 38.1 CPU-seconds with the extraction against 27.0 with the schematic.
Without the shorted dummies it took 35.6 seconds with the same figure to every digit. With the
dummies left out and each leg's two units merged into one resistor it took 29.7 seconds, but the
residual moved to -0.0151 Ohm, because the kit's model evaluates its substrate term at one
terminal of each resistor, so two halves do not simulate as the whole. Through `signoff sim` the
same bench took 46.3 CPU-seconds against 31.5.

`panbrix/merge.py` now does both for every macro run: it leaves out the shorted dummies and writes
each leg's units as one resistor, so the merged netlist has the schematic's 28 resistors again,
and the residual reads -0.0147 Ohm at tt in the CI run of commit 36153c8 (design note on the DAC's
resistor bars). The block's own configuration still simulates Magic's unmerged netlist.

## Extracted netlist

The extracted netlist is flat. The inner nets of the schematic's subcircuits take their
flattened names: the ladder nodes are `xladp_n0` to `xladp_n5` and `xladn_n0` to `xladn_n5`, and
the complements of the trim pins `xbit0_tb` to `xbit6_tb`. The driver outputs keep the
schematic's names in lower case (`dp0` to `dp6`, `dn0` to `dn6`, `dpt`, `dnt`). The middle of each 2R leg has no
schematic net and carries a name that Magic makes up from its position, such as
`net_99_15_270_97`. No macro bench probes any of them.

## Not done

- Antenna rules are not run by the sign-off tool.
- The merged netlist's single resistor a leg evaluates the kit's substrate term at one terminal,
  where the units evaluate it at each, which moved the chopped residual by 0.0015 Ohm in the run
  by hand above. We keep the merged form for run time.
