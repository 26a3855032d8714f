# Block simulations for the loop model

The real-number model of the modulator takes its parameters from block simulations made at the
same corner, never from a file of figures. Each block has a plain ngspice deck under `benches/`
(`model_ota1_ac.spice`, `model_ota1_swing.spice`, `model_ota2.spice`, `model_ota2_swing.spice`,
`model_cmp.spice`, `model_currents.spice` and `model_dac_reference.spice`). `panbrix/blocks.py` puts the corner's header and
netlist under each deck's title line, runs the decks two at a time and works every figure out of
what they write. Its `simulate()` returns the parameters to the `model`, `trim` and `trim_check`
command benches of `signoff/panbrix.toml`, each of which calls it at its own corner. Each deck has
the real neighbours of its block or their loads, takes its bias currents from pbx_bias, and
simulates OTA1 from its extracted netlist. A figure that is missing or not a number makes the
bench fail.

Only the comparator deck is changed for a run. Its stimulus (stop time, input and clock) lies
between two marker lines and is rewritten for each of its three runs, and the copy in the file is
the delay run at a zero threshold. Every other deck runs as it is. The frequencies and steps that
the measurements need are `.csparam` lines of the deck, which the deck echoes and `blocks.py`
reads back from the log. To run a deck by hand, put `.include` lines for the `header.spice` and
`cells.spice` of a signoff run folder under its title, and start ngspice in an empty folder with
`SPICE_USERINIT_DIR` set to that run's `spice` folder.

## What each deck measures

All currents carry the sign the circuit gives them, and differential currents are into BRP minus
into BRN.

| parameter | deck | measurement |
| --- | --- | --- |
| gm1 | ota1_ac | differential short-circuit output current over differential input at 1 kHz, outputs shorted to VCM by 1 F that is switched in after the other analyses, choppers in phase A |
| a1_dc | ota1_ac | differential output over differential input at OTA1's own pins at 1 kHz, with a 1 MH path from each output to the opposite input for the operating point |
| vos1 | ota1_ac | differential input held by that DC path at the operating point, times 1 + 1/a1_dc |
| vn1_white, vn1_corner_hz | ota1_ac | `.noise` referred to a source at OTA1's INP pin, with the bridge's 1.75 kOhm noiseless, fitted exactly to w^2 (1 + f_c/f) at 1 kHz and 100 kHz |
| v1_max | ota1_swing | 36 kOhm from each output to a copy of VCM, DC sweep of the input over +/-16 mV, the output difference at which the incremental gain has fallen by 10%, nearer side |
| c1 | ota2 | current through each C1 at 10 kHz with both of its pins held, mean of the two sides |
| gm2, c2, rz2 | ota2 | v2d/v1d at 10 kHz and 1 MHz, and the output impedance at 10 kHz from a differential current, comparator as the load |
| v2_max | ota2_swing | output difference held by a source from 0 to +/-0.8 V, with and without a 10 mV input step, the output difference at which the open-loop DC gain has fallen by 10% |
| vos_cmp | cmp_ramp1, cmp_ramp2 | rising ramps of 4 mV steps over +/-26 mV, then of 0.25 mV steps around the first threshold, midpoint between the last 0 and the first 1 |
| t_cmp, t_dac | cmp_delay | 1 mV either side of the threshold, CLK 50% to Q 50% and Q 50% to the midpoint of the DAC current, both from the slower of a rising and a falling Q |
| idac_1, idac_0, itrim | currents | the feedback DAC in each state and the trim ladders at every code, into nodes held at VDD/2 |
| r_dac, r_trim | currents | both held nodes moved by +/-5 mV at Q = 0 and code 64, mean of the two sides |
| reference_table, reference_pole_tau, reference_zero_tau | dac_reference | `.ac` from VDD to the differential DAC current at Q = 0, with QB and the held nodes (VDD/2) following the supply, taken relative to its size at 100 Hz (the table, 100 Hz to 10 MHz), and fitted over the same sweep to (1 + s zero)/(1 + s pole), which must hold within 10% up to ten times the pole's frequency |
| reference_droop | dac_reference | REFH - REFL held, then with Q toggling at every clock of 1 MHz from 2 us, means over 1 to 2 us and 52 to 62 us, (1 - toggled/held) times the clock period over the pole |
| residual_ohm | ota1_residual | the chopped OTA1 at 0 Ohm with the bridge, both DACs and OTA2, its residual offset read as an arm change (positive reads like a positive dR) |

