# Panbrix

Panbrix is a SKY130 hard macro that turns a 3.5 kOhm piezoresistive Wheatstone bridge into a 1 MHz
bitstream. The bridge outputs are the virtual grounds of the first integrator, so the bridge itself
is the input resistor of a chopped, second-order feedforward continuous-time sigma-delta modulator.
OTA1 is chopped at exactly the sampling frequency, which moves its offset and flicker noise to the
loop's noise notch at fs. The bridge and the trim DAC hang off VDD, and the feedback DAC off two
references filtered from VDD with a pole near 20 kHz, so the readout is ratiometric in the band,
supply ripple above the band does not scale the fed-back charge, and the ones-density is
0.5 + dR/40 Ohm for an arm change dR at typical. A 7-bit trim DAC cancels sensor offsets of up to
about +/-13 Ohm in 0.25 Ohm steps.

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
| BS | output | VDD, CLK | bitstream registered on the falling edge of CLK, ones-density 0.5 + dR/40 Ohm at typical |

## Results

The figures come from the whole CI run (`.ci/run` in a fresh clone with an empty HOME) of commit
36153c8 on 2026-12-22, which ended SIGNOFF PASS on every configuration. Transistor figures
simulate every analog block from its extracted layout (capacitance only), merged by
`panbrix/merge.py`, with the estimated wire loads between the blocks in `cells/pbx_top.spice`
until the top is drawn. The sign-off tool's table calls the rows that simulate pbx_ctrl "met on the
schematic", because the logic is simulated from its synthesized netlist and not from its routed
layout; every analog block in those runs is extracted. The logic runs as XSPICE primitives,
except in the supply-current run, which simulates it as kit transistors. Model figures come from
the real-number model with that corner's block simulations. The worst figure is over the
specification's corners (tt, ss_cold, ss_hot, ff_hot) and, for the ones-density rows, over -3, 0
and +3 Ohm. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| row | source | limit | tt | worst | where | status |
| --- | --- | --- | --- | --- | --- | --- |
| noise_white | .noise estimate, choppers held, extracted | at most 14 nV/rtHz | 6.66 | 8.06 | ss_hot | met |
| sndr | model | at least 66 dB | 71.6 | 71.6 | tt | met |
| sndr_bridge (stretch) | model | at least 66 dB | 70.5 | 70.5 | tt | met |
| ones_density_tt | extracted | at most 0.03 | 0.0031 | 0.0031 | tt, -3 and +3 Ohm | met |
| ones_density | extracted | at most 0.05 | 0.0031 | 0.0148 | ss_hot, +3 Ohm | met |
| ones_density_mismatch (4 samples) | extracted | at most 0.03 | 0 | 0 | tt, every sample | met |
| int1_swing | extracted | at most 400 mV | 91.6 | 189.8 | ff_hot, 0 Ohm | met |
| int2_swing | extracted | at most 400 mV | 53.9 | 116.6 | ff_hot, -3 Ohm | met |
| residual_after_trim | model | at most 0.25 Ohm | 0.0195 | 0.1379 | ff_hot | met |
| residual_after_trim_mismatch (4 samples) | model | at most 0.25 Ohm | 0.0245 | 0.0245 | tt, sample 3 | met |
| trim_density | extracted | at most 0.03 | 0 | 0.0078 | ss_cold | met |
| ota1_phase_margin | extracted | at least 55 deg | 89.2 | 85.7 | ff_hot | met |
| ota1_cmfb_phase_margin | extracted | at least 45 deg | 94.6 | 94.1 | ss_cold | met |
| ota2_cmfb_phase_margin | extracted | at least 45 deg | 83.3 | 83.2 | ff_hot | met |
| bias_startup | extracted | at most 20 us | 10.4 | 11.2 | ss_cold | met |
| supply_current | extracted, logic as kit transistors | at most 250 uA | 215.4 | 215.4 | tt, 0 Ohm | met |
| model_agreement | model against extracted | at most 0.02 | 0.0039 | 0.0039 | tt, ss_hot and ff_hot | met |
| logic_bench | RTL in Icarus | 0 failures | 0 of 1151 checks | | | met |
| logic_reset | RTL in Icarus | 0 unknown outputs | 0 | | | met |
| flow_violations | routed layout | 0 | 0 | | | met |
| flow_setup_slack | routed layout, slow and fast | at least 0 ns | 19.82 | | slow | met |
| flow_hold_slack | routed layout, slow and fast | at least 0 ns | 0.23 | | fast | met |

