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

## Results

The table is the specification's, from the last whole sign-off run (`signoff run
signoff/panbrix.toml`, see below for its date and state). Every figure comes from the schematic,
with junction areas and estimated wire loads. No block is drawn yet, so nothing here is extracted,
and the model rows have no model to run.

RESULTS_TABLE

## Running it

Two commands do everything on a fresh machine of this kind, from the project's root:

| command | what it does |
| --- | --- |
| `make` | builds the logic into kit cells and runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs pytest if needed and runs the measurement tests |

CI runs `bash .ci/run`, which installs the Debian and Python packages it uses, prints the pending
list, then runs `make test` and `make`.

The project needs `signoff`, the sign-off tool of this design flow, on the PATH, with ngspice,
Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.
While designing, one bench at one corner runs with `signoff sim signoff/panbrix.toml BENCH --corner
tt`.

## Layout of the project

| path | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and the wiring-only `pbx_top` |
| `rtl/pbx_ctrl.sv` | clock, reset and bitstream logic |
| `benches/` | ngspice testbenches that the sign-off configuration names |
| `panbrix/` | measurements on simulation output, the trim search and the logic netlister |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements (`tests/cases/` for inputs the project writes, `tests/faults/` for planted faults) |
| `doc/` | design review, and short notes on each design failure met |

The logic is synthesised to sky130_fd_sc_hd at build time and turned into a subcircuit of kit cells
by `panbrix/netlist.py`, so every macro bench simulates it as transistors. Each port of the logic is
buffered, because a flop clocked straight from a slow CLK edge lets D race through.

## Simulation run time

RUNTIME_NOTE
