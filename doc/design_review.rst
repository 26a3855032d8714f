Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second set of cases came
later from a reading of the plan and the requirements, without simulation. Each finding below
is one failing case, what the design does about it, and the bench or run that shows it. Every
finding now has its bench or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With g_m1 near 0.4 mS the loop gain of OTA1 against the 1.73 kOhm of bridge and DACs
       stays below one, so the first integrator never forms a virtual ground and a DAC step
       moves V1 the wrong way for about 95 ns.
     - blocks the specification
     - g_m1 of at least 1.3 mS at every corner. OTA1 takes 6 uA from the bias instead of 5,
       because the constant-gm bias falls 21% at ss_cold. The folding and chopper poles sit
       above 15 MHz so that the loop crosses near 20 to 27 MHz with margin.
     - ``ota1_loop`` bench at every corner: ``midband_gain`` (g_m1 R_s, at least 2.2) and
       the row ota1_phase_margin
   * - R2
     - C1 is the only DC feedback of OTA1, so the DAC current across the bridge puts about
       10 mV on its input and the operating point of the noise and loop decks is railed.
     - blocks the specification
     - Both decks add a bench-only inductor across each C1 and print the operating point of
       OTA1. A railed point voids the run.
     - ``noise`` and ``ota1_loop`` decks print ``op_cm_mv`` and ``op_diff_mv`` and stop
       without figures when OTA1 is railed
   * - R3
     - At ff_hot a1 falls to 1.13 and the first integrator swings past 400 mV with 36 pF.
     - blocks the specification
     - C1 is 70 pF per side and a1 is 1.6 nominal (1.21 at ff_hot). G_m2 is 0.73 of the
       first cut's with R_Z2 C2 kept.
     - rows int1_swing and int2_swing at every corner (worst 173 and 109 mV at ff_hot in the CI
       run of commit c2ea354); the crossing runs in ``doc/crossings.rst``
   * - R4
     - An untrimmed 11.4 Ohm die read at code 64 puts V2 near 470 mV.
     - costs margin
     - C2/G_m2 of 3.4 us at tt, with C1 at 70 pF.
     - ``make untrimmed`` at commit 6c139d9: at ss_cold both integrators stay within 56 mV and at
       ff_hot within 170 mV, at -12 and +12 Ohm
   * - R5
     - Rounding, ladder mismatch, bit-buffer resistance and read noise together exceed the
       0.25 Ohm residual at ff_hot.
     - can block residual_after_trim
     - Ladder units of at least 1314 um2, and four times that for the top three bits, bit
       buffers sized to their legs, each read one sinc3 output with a decimation of 512,
       rounding to the nearest code.
     - rows residual_after_trim (every corner) and residual_after_trim_mismatch (4 samples) on
       the model, and trim_density on transistors at the codes that the model's search finds
   * - R6
     - With CHOP_EN low the 2 mV offset is 4.1 Ohm and a 12 Ohm die leaves the trim span.
     - costs margin
     - CHOP_EN low is a test state. Every read and every trim runs chopped.
     - the trim bench's ``offset_unchopped_ohm`` at every corner, in the datasheet
   * - R7
     - An offset-before-trim limit of 15.75 Ohm would pass dies that the span cannot reach.
     - cosmetic
     - No such limit. The residual row catches a die that the span misses.
     - the trim bench prints the offset before trim, the code and the residual of each case
   * - R8
     - The DAC and trim noise terms were taken as 8kT R^2/R_x instead of 2kT R^2/R_x.
     - cosmetic
     - Budget corrected. The noise bench simulates the resistors themselves.
     - ``noise`` bench, row noise_white
   * - R9
     - ngspice drops the -1.47e-3/K temperature coefficient of res_xhigh_po, so R_DAC and
       the ladder are about 6% low at 70 C on silicon.
     - costs margin
     - The swing and trim budgets carry it.
     - no simulation can show it; the datasheet will state it
   * - R10
     - About 40 whole-macro transients fit the CI budget only below 4 CPU-minutes each.
     - costs margin
     - Each whole-macro run is measured with ngspice's own statistics. It is still over the
       budget, see F7.
     - the CPU time and statistics of one ``density`` run are recorded in the README
   * - S1
     - No transistor bench applies the 2 mV offset at OTA1's input, so a miswired chopper
       would pass every ones-density row.
     - can hide a fault
     - The ``density`` deck, and with it ``trim_check``, raises the threshold of every finger of
       OTA1's input device XM1 by 2 mV, inside the choppers. It finds the fingers in the
       netlist of its own run, so it works on the extracted OTA1.
     - rows ones_density, ones_density_tt and trim_density
   * - S2
     - CHOP follows CLK, so the chopper duty is the user's clock duty. A 45% clock leaves
       -0.2 mV of offset, 0.41 Ohm at 1.7 V, beyond the residual limit.
     - costs margin
     - A duty limit on CLK in the datasheet and the residual budget, with the model's trim
       case run at opposite duty limits.
     - the trim bench trims the 0 Ohm die at 50% duty and reads it at 49% and 51%
       (``residual_duty_low_ohm``, ``residual_duty_high_ohm``), and prints
       ``residual_at_duty_limit_ohm``, the worst die's residual plus that shift, which the
       datasheet's duty limit of 49% to 51% keeps within 0.25 Ohm

