# OTA2 layout

OTA2 with its CMFB, replica, R_Z2, C2 and reset switches is drawn by `layout/pbx_ota2.tcl` from
the PDK's Magic device generators, with the procedures that every block's script shares
(`layout/devices.tcl`). `make layout` writes `build/layout/pbx_ota2.gds`, which is built and never
committed. The picture comes from `scripts/layout_png.py`:

    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pbx_ota2.gds -rd png=doc/pbx_ota2_layout.png

![OTA2 layout](pbx_ota2_layout.png)

The drawn cell is `pbx_ota2` with the ports VDD VSS INP INN OUTP OUTN RST IB VCM. The schematic
keeps `pbx_ota2_core`, whose sense gates are ports so that a testbench can break the
common-mode loop. In the layout they are simply OUTP and OUTN.

## Floorplan

The rows, from the bottom:

| row | contents |
| --- | --- |
| input pair | XM1A, XM1B and the replica's XM1R as two 8/1 units each, A B R R B A, each unit in its own p-well in deep n-well with its bulk on its source (SA, SB, SR), and a dummy in its own well at each end |
| tail | XMNN, XMNP, XMNT and XMNTA left of the middle, XMNTB and XMNTR right of it |
| degeneration | the fifteen 40 kOhm units from SA to SB, with a dummy at each end |
| CMFB | XMN5A, XMNR, XMN5B, then XMN6A, XMNRC, XMN6B, then XMTP, XMTR, XMTN between two dummies, then XMRO and XMRC |
| PMOS | XMPB, XMPT, XMPN, XMPP, the folding sources as one 4-finger device, XMP3R1 and XMP3R2 as one 2-finger device, XMP4A, XMP4R, XMP4B |
| R_Z2 | Xrzp's four units left of the middle and Xrzn's four as their mirror image, a dummy at each end |
| C2 | four 25 um plates |

## Matching

- The input pair row is the mirror image of its left half about the centre line, so XM1A, XM1B and
  XM1R share one centroid. The units stand 6 um apart because deep n-wells keep 6.3 um apart.
- The degeneration is centred on the same line. Both of its ends (SA and SB) sit next to the
  middle and the chain runs outwards on either side, so the node between units 8 and 9 crosses the
  row. That node sits at the midpoint of the degeneration, which the differential signal hardly
  moves.
- XMTP and XMTN stand either side of the replica's XMTR, so the pair's sum and the replica share a
  centroid. A single 0.5 um device cannot be split into units.
- XMP3A1, XMP3A2, XMP3B1 and XMP3B2 are the four 5/8 fingers of one device with the strips FP VDD
  FN VDD FP, so FP has the two outer fingers and FN the two inner ones (A B B A).
- R_Z2's halves stand side by side, mirror images about the centre line.
- C2's plates are A B B A, where A has its top plate on CP and B on CN, so each side has two top
  and two bottom plates.

The 40 kOhm units are serpentines of three segments of 27.555 um, which Magic extracts as
83.905 um against the schematic's 83.9 um.

## Wiring

The rows are wired as OTA1's are, with a channel of metal2 tracks above each row and risers at
the right edge. The pairs INP/INN, FP/FN, CSA/CSB, OUTP/OUTN and CP/CN sit between VSS shields,
and SA and SB each get their own shields, because a coupling between them bypasses the
degeneration. SA and SB are the exception to the risers at the edge. They join the input pair, the
tail and the degeneration rows on two risers in the middle, between three VSS shield risers,
which keeps their tracks short.

A MIM plate has its bottom plate on metal3 over the whole cell and its top plate reached only on
metal4. Procedure `mim_plate` joins the top plate to a stack on its left with a metal4 strap and the
bottom plate to a stack on its right on metal3. The stack on the left stands 1.6 um from the
bottom plate, because the kit keeps other metal3 1.2 um from a bottom plate and 1.34 um from the
top plate.

## Size

| width | height | area |
| --- | --- | --- |
| 167.39 um | 221.64 um | 37,100 um^2 |

## Checks

OTA2 has its own configuration (`signoff/pbx_ota2.toml`, kind analog) with one bench,
`benches/pbx_ota2_block.spice`. It runs OTA2 alone with ideal sources in place of its neighbours:
VCM at VDD/2, a 2 uA sink on IB, 10 kOhm from VCM into each input and 15 fF of comparator input on
each output. It has two rows:

- The output common-mode error against VCM, the worst of balanced outputs and plus or minus 400 mV
  of held differential output, as the ota2_cm bench of the macro takes it. The limit is the
  specification's 30 mV.
