# pbx_ota1 layout: serpentine resistors extracted too long

## What failed

LVS of the first layout found XRF at L = 176.98 um against 175 um in the schematic, 1.1% and so
outside the 1% that LVS allows. XRA and XRB came out at 52.36 um against 52 um (lvs check of OTA1's
own sign-off configuration).

## Cause

XRF and XRA/XRB are drawn by the PDK's generator as serpentines (seven and five segments). Magic
counts part of every bend in the length, so seven 25 um segments extract as 176.98 um.

## Fix

The segments are shortened until the extracted length matches: seven segments of 24.625 um give
175.01 um and five of 10.33 um give 52.01 um. A change in the number of segments needs the same
check, because the share of each bend is not a fixed amount.