Review of the first cut
-----------------------

The first cut was reviewed again after it landed, by reading every cell, bench and note and by
simulation. Its findings are F1 to F8, and the runs named here are the CI run of commit
c2ea354 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - OTA2's output common mode sat up to +285 mV from VCM over eight mismatch samples at tt,
       because its mirrors were m copies sharing one draw, its replica was one fifth of a half
       circuit and its triode sense pair was tiny.
     - blocks the specification with mismatch
     - Every matched device is its own instance of 1.25 uA units, the replica is a whole half
       circuit, and the sense devices are LVT 0.5/3.5. The design note on OTA2's common mode
       has the failed steps.
     - rows ota2_cm_mismatch (8 samples at tt and ff_hot, worst 23.9 mV against 30) and
       ota2_cm_error at every corner
   * - F2
     - OTA1's mirrors sat behind the 3.4 us bias filter and settled at 33 us, and the startup
       bench never looked inside the consumers.
     - blocks the specification
     - The filter is bypassed while INT_RST is high, by an NMOS whose gate is RST. The startup
       bench loads pbx_bias with OTA1, C1 and OTA2 and takes the last of the bias and supply
       currents. A first bypass, a PMOS, never turned on (design note on the bias start-up).
     - row bias_startup at every corner, worst 10.98 us; the crossing runs
   * - F3
     - The kit's logic cells had no junction areas, and runs at ss_cold and ff_hot were voided
       by latches that flipped inside one time step.
     - blocks the specification at ss_cold and ff_hot
     - The netlister writes a copy of each kit cell with ad, as, pd and ps. The flips came from
       steps of 1 to 3 ns across the comparator decision, which a PULSE clock allowed by losing
       breakpoints. The clock is a full PWL with corners every 0.4 ns for 2 ns after each edge,
       and the density measurement refuses a run with a longer step there (design note on latch
       flips).
     - rows ones_density and trim_density at every corner: every density and trim_check run of
       the CI run was clean, ones_density holds at every corner (worst 0.0148 at ss_hot, +3 Ohm)
       and trim_density too (worst 0.0078)
   * - F4
     - OTA1's output chopper was below threshold at mid-rail at ss_cold and dropped up to 188 mV.
     - costs margin
     - The output chopper is LVT (4/0.15 NMOS, 8/0.35 PMOS).
     - row ota1_output_chopper_drop from the ota1_swing bench, worst 5.9 mV at ss_cold. The
       ss_cold sweep once stopped on an overflow of the VCM divider's xhigh_po, which is now
       res_high_po
   * - F5
     - The trim ladder's 63 to 64 step had a 3-sigma error of 0.31 LSB against the 0.3 LSB that
       the steps and the read error share.
     - costs margin
     - The units of the top three bits are four times the area (5.73 um wide), at the same
       resistance heads included. Over 40 samples at tt the mid-scale step's sigma went from
       0.050 to 0.025 LSB and the worst step error from 0.150 to 0.082 LSB (trim_ladder bench,
       signoff sim at tt with 40 samples, commits before and after the change).
     - rows trim_ladder_dnl (0.051 LSB worst of 8 samples) and trim_ladder_monotonic
   * - F6
     - An untrimmed +12 Ohm read at code 64 put the second integrator at 452 mV at tt.
     - costs margin
     - C1 is 70 pF a side and G_m2 is 0.73 of the first cut's, with R_Z2 C2 kept (design note on
       the integrator swings).
     - ``make untrimmed`` (runs/untrimmed.toml) at commit 6c139d9: at ss_cold and ff_hot, at -12 and +12 Ohm, the loop stays stable and both integrators stay within 170 mV (worst -12 Ohm at ff_hot)
   * - F7
     - A whole-macro run took 12 to 14 CPU-minutes and a CI run about 300 CPU-minutes, more
       than a 2-core CI machine can finish.
     - blocks CI on a small machine
     - The reset wait is 12.5 us instead of 30, the run 278 us instead of 310, with four settling
       clocks, trtol 14 with the held clock corners, bypass and the KLU solver. OTA2's resistors
       and the VCM divider are res_high_po and the trim ladders have one resistor a leg, which
       leaves 33 behavioural res_xhigh_po of 78. The extracted OTA1 is simulated with its fingers
       merged, and trim_check runs its cases on a quarter of the cores. The run is still over its
       4 CPU-minute budget (design note on the whole-macro run time).
     - the CI run printed 39 minutes and 275 CPU-minutes; its tt run took 109,919 iterations and
       428 CPU-seconds with eight at once (README); pending as ci_time
   * - F8
     - Two design notes cited runs that no committed bench made.
     - cosmetic
     - The comparator hysteresis and OTA1's open-loop swing are the cmp and ota1_swing benches.
     - rows cmp_decisions, cmp_hysteresis, ota1_swing and ota1_output_chopper_drop at every corner


