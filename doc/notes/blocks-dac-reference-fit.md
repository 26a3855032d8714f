# DAC reference fit refused a mismatch sample

## What failed

In a clean-clone CI run of commit 0a2ca06 the trim bench stopped at tt, mismatch sample 3: "a pole
and a zero miss the reference's response by 11%". The nominal runs and the other samples passed, so
residual_after_trim_mismatch had no value for that sample and the configuration failed.

## Cause

The block deck `benches/model_dac_reference.spice` sweeps the DAC current's response to the supply
from 100 Hz to 10 MHz, and the fit was judged by its largest relative error over the whole sweep.
Above a few MHz the response is a floor of about 1.3% of its DC value. In sample 3 the fit missed
that floor by 0.14% of DC at 10 MHz, which is 11% of the floor, while it held within 0.6% up to
1 MHz and 2.9% at 3.2 MHz. The model never runs ripple above the 3 MHz of the ripple sweep.

## Fix

The fit still uses every frequency, but its error is judged up to 3.2 MHz (`REFERENCE_FIT_TOP_HZ`
in `panbrix/blocks.py`), with the same 10% bound. The response of sample 3 is kept as a test case
(`tests/cases/dac_reference_tt_sample_3.txt`), beside a test that a 30% miss inside that band still
fails. The trim bench at tt then passed with every sample (`signoff sim signoff/panbrix.toml trim
--corner tt`, residual at most 0.0219 Ohm).
