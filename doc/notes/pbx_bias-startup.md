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

The divider-leg detector gives X a static high level without any extra current, and the gate of XMS is the only load on X. The gate reservoirs XCP (VGP to VDD) and XCN (VGN to VSS) hold the zero-current state through the ramp. With XMS disconnected the core stays off at every corner, so settle_us reads 60, the run length, and the bias_startup row fails as it should. That still holds with OTA1 and OTA2 as the loads (startup bench, all four corners, with the planted fault applied to a copy).

## Start-up of the consumers

The startup testbench now loads pbx_bias with pbx_ota1 (with C1 and a balanced bridge) and pbx_ota2, wired as in pbx_top. INT_RST is driven high with the supply and released at 15 us, and OTA1's and OTA2's own supply currents stand for the mirrors inside them. settle_us is the last of the four currents (both bias lines and both supplies) to come within 1% of its final value, taken on 0.5 us running averages so that the switching spikes of the reset and chopper drivers do not count.

### What failed

OTA1's supply current settles at 32.2 us at tt, 38.4 us at ss_cold, 35.0 us at ss_hot and 14.1 us at ff_hot, against the specification's 20 us (startup bench, schematic). OTA2's supply current settles by 11.0 us at every corner.

### Cause

OTA1's mirror gates (pbf) sit behind its 1 MOhm, 3.4 pF bias filter. The bypass that is meant to short the filter while RST is high is a PMOS (XMFB) with its gate at VSS, but both of its terminals sit at the IB diode's voltage, about 1.3 V below VDD (0.50 V at tt, lower at the slow corners). Its gate-source voltage is then well short of a PMOS threshold, so the bypass stays off. pbf follows VDD through the filter's MOS capacitor during the ramp and then discharges through 1 MOhm, so OTA1 still settles at the filter's pace.

### Fix

The bypass XMFB is now an NMOS (0.42/0.15) with its gate on RST, and the inverter that drove the
PMOS is gone. With the extracted OTA1 the startup bench settles at 10.6 us at tt, 11.03 us at
ss_cold, 10.81 us at ss_hot and 10.1 us at ff_hot (OTA2's supply is the last at ss_cold), and the
release at 15 us moves no current by 1%. The datasheet can therefore give 15 us from the start of
the supply ramp as the least time before INT_RST falls, which RST_N released at 12.5 us gives.