Review of the trim DAC change
-----------------------------

The trim DAC is two voltage-mode R-2R ladders, one into each virtual ground. We tried one
current-mode R-2R ladder instead, whose top node is on VDD and whose legs are steered by LVT
switches to BRP (bit high) or BRN (bit low), with the termination always on BRN. The differential
current is 2 I (code - 64)/128 with I = (VDD - V_vg)/R and R = 191.5 kOhm, so code 64 is exactly
zero. The aim was simulation time, because each behavioural res_xhigh_po costs a whole-macro run
about as much as forty transistors, and the ladder went from 28 resistors to 16 (design note on the
current-mode trim ladder). The change was withdrawn after T6, and the two ladders are back. The change was reviewed as the plan was, by working cases through it from the
requirements and the plan alone. The severities are those of the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - With one ladder in place of two, and R halved, each resistor of the same width has half
       the area, so the mid-scale step's sigma doubles. By hand, the worst code over a large
       sample reaches 0.28 LSB against the 0.3 LSB that the steps and the read error share.
     - costs margin
     - The top three bits use 5.73 um, the widest xhigh_po, and the bit-6 leg and series
       resistor are each two resistors of twice the value in parallel. Over 40 samples at tt
       the worst step error is 0.058 LSB and the mid-scale step's sigma 0.028 LSB, against 0.082
       and 0.025 LSB for the two-ladder cell.
     - rows trim_ladder_dnl and trim_ladder_monotonic (8 samples); ``signoff sim
       signoff/panbrix.toml trim_ladder --corner tt --samples 40`` at commit b1c4a20
   * - T2
     - The switches' junctions now load BRP and BRN by an amount that depends on the code, from
       0.2 pF on one side and 2.6 pF on the other at code 0 to the mirror image at code 127,
       where the two-ladder cell gave 1.9 pF on each side at every code. A loop bench run at
       code 64 alone would not see it.
     - costs margin
     - None needed. The ota1_loop deck of ff_hot, the corner of least phase margin, was rerun
       by hand at codes 0 and 127: 83.6 and 83.2 degrees against 83.4 at code 64, with the
       common-mode margin at 95.4 degrees in all three.
     - row ota1_phase_margin (code 64); the hand runs of the ota1_loop deck at commit b9f847d
   * - T3
     - The ladder's noise current depends on the code. At codes 0 and 64 it equals that of
       383 kOhm at each virtual ground, and at codes 63 and 127 it is 1.52 times larger, while
       the noise bench stood in 383 kOhm at every code.
     - cosmetic
     - The noise bench's stand-in for the trim ladder was set to the worst codes (166 kOhm a
       side), from a nodal analysis of the ladder's 16 resistors. With the two ladders back it is
       383 kOhm a side again, which holds at every code.
     - row noise_white, worst 8.09 nV/rtHz at ss_hot (``signoff sim signoff/panbrix.toml
       noise`` at commit b9f847d)
   * - T4
     - The ladder's constant 4.7 uA of common-mode current raises the virtual grounds by about
       4 mV, so I depends on VDD - V_vg and the step is 0.2489 Ohm instead of 0.25 Ohm, the same
       at every supply.
     - cosmetic
     - None. The step is 0.45% short, 0.001 Ohm a code, well inside the residual budget, and the
       model is to take the trim currents from the block simulation at each corner.
     - trim_ladder bench, trim_step_ohm (virtual grounds held at VDD/2)
   * - T5
     - With its source near VDD/2 and the body at VSS, a 40 um switch is 175 Ohm at ss, 0 C and
       1.7 V, above the 150 Ohm that keeps the switch's share of each leg negligible.
     - cosmetic
     - The switches are 60 um LVT in 12 fingers, 115 Ohm at ss_cold and 36 Ohm at ff_hot, and
       the legs are shortened by the switch's tt value.
     - trim_ladder bench, trim_switch_ohm at every corner
   * - T6
     - The ladder's series nodes connect only to resistors. In the CI run of commit 55bc4a9 the
       trim_check case at tt and -12 Ohm settled during the supply ramp on a false solution of the
       behavioural res_xhigh_po (N5 at 88 V, N0 at -1309 V), which held BRN at -0.37 V and railed
       the loop for the whole run.
     - blocks the specification in simulation
     - Withdrawn. The trim DAC is the two voltage-mode ladders again, with one resistor a leg, and
       the same deck ran normally with them.
     - row trim_density at every corner; design note on the current-mode trim ladder

