Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second set of cases came
later from a reading of the plan and the requirements, without simulation. Each finding below
is one failing case, what the design does about it, and the bench or run that shows it. Where
the covering work is not built yet, the finding stays open in ``signoff/pending``.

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
     - C1 is 45 pF per side and a1 is 1.6 nominal.
     - rows int1_swing and int2_swing at every corner; the crossing runs at the ends of the
       resistor and capacitor spread are still to be made
   * - R4
     - An untrimmed 11.4 Ohm die read at code 64 puts V2 near 470 mV.
     - costs margin
     - C2/G_m2 of 2.5 us keeps it near 343 mV.
     - not built yet: a recorded run of the macro at plus and minus 12 Ohm and code 64
   * - R5
     - Rounding, ladder mismatch, bit-buffer resistance and read noise together exceed the
       0.25 Ohm residual at ff_hot.
     - can block residual_after_trim
     - Ladder units of at least 600 um2, bit buffers sized to their legs, each read one sinc3
       output with a decimation of 512, rounding to the nearest code.
     - ``trim_check`` on transistors at every corner; the residual rows on the model are not
       built yet
   * - R6
     - With CHOP_EN low the 2 mV offset is 4.1 Ohm and a 12 Ohm die leaves the trim span.
     - costs margin
     - CHOP_EN low is a test state. Every read and every trim runs chopped.
     - the datasheet and the model's unchopped run are not built yet
   * - R7
     - An offset-before-trim limit of 15.75 Ohm would pass dies that the span cannot reach.
     - cosmetic
     - No such limit. The residual row catches a die that the span misses.
     - ``trim_check`` prints the code and the ideal residual of each case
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
     - Each whole-macro run is measured. It takes about 6 to 7 CPU-minutes alone and about
       8 when eight run at once, over the budget, so a whole CI run takes 40 minutes.
     - the CPU time of one ``density`` run is recorded in the README
   * - S1
     - No transistor bench applies the 2 mV offset at OTA1's input, so a miswired chopper
       would pass every ones-density row.
     - can hide a fault
     - The ``density`` deck, and with it ``trim_check``, raises the threshold of one OTA1
       input device by 2 mV, inside the choppers.
     - rows ones_density, ones_density_tt and trim_density
   * - S2
     - CHOP follows CLK, so the chopper duty is the user's clock duty. A 45% clock leaves
       -0.2 mV of offset, 0.41 Ohm at 1.7 V, beyond the residual limit.
     - costs margin
     - A duty limit on CLK in the datasheet and the residual budget, with the model's trim
       case run at opposite duty limits.
     - not built yet (datasheet and model)