The OTA2 model is v2d/v1d = gm2 (rz2 + 1/(s c2)). Its impedance gives c2 = -1/(w Im Z) at 10 kHz,
the transfer's imaginary part at 10 kHz gives gm2/c2, and its real part at 1 MHz gives gm2 rz2.
With the outputs open, OTA2's DC gain is its transconductance over its output conductance, and
both are read at each held output, so its offset needs no search.

The residual offset is what chopping leaves of OTA1's offset, mostly charge that the chopper
phase lines couple unequally into OTA1's two inputs (the design review, finding G1). The model adds
it unchopped, as a current of residual_ohm times the bridge current per Ohm into the virtual
grounds, so the trim search and the agreement with transistors see it like a sensor offset. Its
deck is `benches/ota1_residual.spice`.

The DAC's references sit behind R_F and a 50 pF C_F, so its current follows the supply through a
low-pass (design note on supply ripple). Its fit is a pole and a zero because above about 1 MHz
the response levels off at 1 to 2% of its low-frequency size. The drivers' gates swing with the
comparator's latch, which follows VDD directly, so their on-resistance moves with the ripple.
The pole and zero are fitted by linear least squares on H - 1 = s (zero - H pole), repeated with
each frequency weighted by 1/|1 + s zero| so that the error counted is the relative one. The
fit must stay within 10% of the simulated response at every frequency.

Every DAC edge moves the charge of the switched node from one reference to the other, so the
difference of the references sags with the number of edges and recovers with the pole. The model
lowers the DAC current by reference_droop at each DAC edge and lets it decay with
reference_pole_tau. With an edge at every clock, the most a bitstream can have, the DAC current
is about 0.25% low at tt.

The offsets are thresholds. OTA1's output difference is zero at a differential input of vos1, and
Q is high when v(INP) - v(INN) exceeds vos_cmp. A higher threshold of XM1 in OTA1, as the density
bench applies for the specification's 2 mV, gives a positive vos1.

t_cmp and t_dac are taken from one Q edge because the SR latch moves QB first when Q falls. The
DAC current then turns a few tens of ps after Q, and only the sum from CLK to the DAC current is
comparable between the edges.

## Results

The model bench prints every parameter it used at each corner (`param_gm1` and so on), and the
datasheet lists them. At tt, OTA1 extracted and every other block schematic, g_m1 is 1.656 mS,
a1_dc 5443, C1 70.2 pF, gm2 2.98 uS, C2 10.15 pF, R_Z2 158 kOhm, and the comparator and DAC
together take 1.37 ns from CLK to the DAC current (`signoff sim signoff/panbrix.toml model --corner tt`).

The model bench has no row with mismatch samples, so it runs at nominal only. Four samples of
the kit's mismatch at tt (seeds 1 to 4) were run by hand through `simulate()` with the mismatch
switch set in the header. Their vos1 agrees with the ota1_offset bench's samples of the same
seeds to within 0.3 uV.