Cases worked through that did not fail: the span at the resistor corners still covers
+/-12 Ohm; the common-mode current (3.8 to 6.2 uA over the resistor spread) goes into the
bridge's 875 Ohm common-mode path and moves OTA1's input common mode by 4 to 5 mV, which its
CMFB does not see; an off switch leaks about 5 pA at ff_hot; switch mismatch is about 1.5 Ohm
against 383 kOhm; during the supply ramp and reset the leg nodes float up and discharge about
0.2 pC into the virtual grounds once the switches turn on, while the integrators are still shorted.

The same review read the kit's res_xhigh_po with its own decks and saw only +/-0.5% at the
resistor corners and the body's temperature coefficient applied. In the sign-off flow the
resistor corners move the trim step from 60.4 nA (ss) through 73.5 nA (tt) to 91.3 nA (ff) with
the supply, and ss_cold and ss_hot read the same, so there the corners act and the temperature
coefficient is lost, as the kit notes on this machine say. The difference lies in how the two sets
of decks load the kit.

Findings from the block simulations of the model
------------------------------------------------

Building the block simulations that give the model its parameters meant simulating each block
with its real neighbours at every corner and with the kit's mismatch at tt (seeds 1 to 4, by
hand through ``panbrix.blocks.simulate``). These cases came out of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The ota1_swing bench returned its loads to pbx_bias's VCM, a 550 kOhm node. At tt and
       10 mV of input VCM fell from 0.853 to 0.452 V, so the swing and chopper-drop rows were read
       in a state the macro never reaches.
     - can hide a fault
     - The loads return to a buffered copy of VCM. The rows then read 639 mV (ss_cold) and
       9.7 mV (ss_hot), both still met.
     - rows ota1_swing and ota1_output_chopper_drop; design note on the OTA1 swing bench
   * - M2
     - pbx_bias's mismatch moves OTA1's tail. Two of four samples at tt give g_m1 of 1.17 and
       1.20 mS (IB1 3.95 uA against 5.92 uA in one), below the 1.3 mS that the phase margin was
       planned on, and OTA1 draws 132 to 191 uA.
     - costs margin
     - None needed. A lower g_m1 lowers the crossover, and the margin rises to 84.5 to 98.3
       degrees. The white noise of the worst sample is 7.5 nV/rtHz.
     - row ota1_phase_margin_mismatch (4 samples at tt)
   * - M3
     - The comparator's threshold lies between -16 and +14 mV in the four samples, because its
       1/0.5 um input pair is sized for low kickback.
     - cosmetic
     - None. Referred to the bridge it is divided by both integrators' gains. The model takes
       vos_cmp from each sample, and every sample's residual after trim stays within 0.005 Ohm.
     - row residual_after_trim_mismatch; the comparator deck of the block simulations finds the
       threshold before it measures the delay
   * - M4
     - OTA1 alone in its own configuration is fed 5 uA by an ideal sink, while pbx_bias gives it
       5.92 uA. With pbx_bias it draws 191 uA at tt, against the 180 uA row of that configuration.
     - cosmetic
     - The macro's own row covers the real bias: the whole macro draws 215 uA at tt against
       250 uA. OTA1's configuration judges the block at the plan's bias, and says so.
     - row supply_current (macro); ota1_loop prints ``ota1_ua``
   * - M5
     - OTA2's linear output range (10% gain loss) is 336 mV at ff_hot, and an untrimmed read at
       +12 Ohm swings V2 to about 450 mV (F6).
     - costs margin
     - None. The model clips V2 there, and it still reads the untrimmed offsets within 0.003 Ohm
       at every corner, because the comparator needs only V2's sign.
     - the trim bench's ``offset_before_trim_ohm`` of each case; ``make untrimmed`` on
       transistors

