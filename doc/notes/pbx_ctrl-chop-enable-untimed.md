# CHOP_EN was left untimed by a generated clock on CHOP

## What failed

The first constraints of the flow bench declared both CMP_CLK and CHOP as forwarded clocks, with a generated clock on each output port. The flow passed, but a timing run on its routed database (`check_setup -verbose`, slow and fast corners, parasitics from the flow's own extraction) found no timed path from CHOP_EN at all. The path from CHOP_EN through the AND gate ended at the output buffer of CHOP, because that pin had become a clock source.

## Cause

In OpenSTA a generated clock on a port turns the port into a clock source, so data arriving there has no endpoint. Nothing bounded CHOP_EN, which gates the chopper clock.

## Fix

CHOP now gets no generated clock. CHOP_EN is given an input delay from the falling edge of CLK, since it may only move while CLK is low, and a 50 ns maximum delay to CHOP. The same check on the new run reports that path at 11.6 ns against 50 ns at the slow corner and 10.6 ns at the fast corner, and only CMP_CLK, which is a pure clock forward, stays without an output delay.
