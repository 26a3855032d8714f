# Model run at 1.8 V at every corner

## What failed

The first model and trim benches gave the model every parameter from the block simulations but
left its supply at the default 1.8 V. At ss_cold (1.7 V) the block simulations' DAC and trim
currents were those of 1.7 V while the model's bridge current was that of 1.8 V, so every input
read 6% large. The model bench at ss_cold still read an agreement of 0 against the transistor run
at +3 Ohm, because a 256-clock count cannot see 0.005 of density with any certainty, and the trim
bench at ff_hot printed residuals computed at the wrong supply (`signoff sim
signoff/panbrix.toml model --corner ss_cold` and `trim --corner ff_hot`, OTA1 extracted).

## Cause

The supply is not a block figure. The block simulations return what they measure, and the bench
has to add what belongs to the corner itself.

## Fix

The benches set the model's supply from the corner (`blocks.corner_parameters`), with a test
that a corner at 1.7 V reaches the model. The reruns at ss_cold, ss_hot and ff_hot print
`param_vdd` as 1.7, 1.7 and 1.9, and an agreement of 0.0039, 0.0078 and 0.0039.