Review of the signed-off macro
------------------------------

The signed-off macro (commit a813482) was read again block by block, with its OTA1 extraction, a
profile of the whole-macro run and small decks of single blocks. These are the cases it found and
what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - OTA1's extracted layout adds a chopped residual offset that its schematic lacks. The
       phase line chb coupled 20.5 fF to g1 and 3.9 fF to g2, and IB, nb and pbf were as
       lopsided towards INN, o1 and o2, so every CHOP edge left a charge that the input
       chopper turned into a DC current. At 0 Ohm with the DAC toggling, the residual read
       +0.106 Ohm extracted against -0.0065 Ohm schematic at tt.
     - costs margin
     - The differential pairs of OTA1 (g1/g2, INP/INN, d1/d2, f1/f2, n1/n2, o1/o2) are routed
       last in every channel and riser bank, each pair between two VSS shields, so every phase
       and bias line sees both members alike. The worst coupling mismatch is 0.21 of its
       allowance (pbf on f1/f2, 3.47 against 3.68 fF), and the residual reads -0.0139 Ohm at tt
       and at most 0.0160 Ohm over the corners. OTA1 grew to 49,736 um^2. The model takes the
       residual, measured at its own corner, as an unchopped offset.
     - rows ota1_coupling_symmetry (OTA1's configuration) and ota1_chop_residual at every corner
       (``ota1_residual`` bench, extracted); the model's ``residual_ohm`` parameter; the crossing
       runs, where slow_rc_low reads 0.026 Ohm
   * - G2
     - The feedback DAC fed back a charge that followed VDD(t), so supply ripple multiplied the
       bitstream and folded the shaped quantization noise into the band. On the model, 10 mV
       of ripple at 200.2 kHz took the SNDR to 58.1 dB at tt and 55.6 dB at ff_hot.
     - blocks a wearable's supply
     - pbx_fbdac switches between two references, REFH hanging from VDD and REFL from VSS
       through an xhigh_po R_F each, with 50 pF across them. The DAC loads each reference with
       a constant current, and the pole near 20 kHz leaves the readout ratiometric in the band.
       Above the band the lowest SNDR with 10 mV of ripple is now 72.0 dB (196.7 kHz, ff_hot),
       and over the whole sweep 70.5 dB (1.5 kHz, ss_hot, see D1). The datasheet gives the
       ripple that keeps 66 dB at each frequency. On transistors at tt and +3 Ohm, 10 mV at
       1.5 kHz moves the ones-density by one bit (0.5781 to 0.5742) and the model's by none
       (``make model-checks`` at commit 0dd3c30).
     - row sndr_ripple at every corner (model bench); ``make ripple`` (``doc/ripple.md``);
       ``make model-checks`` on transistors at tt; design note on supply ripple
   * - G3
     - CI cost twice as much on some machines, and a 2-core machine could not finish it. The
       kit logic cells carried 40% of a whole-macro run's CPU time.
     - blocks CI on a small machine
     - The macro runs simulate pbx_ctrl as XSPICE primitives generated from the synthesized
       netlist, with the kit's Liberty delays, at chgtol 1e-13 and an XSPICE trtol of 30. The
       supply-current run keeps the transistor logic, and its ones-density is held too. A
       density run at tt and +3 Ohm costs 0.53 to 0.66 of a813482's, side by side, against
       the half that was asked.
     - rows supply_current and ones_density_transistor_logic; ``make logic-views``; the
       run-time note; ``ci_time`` and ``run_cost`` in the pending list while they miss
   * - G4
     - The accuracy bar of the run-time work was finer than a sigma-delta's own one-bit scatter,
       so the unchanged deck failed it.
     - cosmetic
     - The bar is one bit of 256 against a tight run (reltol 1e-4, trtol 7, 100 ns maximum step,
       no bypass), 10 mV of swing, and no shift of one sign in every dR case of a corner. The
       density bench meets it at tt and ss_cold. At ff_hot every ones-density is within one bit,
       but the swings read 13 to 35 mV above the tight runs, so the bar is missed there. No single
       tight option closes the gap, and the bench's swing rows are pessimistic at that corner.
     - ``make tight`` at tt, ss_cold and ff_hot, recorded in the run-time note; ``run_accuracy``
       in the pending list
   * - G5
     - The model's six block simulations were Python strings and could not be run as decks.
     - cosmetic
     - Plain decks ``benches/model_*.spice`` that run by hand, read by ``panbrix/blocks.py``. The
       command benches share their environment and runs through ``panbrix/runs.py``.
     - the decks themselves; the model and trim benches gave byte-identical logs before and
       after the move at tt
   * - G6
     - A clone in a folder with capitals ran the density deck without the 2 mV offset, because
       ngspice lowercased the path of the finger lookup on a control line.
     - blocks the specification for such a user
     - The paths reach the shell through ``setcs`` variables, whose case ngspice keeps, and the
       deck stops with an error unless every finger of XM1 moved by the 2 mV.
     - tests of the deck's start from a ``CapTest`` folder (``tests/test_fingers.py``)
   * - G7
     - The datasheet gave no gain. The density per Ohm follows the xhigh_po corner of R_DAC
       against a bridge of fixed resistance.
     - costs margin
     - The datasheet gives the gain at every corner (model: 1.000 at tt, 1.15 at the slow
       corners, 0.85 at ff_hot), and the input range against each corner's own line through
       -3 and +3 Ohm. At the slow corners the loop reaches full density near +/-17.3 Ohm, so
       the +/-20 Ohm of full scale holds at tt and ff_hot only, until the planned gain trim.
       At +16 Ohm the transistors agree with the model within one bit at ss_cold and ff_hot,
       but at ss_cold the second integrator peaks at 813 mV.
     - row range_deviation at every corner (model bench); ``make range`` (``doc/input_range.md``);
       ``make model-checks`` at +16 Ohm on transistors at ss_cold and ff_hot;
       ``range_swing_slow_corners`` in the pending list; design note on the slow-corner swing
   * - G8
     - OTA2 let its output common mode go while the integrators were in reset, because the
       CMFB alone had to charge 10 pF a side from 0 V after the bias started. At the release of
       INT_RST, V2's common mode stood 0.632 V against a final 0.853 V at ss_cold (0.736 against
       0.902 at tt) and came within 20 mV only 9 to 15 us later, inside the counted clocks.
     - costs margin
     - C2 is 5 pF across CP and CN, as four plates with two top plates on each side, so it
       carries no common-mode charge and the CMFB holds V2 at VCM through the supply ramp and
       the reset. The differential load is unchanged (10 pF a side), and the CMFB loop keeps 75
       degrees of phase margin. At ss_cold and 0 Ohm the worst one-clock mean of V2's common
       mode after the release moved from 215.7 mV to 1.39 mV off its final value (density
       bench, schematic).
     - row v2_cm_release at every corner and dR (``density`` bench); design note on OTA2's
       common mode in reset

