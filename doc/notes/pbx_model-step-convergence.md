# Model swings that moved with the time step

## What failed

The first version of the real-number model stepped V1 with a forward Euler step of its leak (C1 against OTA1's finite gain). With nominal parameters, noise off and a 2 mV chopped offset, 8192 clocks at +11 Ohm gave a peak |V2| of 168 to 170 mV at 1, 2 or 4 steps a clock, 147 mV at 8 or 16 and 163 mV at 32 (model, nominal parameters, run through `panbrix.model.run`). The density was the same at every step count.

## Cause

The Euler step changes V1 by up to a few microvolts a step, by an amount that depends on the step. That is harmless in itself, but sooner or later it flips a comparator decision, and from there on the run follows another trajectory. A peak over thousands of clocks is an extreme value, so two trajectories with the same statistics can differ by 15% in it.

## Fix

V1 and the integral of V1 that drives C2 are now stepped with the exact solution of the leaky integrator, and every port event (clock edge, comparator and DAC delay) splits the step it falls in. With the inputs held over each step, the result no longer depends on the step length. The same DC runs now give the same ones count and the same peaks, to the printed digit, from 1 step a clock up to 32. The grid step now only samples the tone, the white noise, a clip and the peaks.

At 1 step a clock with the 3.8 Ohm tone on +3 Ohm, the peak |V2| is 2.5% above the value at 2 steps, because the tone is then sampled once a clock. The model therefore runs at 2 steps a clock, and the model's convergence test holds 2 against 4 steps to 1 count in 1000 of density and 1% of each peak.
