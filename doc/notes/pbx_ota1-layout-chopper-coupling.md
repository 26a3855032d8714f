# OTA1 layout: one-sided coupling of the phase and bias lines

The first layout gave OTA1 a chopped residual offset of about +0.1 Ohm of arm change that the
schematic does not have (ota1_residual bench, extracted against schematic). The channel tracks and
the risers were ordered by net name, so every net ran for a hundred microns or more beside its
alphabetical neighbours. That put chb beside g1 (20.5 fF, against 3.9 fF to g2), nb beside g2 and
o1, pbf beside o2 and f2, and IB beside INN, each with well under 1 fF to the other side of the
pair. A phase line that couples to one gate only puts the same charge on it at every CHOP edge,
and the input chopper sends it to INP on one edge and INN on the next, which is a DC current.
Bias lines carry the chopping glitches of the mirrors and do the same on a smaller scale. Inside
the output chopper the folding nodes f1 and f2 took the same kind of charge from chb, cmy, nb and
pbf.

The fix is in the order of the tracks. Every differential pair of the signal path (g1/g2, INP/INN,
d1/d2, f1/f2, n1/n2, o1/o2) now sits last in its channel and in the riser bank, between two VSS
shields, and every other net stays outside the shields. The coupling bench checks the result on
the extracted netlist, and the ota1_residual bench shows the offset back near the schematic's.
