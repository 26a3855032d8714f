# Panbrix

Panbrix is a SKY130 hard macro that turns a 3.5 kOhm piezoresistive Wheatstone bridge into a 1 MHz
bitstream. The bridge outputs are the virtual grounds of the first integrator, so the bridge itself
is the input resistor of a chopped, second-order feedforward continuous-time sigma-delta modulator.
OTA1 is chopped at exactly the sampling frequency, which moves its offset and flicker noise to the
loop's noise notch at fs. The bridge, the feedback DAC and the trim DAC all hang off VDD, so the
readout is ratiometric and the ones-density is 0.5 + dR/40 Ohm for an arm change dR. A 7-bit trim
DAC cancels sensor offsets of up to about +/-13 Ohm in 0.25 Ohm steps.

```
 VDD --R1--+--R2-- VSS                 CHOP_EN  CLK  RST_N
 VDD --R3--+--R4-- VSS                    |      |     |
           |                     +--------+------+-----+---+
   BRP/BRN | 5 pF each           |         pbx_ctrl        |---> BS
           v                     +---+-------+-------+-----+
   +-------+----------+  CHOP        |       |       | INT_RST
   | virtual ground   |<-------------+       |       |
   | pbx_ota1 + C1    |--V1--> pbx_ota2 --V2--> pbx_cmp --Q/QB--+
   +---^--------^-----+    (Gm, C2, R_Z2)       (StrongARM, SR)  |
       |        |                                                |
   pbx_fbdac  pbx_trim <-- TRIM6..TRIM0                          |
       ^---------------------------------------------------------+
   pbx_bias feeds OTA1 and OTA2 (beta multiplier with start-up, VCM = VDD/2)
```

| pin | direction | domain | description |
| --- | --- | --- | --- |
| VDD | supply | 1.7 to 1.9 V | macro supply, and the bridge's excitation from the same rail |
| VSS | supply | 0 V | ground, substrate |
| BRP | analog inout | VDD/2 | bridge output with R1 to VDD and R2 to VSS, a virtual ground of the first integrator |
| BRN | analog inout | VDD/2 | bridge output with R3 to VDD and R4 to VSS, the other virtual ground |
| CLK | input | VDD | 1 MHz sampling clock with 50% duty, the comparator decides on its rising edge |
| RST_N | input | VDD, asynchronous | active-low reset, released through a two-stage synchroniser |
| CHOP_EN | input | VDD | high in operation, low holds OTA1's choppers in phase A (a test state) |
| TRIM6 to TRIM0 | input | VDD, static | offset trim code in binary, code 64 is zero and one code is 0.25 Ohm of arm change |
| BS | output | VDD, CLK | bitstream registered on the falling edge of CLK, ones-density 0.5 + dR/40 Ohm |

## Results

The figures come from the whole CI run (`.ci/run`, with `signoff run signoff/panbrix.toml`) of
2026-12-20 in a fresh clone of commit 241a7b7. It gave the same figures as the earlier whole run on
the same circuits, and its trim_check printed 0.0039 at tt and 0.0078 at ss_hot. Every figure is from the schematic, with junction
areas and estimated wire loads. No block is drawn yet, so nothing here is extracted, and the model
rows have no model to run. The worst figure is over the specification's corners (tt, ss_cold,
ss_hot, ff_hot) and, for the ones-density rows, over -3, 0 and +3 Ohm.

| row | limit | worst figure | where | status |
| --- | --- | --- | --- | --- |
| readout white noise, bridge excluded (.noise estimate, choppers held) | at most 14 nV/rtHz | 7.62 | ss_hot | met |
| SNDR in 1 kHz on the model | at least 66 dB | | | pending, no model yet |
| SNDR with bridge noise on the model (stretch) | at least 66 dB | | | pending, no model yet |
| ones-density error at -3, 0, +3 Ohm, typical | at most 0.03 | 0.0031 | tt, -3 Ohm | met |
| ones-density error at -3, 0, +3 Ohm, every corner | at most 0.05 | 0.015 | ss_cold, +3 Ohm | pending, the ff_hot run at 0 Ohm is voided by a simulator latch flip |
| ones-density error with mismatch, 4 samples | at most 0.03 | 0.0039 | tt, 0 Ohm | met |
| first integrator peak swing | at most 400 mV | 442 | ff_hot, +3 Ohm | pending, missed at ff_hot, and the ff_hot run at 0 Ohm is voided |
| second integrator peak swing | at most 400 mV | 464 | ff_hot, +3 Ohm | pending, missed at ff_hot, and the ff_hot run at 0 Ohm is voided |
| residual offset after trim, on the model | at most 0.25 Ohm | | | pending, no model yet |
| residual offset after trim with mismatch, on the model | at most 0.25 Ohm | | | pending, no model yet |
| ones-density error at the trim code found, five offsets | at most 0.03 | 0.0078 | ss_hot | pending, the ss_cold and ff_hot runs are voided by simulator latch flips |
| OTA1 phase margin | at least 55 deg | 85.2 | ss_cold | met |
| OTA1 CMFB phase margin | at least 45 deg | 93.8 | ss_hot | met |
| OTA2 CMFB phase margin | at least 45 deg | 105.8 | ff_hot | met |
| bias start-up to 1% after a 10 us ramp | at most 20 us | 10.1 | ss_cold | met |
| macro supply current, bridge excluded | at most 250 uA | 209.6 | tt, 0 Ohm | met |
| model against transistors, ones-density | at most 0.02 | | | pending, no model yet |
| logic bench, reset test, flow violations and slack | 0 failures, 0 unknowns, 0 violations, 0 ns | | | pending, not built yet |