The project's own rows, in the same run:

| row | source | limit | tt | worst | where | status |
| --- | --- | --- | --- | --- | --- | --- |
| v2_cm_release | extracted | at most 20 mV | 2.37 | 2.99 | ff_hot, -3 Ohm | met |
| ota1_chop_residual | extracted | at most 0.03 Ohm | 0.0147 | 0.0160 | ss_hot | met |
| sndr_ripple | model, 10 mV at 1.5 kHz | at least 66 dB | 69.9 | 68.8 | ss_cold | met |
| range_deviation | model, at -16 and +16 Ohm | at most 0.02 | 0.0024 | 0.0038 | ss_cold and ss_hot | met |
| ones_density_transistor_logic | extracted, logic as kit transistors | at most 0.03 | 0 | 0 | tt, 0 Ohm | met |
| trim_ladder_dnl (8 samples) | extracted | at most 0.1 LSB | 0.048 | 0.048 | tt, sample 3 | met |
| trim_ladder_monotonic (8 samples) | extracted | 0 falling steps | 0 | 0 | | met |
| ota1_offset_unchopped (8 samples) | extracted | at most 2 mV | 0.46 | 0.46 | tt, sample 5 | met |
| ota1_phase_margin_mismatch (4 samples) | extracted | at least 55 deg | 88.0 | 88.0 | tt, sample 3 | met |
| ota2_cm_error | extracted | at most 30 mV | 3.2 | 5.4 | ff_hot | met |
| ota2_cm_mismatch (8 samples) | extracted | at most 30 mV | 28.3 | 28.7 | ff_hot, sample 5 | met |
| cmp_decisions | extracted | 0 | 0 | 0 | | met |
| cmp_hysteresis | extracted | at most 500 uV | 50 | 50 | every corner, the bench's step | met |
| ota1_swing | extracted | at least 580 mV | 806 | 639 | ss_cold | met |
| ota1_output_chopper_drop | extracted | at most 20 mV | 7.4 | 9.7 | ss_hot | met |

The four planted faults are caught in the same run: the bias start-up device with its drain on VSS
in schematic and layout alike (bias_startup), the trim ladder's top leg drawn one unit short in
schematic and layout alike (residual_after_trim), BS registered on the rising edge (logic_bench),
and a missing gate contact in OTA1's layout (LVS of OTA1's configuration). The first two patch both
views, because a fault in the schematic alone no longer reaches the extracted netlist that the
macro simulates, and one in the layout alone is caught by LVS before any row runs.

Each analog block alone (`signoff/pbx_*.toml`, in the same CI run) ends SIGNOFF PASS, with DRC in
Magic and KLayout, LVS and its rows on its extraction at tt, ss_cold and ff_hot. The datasheet
gives every block row beside the same figure from the schematic. The areas are:

| block | width (um) | height (um) | area (um^2) |
| --- | --- | --- | --- |
| pbx_ota1 | 241.73 | 205.75 | 49,736 |
| pbx_ota2 | 167.39 | 221.64 | 37,100 |
| pbx_cmp | 8.05 | 14.52 | 117 |
| pbx_bias | 135.25 | 165.65 | 22,404 |
| pbx_fbdac | 232.62 | 185.02 | 43,039 |
| pbx_trim | 442.72 | 719.28 | 318,440 |
| pbx_cint1 | 373.96 | 445.06 | 166,434 |
| sum | | | 637,270 |

