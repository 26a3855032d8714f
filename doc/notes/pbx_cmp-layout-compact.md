# pbx_cmp layout: decision too slow for the macro

## What failed

The comparator drawn in rows and routing channels met its 10 ns delay row, but it took 5.32 ns
from CLK to Q at tt, 8.73 ns at ss_cold and 3.80 ns at ff_hot (cmp bench, extracted layout of
commit 954da3d), against 0.93, 1.46 and 0.71 ns on the schematic. In whole-macro runs on that
extraction the comparator resolved 4 to 9 ns after the clock edge, when ngspice's time step had
grown past 1 ns again, and a Newton step taken across the decision put the feedback DAC's
behavioural resistors on a false solution of hundreds of volts.

## Cause

The channels, riser columns and shields of the shared procedures put 14 to 27 fF of wiring on
every node of the decision path (22.7 fF on XP, 21.5 fF on A), against a few femtofarads of
device load. The input pair must discharge XP and XN by a threshold before XM3 and XM4 conduct,
and the cross-coupled pair must then move A and B, so the delay follows the wiring on those four
nodes. The devices' sizes were never the limit.

## Fix

- The comparator is redrawn in the kit's layers with shared diffusion and wires of a few microns:
  the input quad directly under XM3 and XM4 in the same diffusion, XM5 and the precharge devices
  in one diffusion above them, and the buffers and latch above that (Comparator layout,
  Floorplan). XP now carries 1.52 fF of wiring and A 2.57 fF.
- With so little capacitance on each node, the couplings to lines that move at the clock edge
  set the threshold. A first version of the compact layout ran CLK under the INP track only and
  the TAIL bar over the INN track only, which gave INP 0.006 fF more coupling to CLK and INN
  0.006 fF more to TAIL. It read thresholds of -650, -600 and -700 uV at tt, ss_cold and ff_hot
  (cmp bench, extracted, not committed), most of the 1 mV that the alternating inputs allow. A
  second TAIL bar below the input tracks, the XMT gate contacts level with the middle of the
  tracks, and CLK moved to risers at the cell's edges brought both differences under 0.0005 fF
  and the thresholds to -50, 0 and -50 uV.
- At commit 263ee4e the cmp bench gives 1.24 ns at tt, 2.03 ns at ss_cold and 0.94 ns at ff_hot on
  the extracted layout, 1.3 to 1.4 times the schematic's, with no wrong decision and 50 uV of
  hysteresis at each corner. The comparator's delay row now holds it to 2.5 ns, so a layout that
  slows the decision again fails its own sign-off before it reaches the macro.
