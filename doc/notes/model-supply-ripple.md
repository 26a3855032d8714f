# Supply ripple folds quantization noise into the band

## What failed

With the supply ripple in the model's bridge, DAC and trim currents, 10 mV peak of ripple at
200.2 kHz takes the model's SNDR at tt from 77.2 dB to 58.1 dB, and 20 mV to 51.4 dB, against the
specification's 66 dB (`make ripple`, recorded in the ripple table with every corner). Ripple
below about 50 kHz costs under 1 dB, and ripple within a few hundred Hz of fs, 2 fs or 3 fs costs
nothing. The loss is worst from about 150 to 500 kHz.

## Cause

The feedback DAC's differential current is VDD(t)/R_DAC, so the charge that each bit feeds back
is scaled by 1 + ripple/VDD. That multiplies the bitstream, and with it the shaped quantization
noise, by the ripple, and moves the noise that lies within 1 kHz of the ripple frequency down to
the band. The noise is strongest between about fs/8 and fs/2, which is where the ripple hurts.
The bridge current follows VDD too, but it is a small signal, so the readout stays ratiometric
only for ripple that is slow against the band. Near multiples of fs the NRZ pulse averages the
ripple over a whole clock, which cancels it. The in-band spectrum at 200.2 kHz shows a raised
floor, not a single spur.

## Fix

Not fixed in the design yet. The datasheet states the ripple that keeps 66 dB by frequency, from
the ripple table. The candidate is a low-pass filter on the DAC's reference, well below 50 kHz, at the
price of the readout no longer being ratiometric above its corner. It has not been tried. The model bench
prints the SNDR with 10 mV at the sweep's worst frequency as `sndr_ripple_db`.
