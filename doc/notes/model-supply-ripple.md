# Supply ripple folds quantization noise into the band

## What failed

With the supply ripple in the model's bridge, DAC and trim currents, 10 mV peak of ripple at
200.2 kHz took the model's SNDR at tt from 77.2 dB to 58.1 dB, and 20 mV to 51.4 dB, against the
specification's 66 dB (`make ripple` at commit aeee7a4, every corner below 66 dB with 10 mV from
about 120 to 800 kHz, the lowest 55.6 dB at ff_hot). Ripple below about 50 kHz cost under 1 dB,
and ripple within a few hundred Hz of fs, 2 fs or 3 fs cost nothing.

## Cause

The feedback DAC switched each R_DAC between VDD and VSS, so its differential current was
VDD(t)/R_DAC and the charge that each bit fed back was scaled by 1 + ripple/VDD. That multiplies
the bitstream, and with it the shaped quantization noise, by the ripple, and moves the noise that
lies within 1 kHz of the ripple frequency down to the band. The noise is strongest between about
fs/8 and fs/2, which is where the ripple hurt. The bridge current follows VDD too, but it is a
small signal, so its own ripple only gives a tone outside the band. Near multiples of fs the NRZ
pulse averages the ripple over a whole clock, which cancels it.

## Fix

### Attempt 1: a filtered reference for the DAC

Each side of pbx_fbdac is still an inverter driven by Q or QB with an R_DAC into its virtual
ground, but the PMOS sources now sit on REFH, which hangs from VDD through R_F, and the NMOS
sources on REFL, which hangs from VSS through a second R_F. In either state exactly one side
hangs off each reference, so both carry a constant 2.9 uA whatever the bit. A 50 pF
cap_mim_m3_1 (C_F) sits across REFH and REFL. It filters their difference, which is what the DAC
feeds back, with a time constant of 2 C_F (R_F || R_DAC), twice what the same capacitor to VSS
would give. Inside the band C_F is open and each path is R_F plus R_DAC, so the DAC still feeds
back VDD/306.25 kOhm at tt and the readout stays ratiometric for supply changes slower than the
filter.

| part | size | reason |
| --- | --- | --- |
| R_F, two | xhigh_po 1.41 by 103.21 um, about 153 kOhm at tt | half of each path, which gives the largest R_F \|\| R_DAC for a given path and puts the references at 3/4 and 1/4 of VDD, with equal drops so that no common-mode current reaches the virtual grounds |
| R_DAC, two | xhigh_po 1.41 by 103.21 um | the other half, trimmed so that the DAC current at tt stays 5.878 uA, as before |
| C_F | 28 plates of 29.85 um square, 50 pF, about 25,000 um^2 | a corner near 20 kHz at tt, 10 times below the worst ripple frequency |
| drivers | unchanged | about 1.4 kOhm on at tt with the source at REFH, 0.5% of the path, and each state still uses one PMOS and one NMOS |

An off PMOS now has its gate about 0.45 V above its source at tt and an off NMOS its gate 0.45 V
below, so both drivers are further off than with their sources on the rails. C_F adds about a
third of the area of the two C1 (69,500 um^2).

A single C_F from REFH to VSS, with the NMOS sources left on VSS, was considered first. It leaves
the sinking side without R_F, so the source and sink currents differ and about 0.8 uA of
common-mode current flows out of the virtual grounds, and it needs four times the capacitance for
the same corner.

The block deck `benches/model_dac_reference.spice` measures the reference at each corner, and
the model takes its pole, zero and droop (block simulations for the loop model). Run by hand at
each corner with the header of that corner's `make ripple` run, commit 1100966:

| corner | pole (kHz) | level above 1 MHz | DAC current low with an edge every clock |
| --- | --- | --- | --- |
| tt | 20.8 | 1.2% | 0.25% |
| ss_cold | 16.2 | 2.2% | 0.31% |
| ss_hot | 16.1 | 1.6% | 0.32% |
| ff_hot | 27.6 | 0.9% | 0.19% |

Above about 1 MHz the response levels off, because the drivers' gates swing with the comparator's
latch, which follows VDD directly, and their on-resistance moves with the ripple. The droop comes
from the switched nodes. Every DAC edge moves their charge (about 15 fC at tt, with the crowbar
current of the inverter) from one reference to the other, so the references sag with the number
of edges and recover with the pole. The DAC's supply current changes by a few nA with an edge every
clock, so the constant load holds to about 0.2%.

The references start slowly. From the 10 us supply ramp, REFH - REFL is 24.5% below its final
0.904 V at 16 us, when the integrators leave reset, and 12.8% below at 21 us, when the density
bench starts counting (whole-macro run at tt and 0 Ohm). At ss_cold it is 32.5% and 19.5% below
its final 0.854 V (+3 Ohm). Over the 256 counted clocks that makes full scale about 0.4% small on
average at tt and 0.7% at ss_cold, or about 0.0003 and 0.0005 of density at 3 Ohm, well under one
bit.
The first bits after a power-up carry this gain error. The difference is within 0.3% of its final
value 49.9 us after the ramp starts at tt, 62.5 us at ss_cold, 62.8 us at ss_hot and 39.2 us at
ff_hot (a deck of the DAC alone with a 10 us supply ramp at each corner, which the project does not keep).