Other figures of the same runs: the mid-band loop gain of OTA1 (g_m1 R_s) is 2.44 at ss_cold and
ss_hot, 2.85 at tt and 3.38 at ff_hot, and a1 is 1.60 at tt, 2.06 at the slow corners and 1.21 at
ff_hot (ota1_loop and ota2_loop benches).

## Running it

Two commands do everything on a fresh machine of this kind, from the project's root:

| command | what it does |
| --- | --- |
| `make` | builds the logic into kit cells and OTA1's layout, extracts it, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs pytest if needed and runs the measurement tests |

CI runs `bash .ci/run`, which installs the Debian and Python packages it uses, prints the pending
list, runs `make test` and `make`, and prints its wall time and CPU time at the end.

The project needs `signoff`, the sign-off tool of this design flow, on the PATH, with ngspice,
Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

| command | what it does |
| --- | --- |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner, with its mismatch samples where a row has them |
| `make layout` | OTA1's GDS, `build/layout/pbx_ota1.gds` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`runs/crossings.toml`, recorded in `doc/crossings.rst`) |
| `make untrimmed` | the whole macro at -12 and +12 Ohm and code 64 at ss_cold and ff_hot (`runs/untrimmed.toml`) |

## Layout of the project

| path | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and the wiring-only `pbx_top` |
| `layout/pbx_ota1.tcl` | OTA1's layout, drawn by Magic's device generators at build time |
| `rtl/pbx_ctrl.sv` | clock, reset and bitstream logic |
| `benches/` | ngspice testbenches that the sign-off configurations name |
| `panbrix/` | measurements on simulation output, the trim search, the logic netlister, the clock writer and the extracted-netlist tools |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `runs/` | configurations of the recorded runs outside CI |
| `scripts/` | synthesis and the layout picture |
| `tests/` | tests of the measurements (`tests/cases/` for inputs the project writes, `tests/faults/` for planted faults) |
| `doc/` | design review, OTA1's layout, the crossing runs, and short notes on each design failure met |

The logic is synthesised to sky130_fd_sc_hd at build time and turned into a subcircuit of kit cells
by `panbrix/netlist.py`, so every macro bench simulates it as transistors. The netlister also
writes a copy of each kit cell it uses with junction areas, because the kit's cells have none. Each
port of the logic is buffered, because a flop clocked straight from a slow CLK edge lets D race
through.

OTA1 is drawn, and every bench of `signoff/panbrix.toml` simulates its extracted netlist. Magic
writes one device a finger (548 devices), which made a whole-macro run several times slower, so
`panbrix/merge.py` writes the fingers of each transistor back as one multi-finger device, with
every parasitic capacitor kept. The sign-off tool checks that netlist against the schematic and
against Magic's capacitance. On the ota1_loop bench at tt the merged netlist gives the same phase
margin (83.6 against 83.5 degrees) and input capacitance (4.26 against 4.24 pF) as Magic's own.

## Simulation run time

A whole-macro density run is 290 us of simulated time: the 10 us supply ramp, reset released at
12.5 us, then 16 settling and 256 counted clocks. In the CI run of commit 29c9473, the run at tt
and 0 Ohm took 29,331 time points (1,181 rejected) and 116,301 Newton iterations, and 835
CPU-seconds with eight runs at once on 8 cores. That is well over the plan's budget of 4
CPU-minutes a run, and no run could be timed alone on this machine. The whole CI run has 36 such
runs (16 density runs and 20 in trim_check) and printed CI_TIME at its end, against the 30
minutes on 8 cores and 200 CPU-minutes that it should take. Both stay open in `signoff/pending`
(item ci_time). The design notes on the whole-macro run time and on latch flips give the profile,
the levers tried and the check against a run at reltol 1e-4.
