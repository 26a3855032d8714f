# pbx_cmp layout: threshold moved by the wiring

## What failed

The first layout drew the comparator the way OTA1 is drawn, in two rows with the tracks of each
channel in the order of the shared procedures and the risers at the right edge. LVS and DRC passed,
but the cmp bench on the extracted layout got 10 of the 20 alternating decisions wrong at tt, and
neither ramp of plus and minus 1 mV moved the output (threshold_uv = 1000).

Two later layouts, in one row with the B side mirrored and XM1 and XM2 as units in ABBA order,
still read threshold_uv = -1000 at tt in the same bench.

## Cause

The StrongARM's threshold follows the difference of the capacitance on its two sides, and the
schematic's nodes carry only a few femtofarads of their own, so the wiring decides it:

- In the first layout XP carried 50.1 fF and XN 43.5 fF, because XP's track started further left
  and both ran on to the risers at the right edge.
- In the ABBA row the XN unit sat beside the other XN unit and the XP units beside TAIL, so the
  couplings of the inputs to the drains came out unequal: 0.66 fF from INP to XP against 0.79 fF
  from INN to XN. Through the kickback into the 160 kOhm source, that 0.13 fF alone moved the
  threshold by several millivolts.
- The second net of every pair sat one track higher than the first, so its stubs were 0.8 um
  longer beside the same neighbours, which put 0.3 fF more on XN and on B.

## Fix

- The whole comparator is drawn as its own mirror image with the nets of each pair exchanged, so
  every net of the B side is the flipped copy of its A side twin (procedure `mirror`).
- The input units form a cross-coupled quad over two rows, mirror images of each other, instead of
  one ABBA row, which keeps both the common centroid and the mirror symmetry.
- The stubs of the lower track of a pair are carried up to the upper track, and the second track is
  made the exact mirror of the first (procedure `match_pairs`).
- Nets that join two rows climb on risers in the middle gap, placed symmetrically, instead of at
  the right edge.

The decision path's pairs then differ by less than 0.02 fF in total, and the cmp bench gives no
wrong decision and 50 uV of hysteresis at tt, ss_cold and ff_hot on the extracted layout.
