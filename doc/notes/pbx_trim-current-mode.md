# Trim DAC as one current-mode R-2R ladder, tried and withdrawn

The trim DAC is two voltage-mode R-2R ladders with one res_xhigh_po a leg (28 in all). We tried
the current-mode ladder below to halve the behavioural resistors, and withdrew it because a run
settled on a false solution of the kit's res_xhigh_po model inside the ladder (last section).


## Design

The tried pbx_trim was one 7-bit R-2R ladder of res_xhigh_po with its top node on VDD. Series resistors
R run from the top down to the LSB node, a 2R leg hangs from every node (bit 6 at the top), and a
2R termination hangs from the LSB node. The foot of each leg goes to OUTP when its bit is 1 and to
OUTN when it is 0, through one of two LVT NMOS switches. The termination goes to OUTN through an
always-on switch of the same size, so every leg has the same series switch. The ports and the
subcircuit name are unchanged.

Both outputs are the modulator's virtual grounds near VDD/2, so the ladder draws
I = (VDD - VDD/2)/R, and

    I_P - I_N = 2 I (code - 64)/128

One code is VDD/(128 R), which gives the specification's span of -16 to +15.75 Ohm in 0.25 Ohm
steps with code 64 at zero when R is 191.5 kOhm. That is the step of the old cell, whose two
ladders had 383 kOhm of output resistance each.

| part | count | size |
| --- | --- | --- |
| series R, bit 6 | 2 in parallel | xhigh_po_5p73, l = 1085.91 um |
| leg, bit 6 | 2 in parallel | xhigh_po_5p73, l = 2171.43 um |
| series R, bits 5 and 4 | 2 | xhigh_po_5p73, l = 542.91 um |
| legs, bits 5 and 4 | 2 | xhigh_po_5p73, l = 1085.67 um |
| series R, bits 3 to 1 | 3 | xhigh_po_2p85, l = 267.32 um |
| legs, bits 3 to 0, and the termination | 5 | xhigh_po_2p85, l = 534.59 um |
| switches | 15 | nfet_01v8_lvt, w = 60 um in 12 fingers, l = 0.15 um |
| inverters (complement of each pin) | 7 | nfet 0.42/0.15, pfet 0.84/0.15 |

The P switch of each bit takes the pin straight, and the N switch takes the complement from a
small inverter.

## Why

The kit's res_xhigh_po is a behavioural resistor in ngspice and costs about 40 us of CPU per
instance per Newton iteration. The 28 resistors of the two voltage-mode ladders were about a
third of the cost of a whole-macro run. The new ladder has 16 resistors. It also has 15 switches
in place of 30 rail drivers, and 29 MOS in all against 44. An off switch sits between two nodes
that are within millivolts of each other, so it leaks almost nothing (7 pA from all seven P
switches at code 0 at ff_hot).

## Sizing

The lengths are fitted to the resistance that the kit's ngspice model gives at tt, heads
included, and not to the sheet-resistance formula. Each leg is 2R less 84 Ohm. 53 Ohm of that is
its switch at tt. The other 31 Ohm comes from the model's substrate term, which lowers the
resistance as a terminal rises above VSS. The series resistors end higher up the ladder than the
legs, so without it the 63/64 step sits 0.8% low.

The switch is in series with each leg but not with the series resistors, so its on-resistance is
a ratio error. Its source sits at VDD/2 with the body at VSS, which is why it is LVT and wide.

## Results

Every figure below is from the trim_ladder, noise and ota1_loop testbenches on the schematic of
pbx_trim (OTA1 extracted where the bench uses it). The tt figures without mismatch come from
rerunning the bench's tt deck with the mismatch switch off.

| figure | corner | old cell | new cell |
| --- | --- | --- | --- |
| trim_lsb_na | tt | 73.459 | 73.516 |
| trim_lsb_na | ss_cold | 60.328 | 60.369 |
| trim_lsb_na | ss_hot | 60.327 | 60.370 |
| trim_lsb_na | ff_hot | 91.224 | 91.299 |
| trim_dnl_lsb, no mismatch | tt | 0.012 | 0.005 |
| trim_dnl_lsb | ss_cold, ss_hot, ff_hot | 0.012, 0.013, 0.014 | 0.010, 0.009, 0.004 |
| trim_step_density_lsb | tt | 1.000 | 1.001 |
| trim_switch_ohm (top leg) | tt, ss_cold, ss_hot, ff_hot | | 53, 115, 107, 36 |
| trim_span_low_ohm, trim_span_high_ohm | tt | -16.00, 15.75 | -16.01, 15.76 |
| noise white_nv (nV/rtHz) | tt | 6.62 | 6.68 |
| noise white_nv (nV/rtHz) | ss_hot | 8.01 | 8.08 |
| ota1_loop pm_deg | tt | 85.2 | 86.1 |

The ladder draws 4.70 uA from VDD at tt and 5.84 uA at ff_hot whatever the code, and all of it
flows into the virtual grounds as common-mode current. By hand, the old ladders drew about 2.3 uA
at code 64 and about 9 uA at their worst code. OTA1's output common mode at the noise
bench's operating point moves up by 3.7 mV. The noise bench's stand-in of 383 kOhm per virtual
ground still holds at code 64, because each output then sees 2R to VDD. The white noise rose by
about 1%, and we did not isolate which part of the change causes it.

