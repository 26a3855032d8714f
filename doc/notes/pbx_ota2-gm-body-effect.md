# G_m2 lost to the input pair's body effect

## What failed

With the degenerated NMOS input pair's bulk on VSS, G_m2 came out at 3.3 uS against 4 uS at tt in the ota2_loop testbench (schematic). The shortfall was larger than the 2/gm of the pair could explain.

## Cause

A degenerated device whose bulk is fixed gives i = gm v / (1 + (gm + gmb) R), so for large R the transconductance tends to 1/(n R) rather than 1/R. The slope factor n is about 1.3 here and moves with process, bias and temperature, so G_m2 would not track R_Z2 and C2/G_m2 would not track a1.

## Fix

The pair (and its replica in the CMFB) sits in its own p-well in deep n-well with bulk tied to source. G_m2 is then 2/(R_deg + 2/gm), and R_deg is fifteen of the same 40 kOhm xhigh_po units that make up R_Z2 (ten in the first cut, before the integrator swings asked for a lower G_m2). The product G_m2 R_Z2, read as the integrator's flat gain above the zero, now stays within 0.476 to 0.479 over the four signoff corners (ota2_loop testbench, schematic). The layout needs a deep n-well for the two input devices and the replica device, each in its own p-well. The p-well junctions (roughly 30 fF on each source node) are not in the schematic yet, because the PDK's pw2dn parasitic diode made the ngspice operating point fail.
