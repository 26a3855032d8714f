# pbx_cint1 layout: metal4 over the top plates counted as capacitance

## What failed

With the plates drawn by the PDK's generator as it comes (contact and metal4 over the whole top
plate), the extracted C1 read 73.62 pF a side at tt against 70.20 pF for the schematic, 4.9% high
(cint1_block bench, extracted and schematic). The extracted netlist had 3.42 pF from INP to OUTN
and from INN to OUTP on top of the 39 MIM devices of each side.

## Cause

Magic's extraction rules for the PDK keep the MIM layers out of the order of the metal planes, so
the top plate does not stand between metal4 and metal3. Every square micron of the top plate's
metal4 then counts as metal4 over metal3 (84 aF/um^2, plus its edges), 88 fF for a 29.85 um
plate. On silicon the top plate lies between the two metals at metal4's potential, so that
capacitance is not there, and the kit's model of the MIM already holds the plate's area and
perimeter.

## Fix

The plates are drawn with the generator's `ccov 1`, so the contact and its metal4 are one strip
0.33 um wide down the middle of each top plate, and the tab to the channel starts from that strip.
The extracted C1 is now 70.74 pF at tt. By Magic's coefficients about 5 fF a plate remains from the
strip, 0.2 pF a side, and the rest of the 0.54 pF over the schematic is the wiring beside each
plate. The top plate is now contacted along one line instead of all over. The kit's model takes its
series resistance from the full contact and gives no sheet resistance for the top plate, so we
have not checked what the strip adds. Any other block drawn with the generator's full contact
has the same error in its extraction.