## Matching

The mid-scale step is set by the bit-6 leg against its series resistor and the rest of the
ladder. At this R the 5.73 um width is the widest xhigh_po there is, so the length of each
element is fixed and so is its area. By the model's mismatch coefficient the bit-6 leg alone gives
the 63/64 step a sigma of about 0.038 LSB. The trim_ladder runs below read a sigma of 0.028 to
0.060 LSB for that step in the new cell and 0.024 to 0.033 LSB in the old one.

Worst |step - 1 LSB| over 128 codes and 8 samples at tt (trim_ladder, schematic):

| draw | old cell | new cell | new cell, bit-6 leg and series R each as two parallel resistors |
| --- | --- | --- | --- |
| the row's own | 0.051 | 0.046 | 0.053 |
| seed 1 | 0.045 | 0.130 | 0.049 |
| seed 2 | 0.051 | 0.066 | 0.042 |
| seed 3 | 0.049 | 0.053 | 0.067 |
| seed 4 | 0.036 | 0.111 | 0.049 |

With one resistor per element the trim_ladder_dnl row was met at its own draw (0.046 LSB, limit
0.1), but two of the four other draws exceeded 0.1 LSB at the 63/64 step. The bit-6 leg and its
series resistor are therefore each drawn as two parallel resistors of twice the value, 16
resistors in all, which brings the spread back to that of the old cell. Over 40 samples at tt
(`signoff sim signoff/panbrix.toml trim_ladder --corner tt --samples 40`, schematic) the worst
step error is 0.058 LSB and the mid-scale step's sigma 0.028 LSB, against 0.082 and 0.025 LSB for
the two-ladder cell over 40 samples (design review, finding F5).

## Failures met

The first cut took its lengths from the sheet resistance and head formula in the kit's model
file. On the trim_ladder testbench at tt (schematic, no mismatch) it read trim_lsb_na = 72.74,
1% under the old cell, and trim_dnl_lsb = 0.072. The ngspice model that simulations use has
another width correction, so the 2.85 um elements came out 2% high and the 5.73 um ones 1% high,
and the lower ladder no longer matched the upper. Fitting each width's slope and heads to the
simulated model fixed both (73.49 and 0.025).

A 20 um switch gave a 63/64 step of 0.975 LSB on the same testbench, because its 160 Ohm at tt was
part of each leg only. The switch is now 60 um, and the legs are shortened by its tt value and
by the substrate term (0.995 LSB).

In the CI run of commit 96c77e6, trim_check at tt was voided because the macro run of its
-7.5 Ohm case printed "out of range for ^" from the behavioural body of ladder resistor XR3. The
error came in the direct Newton start of the first operating point. ngspice then fell back to gmin
stepping, and the run went on to a normal ones-density, but any ngspice error voids a run. The
two-ladder cell never showed it, and which runs hit it changed with the code and with small
changes of the deck: with the trim pins ramped up with the supply (commit 38303a0) the -7.5 Ohm case
passed, while the -12 Ohm case and the density runs at tt, +3 Ohm and at tt, 0 Ohm, sample 3 showed
it. The density testbench now starts the operating point from gmin stepping (`.option noopiter`),
as the noise and loop testbenches already did. The three failing decks of commit 38303a0, rerun by
hand over their first 0.5 us, printed the error without the option and not with it.

## Runs of the current-mode cell

The current-mode cell went through the whole-macro benches in three CI runs. At commit 96c77e6
every density run met its rows and trim_check met trim_density at ss_cold, ss_hot and ff_hot,
while at tt one case was voided by the operating point error above. The run of commit 38303a0 was
stopped once the same error showed in three runs, and the run of commit 55bc4a9 met every row but
trim_density at tt, which the false solution below broke. The figures in the results table are for
the cell with one resistor per element, before the bit-6 pair was added.

## False solution inside the ladder

In the CI run of commit 55bc4a9, trim_check's macro run at tt and -12 Ohm (code 112) read a
ones-density of 1 with the first integrator at 2.54 V. Rerun by hand over its first 16 us with the
ladder's nodes saved, the ladder was normal up to 8 us of the supply ramp (N5 at 1.06 V). By 10 us,
while the bias started up, N5 sat at 88 V and N0 at -1309 V, BRN at -0.37 V and V1P at -0.34 V,
and they stayed there. That is the false solution of the design note on OTA2's outputs above the
supply: the behavioural body turns negative beyond about 100 V across a resistor, and Newton found
a state that holds only with a negative resistor. The ladder's series nodes connect to nothing but
resistors, between VDD and the switches.

The same deck with the two-ladder cell (one resistor a leg, commit c2ea354) ran through the ramp
and reset normally, with BRP and BRN at 0.90 V. We therefore went back to the two ladders. Their
legs end on driver outputs, and no run of them has shown a false solution. The figures above stay
as a record of the current-mode cell.
