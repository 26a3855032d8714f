# pbx_cmp layout: input pair dummies that LVS kept

## What failed

LVS of a comparator layout with the dummies of the input pair on TAIL found three nfet_01v8_lvt
devices in the layout against two in the schematic, and a TAIL net that did not match (lvs check
of the comparator's own configuration).

## Cause

The dummies had their source and drain on TAIL but their gate on VSS. LVS drops a dummy as
shorted only when its gate, source and drain are on one net, so the two parallel dummies stayed in
as a device of their own.

## Fix

The dummies then had their gate on TAIL as well, which LVS dropped. They had been on TAIL to give
the outer units of a single ABBA row the same neighbour as the inner ones. The cross-coupled quad
of the final layout no longer needs that, so its dummies have every terminal on VSS.