### Results of attempt 1

| figure | source | limit | before | attempt 1 | run of attempt 1 |
| --- | --- | --- | --- | --- | --- |
| lowest SNDR with 10 mV of ripple over the sweep | model, every corner | at least 66 dB | 55.6 dB (200.2 kHz, ff_hot) | 72.0 dB (196.7 kHz, ff_hot) | `make ripple`, commit 73880be |
| sndr_ripple_db | model at tt | at least 66 dB | 58.1 dB (200.2 kHz) | 72.7 dB (196.7 kHz) | model bench, commit 1100966 |
| sndr_db | model at tt | at least 66 dB | 77.2 dB | 76.6 dB | same |
| sndr_bridge_db | model at tt | at least 66 dB | 73.6 dB | 73.4 dB | same |
| agreement at +3 Ohm | model and transistors at tt | at most 0.02 | 0.0078 | 0 (0.5742 both) | same |
| gain | model at tt | | 1.0002 | 1.0018 | same |
| range_deviation | model at tt | at most 0.02 | 0.0002 | 0.0005 | same |

The figures before the fix come from the ripple table of commit aeee7a4 and the model bench at
commit 60a6180. The model bench was run as `signoff sim signoff/panbrix.toml model --corner tt
--samples 0`. The worst frequency moved from 200.2 to 196.7 kHz at every corner, so the model
bench now takes its ripple there, and the ripple table gives every figure.

The droop costs about 0.7 dB. With the parameters of the tt model bench, the model gives 77.2 dB
without ripple and 73.7 dB with 10 mV at 196.7 kHz when the droop is left out, 76.6 and 72.7 dB
with it, and 57.0 dB with the ripple when the reference is not filtered at all. The droop follows
the number of DAC edges, which changes with the input, so it acts as a small gain that moves with
the signal.

With 10 mV at 196.7 kHz on the supply, the whole macro on transistors at tt and +3 Ohm reads
0.5781 against 0.5742 without ripple, and the model 0.5703, each one bit from the run without
ripple (density deck run by hand with a sine source under the supply ramp, as below).

Transistor and block benches, one corner each (`signoff sim signoff/panbrix.toml BENCH --corner
CORNER --samples 0` at commit 991bfe2, OTA1 extracted, every other block schematic):

| row | corner | limit | before (CI run of commit 7563b47) | attempt 1 |
| --- | --- | --- | --- | --- |
| noise_white | ss_hot | at most 14 nV/rtHz | 8.01 | 8.04 |
| ota1_phase_margin | ff_hot | at least 55 deg | 81.6 | 81.9 |
| ota1_cmfb_phase_margin | ff_hot | at least 45 deg | not in the results | 95.4 |
| ota1_chop_residual | tt | at most 0.03 Ohm | not in the results | 0.0138 |
| bias_startup | ss_cold | at most 20 us | 11.0 | 10.98 |
| trim_ladder dac_swing_ua, trim_dnl_lsb (nominal) | tt | | 11.755, 0.0123 (same command at commit b40aa46) | 11.755, 0.0123 |

The density bench cannot be run through signoff at this commit, because the supply_current row
now sets transistor_logic, which the density deck does not take. Its deck was therefore run by
hand at tt for -3, 0 and +3 Ohm, with the header and netlist of the tt ripple sweep at commit
991bfe2 and the bench's own measurement (`panbrix.runs.macro_deck` and `panbrix.density.measure`),
OTA1 extracted, every other block schematic:

| figure | limit | before at tt (CI run of commit 7563b47) | attempt 1 at tt |
| --- | --- | --- | --- |
| density error, worst of -3, 0, +3 Ohm | at most 0.03 | 0.0047 (-3 Ohm) | 0.0031 (-3 Ohm) |
| first integrator swing | at most 400 mV | 105.9 mV | 97.0 mV (-3 Ohm) |
| second integrator swing | at most 400 mV | 57.3 mV | 57.4 mV (+3 Ohm) |
| supply current at 0 Ohm | at most 250 uA | 215.1 uA | 215.7 uA |

The same by hand at ss_cold, +3 and -3 Ohm, read 0.5859 and 0.4141, an error of 0.0109 each
(limit 0.05, 0.0148 at +3 Ohm in the CI run of commit 7563b47), with the integrators within 68 and
34 mV.

Not run for this fix: the density bench at 0 Ohm at ss_cold and at ss_hot and ff_hot, the
trim_check and trim benches, the mismatch samples, the model bench at the corners other than tt,
and `make range`.
