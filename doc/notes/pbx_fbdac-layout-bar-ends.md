# pbx_fbdac layout: DP beside the virtual grounds

## What failed

The first layout of the feedback DAC drew XRP and XRN as four bars each (P N N P P N N P). Its
extracted netlist (pex check of the DAC's own sign-off configuration) coupled DP to OUTN by
4.77 fF but DN to OUTP by only 0.08 fF, while DP and DN each coupled about 4.8 fF to their own
output. A switching line must couple alike to both virtual grounds or be shielded from them.

## Cause

With an even number of bars a resistor ends at the same end of the array as it starts. Every
terminal of XRP and XRN therefore left the array at the bottom, and their stacks stood side by side
on the right in the order DN, OUTN, DP, OUTP. The metal3 stubs from those stacks climb about 35 um
to the channel, so DP ran beside both outputs and DN beside OUTN alone.

## Fix

XRP and XRN are five bars each (P N N P P N N P P N), and XRFH and XRFL alike. Each resistor now
starts at the bottom of its array and ends at the top, so DP and DN leave below the array and OUTP
and OUTN above it, and the outputs' stubs start above the bars. The stacks stand in the order DN,
DP, VSS, OUTN, OUTP. Every coupling of Q, QB, DP or DN to OUTP or OUTN is now at most 0.09 fF. Five
bars a resistor give up the common centroid, and the two centroids lie 0.38 um apart.