| seed | vos1 (mV) | gm1 (mS) | vn1_white (nV/rtHz) | v1_max (V) | v2_max (V) | vos_cmp (mV) | t_cmp + t_dac (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | -0.188 | 1.701 | 6.31 | 0.703 | 0.407 | -16.0 | 1.176 |
| 2 | -0.329 | 1.172 | 7.48 | 0.517 | 0.464 | +14.0 | 1.268 |
| 3 | +0.106 | 1.498 | 6.66 | 0.636 | 0.438 | -12.25 | 1.169 |
| 4 | -0.538 | 1.199 | 7.42 | 0.537 | 0.430 | -2.25 | 1.175 |

In seeds 2 and 4 g_m1 is below the 1.3 mS that the loop's phase margin was planned on. In seed 2
the bias cell's IB1 is 3.95 uA against 5.92 uA nominal, so the spread follows pbx_bias's
output current. The ota1_loop bench has no mismatch samples and has not been run with them.

## Cost

The decks take about 41 CPU-seconds at one corner, two thirds of them in the two DC sweeps (see
the design note on the DC sweeps' run time), and the whole bench about 36 s of wall time with two
runs at once. The DAC reference's deck adds about 1.5 CPU-seconds.

## Supply ripple, gain and input range

The bridge current, the feedback DAC and the trim ladder all take their current from VDD, so the
model scales those three by VDD(t)/VDD with VDD(t) = VDD + a sin(2 pi f t). The DAC takes it
through its reference's response, so its share is a/VDD |H(f)| sin(2 pi f t + arg H(f)), with
H(f) interpolated from the simulated response (reference_table) at the ripple frequency. On the
extracted DAC the response falls to a floor of 1 to 2% above a few hundred kHz whose shape no
single pole and zero follow, so the pole and zero serve only the recovery from DAC edges (design
note on the reference's floor). OTA1's offsets, its
noise and the residual offset do not follow the supply. The ripple's share of the current is
integrated exactly over each step, so the grid of two steps a clock holds up to 3 MHz (the model's
tests compare it with four steps at 1.2 MHz). A ripple far slower than the band changes nothing,
because the loop balances the bridge against the DAC at every instant. Faster ripple on an
unfiltered reference scaled the charge that each bit feeds back, which folded the shaped
quantization noise near the ripple frequency into the band (design note on supply ripple). The
reference's filter takes that share down by |H(f)|.

`make ripple` runs `panbrix/ripple.py` at each corner in turn (`runs/model_sweeps.toml`) and
writes `doc/ripple.md`: the SNDR as in the sndr row with 10 and 20 mV peak, at 200.2, 500.2,
1000.2 and 2000.2 kHz, whose aliases fall 1 kHz or less from DC, and on a log grid from 50 kHz
to 3 MHz. `make range` runs `panbrix/input_range.py` the same way and writes `doc/input_range.md`
and `doc/datasheet_range.png`: the ones-density from -20 to +20 Ohm in 1 Ohm steps, each over
8192 clocks so that no single bit decides it, the gain, and the recovery from +20 Ohm. The gain
is the slope through the corner's own densities at -3 and +3 Ohm over the ideal 1/40 per Ohm. It
follows R_DAC, which is xhigh_po against a bridge of fixed resistance (the design review, finding
G7).

The model bench adds four figures a corner.

| figure | run |
| --- | --- |
| sndr_ripple_db | as sndr_db, with 10 mV at the ripple sweep's worst frequency (RIPPLE_HZ in `panbrix/model_bench.py`) |
| gain | densities at -3 and +3 Ohm, 8192 clocks each |
| range_deviation | the larger distance from that line at -16 and +16 Ohm, 8192 clocks each |
| model_density_ripple, ripple_density_shift | the agreement run (+3 Ohm, 256 counted clocks) with 10 mV at RIPPLE_HZ, and its change against the run without ripple |

With the DAC's reference filtered, at tt (`signoff sim signoff/panbrix.toml model --corner tt
--samples 0`, commit 1100966) the bench printed sndr_ripple_db 72.7 at 196.7 kHz against sndr_db
76.6, gain 1.0018, range_deviation 0.0005, and densities of 0.5742 at +3 Ohm without the ripple
and 0.5703 with it. The reference's pole was 7.66 us (20.8 kHz), its zero 0.095 us and its droop
3.27e-4 an edge. Before the filter (commit 60a6180, with residual_ohm held at 0.091 Ohm) the same
bench printed sndr_ripple_db 58.1 at 200.2 kHz and missed the sndr_ripple row (design note on
supply ripple). The four additions cost 16.4 CPU-seconds of model time at tt (13.1 for the SNDR
with ripple, 3.2 for the four range densities, 0.1 for the rippled agreement run), measured before
the filter, which runs beside the transistor run and adds no wall time.

For `model_density_ripple` the ripple is placed as a sine that starts at 0 V at t = 0 of the
density bench, whose first counted clock edge is at 21 us, so a transistor run with the same
source can check it.
