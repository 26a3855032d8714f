# pbx_bias start-up

The start-up of the beta multiplier now hangs off the VCM divider. The divider's lower half is split, and its bottom 2 MOhm leg (node X) is shorted by the detector XMD, whose gate is VGN. While the core is off, X sits near VDD/2 and XMS pulls VGP towards VSS, which turns the PMOS mirror on. Once VGN rises, XMD pulls X to a few millivolts and XMS is off. The start-up carries no current of its own, and the only cost is about 2 mV of VCM offset from the on-resistance of XMD.

## What failed

Three earlier start-ups failed in the startup testbench.

| start-up | failure | cause |
|---|---|---|
| long PMOS pull-up on X (2 x 0.42/20) with its gate on VGN, XMS from VGP to VGN | with XMS removed the core still started, at 12.2 us (tt) and 10.1 us (ff_hot) | about 140 fF of pull-up gate capacitance coupled VGN to VDD during the ramp, and the core started from that charge |
| NMOS diode (0.42/4) from VGP to VGN | settle_us = 24.8 at ss_cold | at 1.7 V the PMOS threshold (about 1.1 V) leaves the diode below threshold, so only a subthreshold current grows the loop |
| LVT PMOS pull-up from VCM to X, gate on VGN | settle_us = 24.6 at ss_cold, VCM 50 mV low at ff_hot | X reaches only VDD/2, too little to pull VGP down through XMS with its source on VGN, and at ff_hot the pull-up stayed on and loaded VCM |

A pull-up of long pfet_01v8 (0.42/20) also stopped ngspice at the ss corners with "Fatal: Pclm is not positive", so the kit has no usable model there.

## Fix

The divider-leg detector gives X a static high level without any extra current, and the gate of XMS is the only load on X. The gate reservoirs XCP (VGP to VDD) and XCN (VGN to VSS) hold the zero-current state through the ramp. With XMS disconnected the core stays off at every corner, so settle_us reads 60, the run length, and the bias_startup row fails as it should.
