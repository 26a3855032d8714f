# pbx_ota1 layout: contact enclosures in the tap rings

## What failed

DRC of the first layout found li.5, licon.7 and m1.4 errors at the ends and corners of the n-well
rings around the isolated p-wells and of the outer guard ring, and m1.4 errors at the heads of the
poly resistors (drc check of OTA1's own sign-off configuration, KLayout deck and Magic).

## Cause

The rings were painted with the contact as wide as the tap, the local interconnect and metal1, so
each contact had no margin left in the direction along the ring's ends. At the resistor heads the
mcon area was wider than the metal1 drawn over it.

## Fix

A ring is now 0.9 um of tap with 0.7 um of local interconnect and metal1 on it, a 0.4 um strip of
tap contact and a 0.3 um strip of mcon, all centred. The metal1 over a resistor head is 0.05 um
wider than the head on each side and its mcon 0.04 um narrower.