The drawn blocks cost SNDR. The feedback DAC's switched nodes carry about 40 fF each in the
extraction against the 5 fF the schematic estimated, so the references droop more with each DAC
edge, and the model's sndr at tt fell from 76.6 dB to 71.6 dB. Every SNDR row keeps at least
2.8 dB in hand (design review, layout decisions of the drawn blocks).

Other figures of the same run: the mid-band loop gain of OTA1 (g_m1 R_s) is 2.80 at tt, 2.42 at
ss_cold, 2.40 at ss_hot and 3.30 at ff_hot (ota1_loop bench). The gain (ones-density per Ohm over
1/40) is 1.01 at tt, 1.16 at ss_cold and ss_hot and 0.86 at ff_hot on the model, because R_DAC
follows the resistor corner against the fixed bridge. The crossing runs, rerun with every block
extracted, are in `doc/crossings.rst`.

Three items stay open in `signoff/pending`, none of them a row of a configuration: the density
run's cost (0.53 to 0.66 of commit a813482's against half, which drawing the blocks moved by a
factor of 1.02), the swings at ff_hot against the tight runs (13 to 35 mV above them against
10 mV), and the second integrator at +16 Ohm at ss_cold (813 mV in a recorded run, outside the
specification's inputs). The design notes on the whole-macro run time and on the slow-corner swing
give the figures. The last two were measured before the blocks were drawn and have not been rerun
since.

The untrimmed reads of the trim search (`make untrimmed`, commit f6beb54, before the other blocks
were drawn, with OTA1 extracted) stay stable at both ends. At ss_cold -12 Ohm reads 0.148 and +12 Ohm 0.852, and at ff_hot
0.242 and 0.754, with both integrators within 252 mV. A read follows R_DAC, which is xhigh_po against
a bridge of fixed resistance, so its resistor corner moves the gain by 15% (the gain above).

## Running it

Two commands do everything on a fresh machine of this kind, from the project's root:

| command | what it does |
| --- | --- |
| `make` | builds the logic into kit cells and into XSPICE primitives, draws and extracts every analog block, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs pytest if needed and runs the measurement tests |

CI runs `bash .ci/run`, which installs the Debian and Python packages it uses, prints the pending
list, runs `make test` and `make`, and prints its wall time and CPU time at the end.

The project needs `signoff`, the sign-off tool of this design flow, on the PATH, with ngspice,
Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

| command | what it does |
| --- | --- |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner, with its mismatch samples where a row has them |
| `make layout` | every analog block's GDS, `build/layout/pbx_*.gds` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`runs/crossings.toml`, recorded in `doc/crossings.rst`) |
| `make untrimmed` | the whole macro at -12 and +12 Ohm and code 64 at ss_cold and ff_hot (`runs/untrimmed.toml`) |
| `make ripple` | the model's SNDR with 10 and 20 mV of supply ripple from 50 kHz to 3 MHz at every corner (`runs/model_sweeps.toml`, recorded in `doc/ripple.md`) |
| `make range` | the model's ones-density from -20 to +20 Ohm, its gain and its recovery from overload at every corner (recorded in `doc/input_range.md` and `doc/datasheet_range.png`) |
| `make model-checks` | the model against the whole macro on transistors at +16 Ohm (ss_cold, ff_hot) and at +3 Ohm with and without 10 mV of ripple (tt) (`runs/model_checks.toml`) |
| `make tight` | density runs at tt, ss_cold and ff_hot against the same runs at tight tolerances (`runs/tight.toml`) |
| `make logic-views` | density runs at tt with the logic as XSPICE primitives against the logic on transistors (`runs/logic_views.toml`) |
| `make datasheet RUN="..." SPEC=...` | the datasheet's result tables and curves from a finished sign-off run (installs matplotlib if needed) |

## Layout of the project

| path | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and the wiring-only `pbx_top` |
| `layout/` | one Magic script a block, drawn by the kit's device generators at build time, and `devices.tcl`, the procedures they share |
| `rtl/pbx_ctrl.sv` | clock, reset and bitstream logic |
| `model/` | the real-number SystemVerilog model of the loop and its macro testbench |
| `flow/` | configuration and constraints of the logic's OpenROAD flow |
| `benches/` | ngspice testbenches that the sign-off configurations name, among them each block's own (`pbx_*_block.spice`), and the model's block decks (`model_*.spice`) |
| `panbrix/` | measurements on simulation output, the block simulations and runner of the model, the sinc3 decimator, the FFT, the trim search, the command benches and their shared runs (`runs.py`), the ripple and range sweeps, the logic netlister with its Liberty reader, the clock writer and the extracted-netlist tools (merge, fingers, coupling, and the opener of OTA2's CMFB loop) |
| `signoff/` | the macro's sign-off configuration (`panbrix.toml`), one configuration for each analog block (`pbx_*.toml`), the locked limits and the pending list |
| `runs/` | configurations of the recorded runs outside CI |
| `scripts/` | synthesis and the layout picture |
| `tests/` | tests of the measurements (`tests/cases/` for inputs the project writes, `tests/faults/` for planted faults, `tests/logic/` for the logic's testbenches) |
| `doc/` | the datasheet, design review, the model's block simulations, the logic's verification, each block's layout (`pbx_*_layout.md` with its picture), the crossing runs, and short notes on each design failure met |

The logic is synthesised to sky130_fd_sc_hd at build time and turned by `panbrix/netlist.py` into
two views of the same gate netlist. The transistor view is a subcircuit of kit cells, each copied
with junction areas because the kit's cells have none. The XSPICE view has one digital primitive a
kit cell, with the delays and output edges of the kit's Liberty at tt and bridges that switch at
VDD/2 and drive rail to rail, so it follows each corner's supply. The clock input and every output
of the logic are buffered in both views, because a flop clocked straight from a slow CLK edge lets
D race through and the outputs drive the analog blocks' switches. The density bench runs the
XSPICE view unless `transistor_logic = 1`, which the supply-current run sets, since the XSPICE view
draws no current. That run's ones-density is held to the typical limit as well, and `make
logic-views` compares the two views at tt.

Every analog block is drawn by its own script under `layout/`, with the matching it needs stated in
one line of the script, and every bench of `signoff/panbrix.toml` simulates its extraction. OTA1's
differential pairs run between VSS shields, so that every chopper phase and bias line couples alike
to both members of a pair and chopping leaves no offset of the layout's own (`ota1_residual`
bench). Magic writes one device a finger (546 in OTA1 alone), which made a whole-macro run several
times slower, so `panbrix/merge.py` writes the fingers that share a diffusion back as one
multi-finger device, keeps units with whole diffusions apart (the kit's model gives nf fingers 2%
more current than separate units), leaves out shorted dummies, writes the bars of one xhigh_po
resistor as that resistor, and sums parallel capacitors, with every parasitic capacitor kept. The
sign-off tool checks each merged netlist against its schematic and against Magic's capacitance.
Each block's layout document gives its floorplan, matching, wiring and rows.

## The model and the logic

Records too long for transistors use a real-number SystemVerilog model of the loop
(`model/pbx_model.sv`), run in Icarus with the synthesisable RTL of pbx_ctrl in front of it. It
models the bridge current into the virtual grounds, the share of it that reaches C1 through OTA1's
g_m1, C1 with OTA1's finite gain and clip, the chopped OTA1 offset and noise, OTA2's G_m2, C2 and
R_Z2, the comparator's offset and delay, the NRZ feedback DAC with its filtered references and
all 128 trim currents. It also takes OTA1's chopped residual offset from the `ota1_residual` deck,
supply ripple in the bridge, DAC and trim currents, and a step of the input for overload recovery. It takes
every parameter from block simulations that the same bench makes at its own corner
(`doc/loop_model_blocks.md`), never from a file of figures. It steps on a fixed grid of 2 steps a
clock, with every clock, comparator and DAC event placed exactly inside its step, and its tests
show the same counts and swings at 2 and 4 steps (design note on the model's step convergence).

The `model` bench reads the SNDR over 2^17 clocks, with and without the bridge's own noise and
with 10 mV of supply ripple at the ripple sweep's worst frequency, the gain and the deviation from a
straight line at +/-16 Ohm, and compares the model's ones-density at +3 Ohm with a transistor run at
the same corner. The `trim`
bench runs the seven-read search on the model for the five sensor offsets, and `trim_check` runs
the whole macro on transistors at each code that the same search finds.

The logic has a self-checking Icarus testbench around the model, a power-up reset test and a run
through the kit's stock OpenROAD flow at its slow and fast corners with a 5% derate
(`doc/pbx_ctrl.md`). The macro benches simulate the same RTL as XSPICE primitives or as kit
transistors.

## Simulation run time

A whole-macro density run is 278 us of simulated time: the 10 us supply ramp, reset released at
12.5 us, then 4 settling and 256 counted clocks. With the logic as XSPICE primitives, at chgtol
1e-13 and an XSPICE trtol of 30, the run at tt and +3 Ohm took 104,804 Newton iterations and
29,408 time points (73 rejected) in the CI run of commit 36153c8, and the same case with the logic
on transistors (supply current, 0 Ohm) 92,401 iterations in 284 s of analysis time against 141 s
for the XSPICE run at 0 Ohm. The transistor logic's iterations cost more because its 195
transistors carry nearly half of the macro's equations.

Drawing the other six blocks moved the cost of a run little. The density run at tt and +3 Ohm with
every block extracted, against the same run of commit 07948de with only OTA1 extracted, both
started at once and alone on the machine, took 1.02 times its user CPU time.

Run side by side with the density run of commit a813482 (tt, +3 Ohm, both started at once, user
CPU time), the XSPICE run cost 0.53, 0.55 and 0.66 of it in three pairs. That misses the half we
aimed for, and `run_cost` stays in `signoff/pending`. Fewer held clock corners took a further 14%
of the iterations off but moved the swings by 15 to 25 mV, so they were withdrawn.

Against tight runs of the same deck (reltol 1e-4, trtol 7, 100 ns maximum step, no bypass, `make
tight`), every ones-density is within one bit and no corner shifts one way in all three dR cases.
The swings are within 3.1 mV at tt and ss_cold, but at ff_hot they read 13 to 35 mV above the tight
runs, which misses the 10 mV bar (`run_accuracy` in `signoff/pending`). The swing rows are
pessimistic there. The two views of the logic agree on the same bar at tt (`make logic-views`).

The clean-clone CI run of commit 36153c8, with every block drawn and seven more configurations
signed off, printed 22 minutes 37 seconds and 134.1 CPU-minutes at its end on 8 cores (with block
simulations of ours on the same machine for about seven of those minutes), within the
30 minutes and 180 CPU-minutes that it must take. A clean-clone CI run of commit d8e0acf gave the same figures
alone on the machine in 23 minutes 13 seconds and 135.4 CPU-minutes, and a last one of commit
4a87db6, after a clean-up of shared measurement and layout code that draws every GDS as before,
gave them again in 19 minutes 31 seconds and 114.5 CPU-minutes. The CI run of commit f6beb54, before the blocks
were drawn, printed 20 minutes 8 seconds and 127.7 CPU-minutes, and that of commit d9007cf
15 minutes 20 seconds and 94.7 CPU-minutes on another machine of the same kind. The design note on the
whole-macro run time gives the profile, every attempt with its figures, the side-by-side pairs and
the tight runs, and the design note on latch flips the time-step control.