- a1 = R_Z2 C2 / 1 us, read from the integrator's response at 100 kHz on a second copy of OTA2
  with free outputs. The limits are the 1.05 to 2.2 over which the loop is stable.

`signoff run -j 2 signoff/pbx_ota2.toml` ends SIGNOFF PASS with DRC (Magic and KLayout), LVS and
both rows. The extracted figures come from that run, the schematic ones from `signoff sim
signoff/pbx_ota2.toml ota2_block --corner tt,ss_cold,ff_hot --schematic`, at commit
f280bef, except a1 on the extraction, which comes from the same run after C2's contacts were
narrowed (below).

| row | corner | extracted | schematic | limit |
| --- | --- | --- | --- | --- |
| output common-mode error | tt | 3.20 mV | 3.20 mV | at most 30 mV |
| output common-mode error | ss_cold | 4.86 mV | 4.86 mV | at most 30 mV |
| output common-mode error | ff_hot | 5.65 mV | 5.65 mV | at most 30 mV |
| a1 | tt | 1.649 | 1.612 | 1.05 to 2.2 |
| a1 | ss_cold | 2.054 | 2.008 | 1.05 to 2.2 |
| a1 | ff_hot | 1.291 | 1.261 | 1.05 to 2.2 |

The common-mode error is a DC figure, so the layout leaves it as it is. OTA2 draws 11.65 uA at tt
in the same bench, on the schematic and on the layout alike.

### a1 on the layout

The first layout raised a1 by 6 to 7% at every corner (1.713 at tt). Removing the extracted
capacitors of single nets from the tt run showed where it came from:

| capacitors removed | a1 at tt |
| --- | --- |
| none | 1.713 |
| those of CP and CN | 1.621 |
| those of SA and SB | 1.672 |
| those of FP and FN | 1.722 |

Most of it was C2's own. Magic counts the top plate's metal4 over the bottom plate as a capacitor
beside the plate's own, 55 fF on a 25 um plate with the generator's full contact, although the
top plate lies between the two. The plates are now drawn with the contact as a narrow strip down
the middle (ccov 1), as C1's are, and the strap from the left ends on that strip. That leaves the
15 fF from each bottom plate to the substrate, which is real. The rest is at SA and SB, where 32 fF
of p-well junction to the deep n-well and 34 to 41 fF of wiring give the degenerated pair a phase
lead at 100 kHz, which the reading counts as a longer R_Z2 C2 (see the note on a1 and the
degeneration's wiring). a1 now stands 2 to 2.5% above the schematic's, and 7% inside the loop's
stability limit at ss_cold.

### Common-mode loop

The macro's ota2_loop bench opens the common-mode loop at the sense gates. In the extraction it
finds XMTP and XMTN by model, size and gate net and moves their gates to two new ports, so the
bench runs on the merged extraction like every other macro bench (the results table of the
README gives its figures).

## Extracted netlist

Magic's netlist is flat, with one device a finger and the schematic's names with the hierarchy
joined by underscores. The nets of the core that the ota2_cm bench probes are:

| in the schematic | in the extraction |
| --- | --- |
| xota2.xcore.cmx | xota2.xcore_cmx |
| xota2.xcore.fp | xota2.xcore_fp |
| xota2.xcore.fn | xota2.xcore_fn |
| xota2.xcore.csa | xota2.xcore_csa |
| xota2.xcore.csb | xota2.xcore_csb |

The two triode sense devices are the only nfet_01v8_lvt of w = 0.5 and l = 3.5 with their drain
on xcore_cmx. Their gates are the ports OUTP and OUTN, for example
`X33 xcore_cmx OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt ... w=0.5 l=3.5 nf=1` in the merged
netlist. XMTR has its drain on xcore_rtri and its gate on VCM, and the two dummies of that size
have every terminal on VSS. The device numbers follow Magic's extraction order and change with the
layout.

`make build/merged/pbx_ota2.spice` writes the merged netlist for the macro's benches. There the
folding sources, whose fingers share a diffusion, become two devices of w = 10 and nf = 2, while
the two units of XM1A, XM1B and XM1R stay two devices each (w = 8), since each sits in its own
p-well with whole diffusions, and keep their own mismatch draws.

## Not done

- Antenna rules are not run by the sign-off tool.
- Mismatch is not simulated on the layout.
- OTA2 draws 11.65 uA against the 8 uA of the block budget, on the schematic as on the layout.