Review of the filtered DAC reference
------------------------------------

The filtered references of the feedback DAC (G2) change the architecture, so they were reviewed
in the same way, from the requirements, the plan and the changed cell alone, with small decks of
the DAC at every corner and one whole-macro run at ss_cold and +12 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - Inside the band the DAC follows the supply only through its pole, while the bridge follows
       it at once. The DAC's current against VDD misses a true ratio by 4.9% at 1 kHz and 7.2%
       at 1.5 kHz at tt (9.3% at 1.5 kHz at the slow corners, against 0.4% before), so 10 mV of
       ripple at 1.5 kHz puts a sideband of the 503 Hz tone at 997 Hz, about -71 dBc at ss.
     - costs margin
     - None in the circuit. A higher pole would track better in the band and reject less at
       200 kHz. The ripple sweep now includes 0.7, 1.5 and 5.1 kHz, so the datasheet's ripple
       limits cover ripple just above the band.
     - ``make ripple`` (``doc/ripple.md``)
   * - D2
     - The design note gave the references' settling to 0.3% as about 50 us after the ramp
       starts. That holds at tt only: 62.5 us at ss_cold, 62.8 us at ss_hot and 39.2 us at ff_hot.
     - cosmetic
     - The note and the datasheet give the time at each corner. The density rows count from
       21 us, where the low reference costs well under one bit over the 256 clocks.
     - the density rows at every corner; design note on supply ripple

Checked and found sound in this review: the operating points at every corner (REFH and REFL at
1.352 and 0.448 V at tt), the drivers' on-resistance (under 1% of the path), the path of
306.2 kOhm and the DAC current of 5.878 uA at tt, a common-mode current into the virtual grounds
of at most 2.6 nA, the droop of the references with the DAC's edges, the common mode of the two
references following VDD/2 at every frequency, the cancellation of R_F and R_DAC mismatch between
the two states, and a start-up at ss_cold with an untrimmed +12 Ohm die, where the loop does not
overload and the integrators stay within 83 and 95 mV.

Layout decisions of the drawn blocks
------------------------------------

Every analog block is now drawn by its own script, and every macro bench simulates the merged
extractions. The table gives each matching or wiring decision that a review could question, why we
took it, and the row or run that shows it holds. The block rows are those of each block's own
configuration, simulated from its extraction at tt, ss_cold and ff_hot, and the macro rows those of
``signoff/panbrix.toml`` on every extracted block.

.. list-table::
   :header-rows: 1
   :widths: 12 34 28 26

   * - block
     - decision
     - reason
     - covered by
   * - pbx_ota2
     - C2 as four 25 um plates across CP and CN (A B B A), two top plates on each side (G8).
     - Each side sees the same plates and bottom-plate load, and no common-mode charge is
       stored.
     - row v2_cm_release (macro); row ota2_a1 (block, 1.649 at tt against 1.612 on the
       schematic)
   * - pbx_ota2
     - Input pair and replica as A B R R B A units, each in its own p-well on its source, over a
       centred degeneration; the triode pair either side of the replica's triode device; SA and
       SB between VSS shields on risers in the middle.
     - The CMFB settles where the pair's conductance equals the replica's, so their matching
       sets the common mode. SA and SB side by side at the edge had raised a1 to 2.197 at
       ss_cold, 0.1% inside the loop's limit.
     - rows ota2_cm_error (block and macro) and ota2_cm_mismatch (macro, 8 samples); design note
       on a1 and the degeneration's wiring
   * - all MIM arrays
     - Plate contacts drawn as a narrow strip (ccov 1), not the generator's full cover.
     - Magic counts metal4 over a bottom plate as capacitance beside the plate's own, which
       made C1 4.9% and C_F 4.7% too large and raised OTA2's a1 by 4%.
     - row cint1_c1 (block); the layout documents of C1, OTA2 and the DAC
   * - pbx_cint1
     - The 39 plates of each side in one 9 by 9 common-centroid array with equal first and second
       moments, the centre and two corners dummies, inside a ring of dummy plates on VSS.
     - 39 plates a side cannot share a centroid in a full array, and the outer plates see other
       edges than the inner ones.
     - rows cint1_c1, cint1_c1_mismatch and cint1_bottom_plate (block)
   * - pbx_cmp
     - A compact cell of 117 um^2 whose halves are mirror images, with devices on shared
       diffusion, XM1 and XM2 as a common-centroid quad over two rows with dummies, and the four
       crossing pairs on paired tracks between shields.
     - About 0.1 fF of asymmetry on a decision node moves the threshold by millivolts; the first
       layout in OTA1's row style got 10 of 20 decisions wrong, and the first mirrored one
       decided 4 to 9 ns after the edge, which broke the macro runs.
     - rows cmp_decisions and cmp_hysteresis (block and macro), cmp_delay (block, 1.24, 2.03 and
       0.94 ns against 0.93, 1.46 and 0.71 on the schematic); design notes on the comparator's
       wiring offset, delay and compact layout
   * - pbx_bias
     - XMP1 and XMP2 as one two-finger device on a common source, without dummy fingers; XRB as
       one bar between two dummy bars; XRV1 to XRV4 interdigitated bar by bar.
     - A dummy finger beside VGN would be a real transistor for LVS. Splitting XRB adds 0.9% of
       head resistance, and the bias current goes as 1/R^2.
     - rows bias_block_ib_ota1, bias_block_ratio and bias_block_vcm_error (block); bias_startup
       (macro)
   * - pbx_fbdac
     - R_DAC and R_F as five interdigitated bars each with dummy ends, not common-centroid.
     - The first common-centroid layout of four bars coupled DP to OUTN by 4.77 fF against
       0.08 fF for DN to OUTP. With an odd count the driven ends leave below the array and the
       virtual grounds above it.
     - rows fbdac_block_toggle_offset and fbdac_block_full_scale (block); design note on the
       DAC's bar ends
   * - pbx_trim
     - Each n-ladder unit one unit to the right of its p twin, every 2R leg as two units about
       its section's centre, dummy units at every row end, the n drivers mirroring the p side.
     - The two ladders see the same gradient, shifted by one unit, so a linear gradient moves
       both alike.
     - rows trim_block_dnl and trim_block_monotonic with 8 mismatch samples (block);
       trim_ladder_dnl and trim_ladder_monotonic (macro, 8 samples)
   * - merged extractions
     - Fingers on a shared diffusion merge into one device, units with whole diffusions stay
       apart, shorted dummies are left out, and the bars of one xhigh_po resistor become that
       resistor.
     - The kit's model gives nf fingers 2% more current than as many units, which moved the bias
       current by 6%. Twenty DAC bars as behavioural xhigh_po instances let Newton land a false
       solution at a late comparator decision.
     - ``tests/test_merge.py``; the startup bench at ss_cold; design notes on unit devices and
       on the DAC's resistor bars

The drawn blocks cost SNDR through the feedback DAC. DP and DN carry 41 and 38 fF in the
extraction (20 fF each to VSS, 14 fF between them and the drivers' and heads' wiring) against the
5 fF a side that the schematic estimated, and every DAC edge moves that charge between REFH and
REFL, so the references droop more with the number of edges. The model's sndr at tt fell from
76.6 dB (commit 07948de, only OTA1 drawn) to 71.6 dB, and with only the droop taken back from the
schematic DAC it reads 76.6 dB again; swapping any other of the extracted parameters (C1, C2,
R_Z2, the comparator and DAC delays, the trim table, the residual) moved it by at most 1.3 dB
(model block simulations of both commits at tt, run by hand). Every SNDR row still holds with at
least 3 dB in hand. A shorter route from the drivers to R_DAC, or a shield bar between the bars of
RP and RN, would take back part of it and is left for the top assembly's floorplan.
