Crossing runs
=============

The signed-off corners put process, supply and temperature together in the usual way: slow
devices with the low supply, fast devices with the high one, and the resistor and capacitor
spread in step with the devices. The specification's ranges allow other combinations, and a
block that only works on the usual ones would fail on silicon. We therefore run the shortest
bench of each block once at four crossings. ``make crossings`` runs them from
``runs/crossings.toml``, which CI does not run.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
     - what it crosses
   * - slow_cold
     - ss
     - 1.7 V
     - 0 C
     - high
     - slow and cold, the same as ss_cold
   * - fast_hot_low
     - ff
     - 1.7 V
     - 70 C
     - low
     - fast and hot at the low supply
   * - slow_rc_low
     - ss
     - 1.7 V
     - 70 C
     - low
     - slow devices against low passives
   * - fast_rc_high
     - ff
     - 1.9 V
     - 0 C
     - high
     - fast devices against high passives

Results
-------

Every analog block is its merged extracted netlist. The figures come from the run of
``runs/crossings.toml`` at commit 592b621, with every block drawn, the compact comparator and the
DAC's resistor bars merged into one resistor each. The limits are those of the specification or
of the project's own rows in ``signoff/panbrix.toml``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_cold
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - bias_startup (us)
     - at most 20
     - 11.23
     - 10.32
     - 10.31
     - 10.70
   * - ota1_phase_margin (deg)
     - at least 55
     - 91.5
     - 86.6
     - 82.0
     - 94.4
   * - ota1_cmfb_phase_margin (deg)
     - at least 45
     - 94.1
     - 95.3
     - 95.3
     - 94.1
   * - OTA1 mid-band loop gain g_m1 R_s
     - at least 2.2
     - 2.42
     - 3.13
     - 3.28
     - 2.47
   * - noise_white (nV/rtHz)
     - at most 14
     - 7.08
     - 6.71
     - 6.78
     - 6.72
   * - ota2_cmfb_phase_margin (deg)
     - at least 45
     - 83.6
     - 83.3
     - 92.6
     - 86.8
   * - ota2_cm_error (mV)
     - at most 30
     - 1.9
     - 2.8
     - 19.4
     - 4.9
   * - trim_ladder_dnl (LSB)
     - at most 0.1
     - 0.010
     - 0.015
     - 0.016
     - 0.007
   * - trim step against the feedback DAC (LSB)
     - 0.99 to 1.01
     - 1.001
     - 1.000
     - 1.003
     - 0.998
   * - cmp_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmp_hysteresis (uV)
     - at most 500
     - 50
     - 50
     - 50
     - 50
   * - ota1_swing (mV)
     - at least 580
     - 639
     - 945
     - 931
     - 674
   * - ota1_output_chopper_drop (mV)
     - at most 20
     - 9.4
     - 7.3
     - 9.6
     - 5.6
   * - ota1_chop_residual (Ohm)
     - at most 0.03
     - 0.015
     - 0.021
     - 0.027
     - 0.006

Every row holds at every crossing. The comparator's hysteresis reads the bench's step of 50 uV,
so it is below that. The least margins are still at slow_rc_low, where OTA2's common-mode error is
19.4 mV (1.9 to 4.9 mV at the other crossings) and OTA1's chopped residual 0.027 Ohm against 0.03,
and at slow_cold, where OTA1's swing is 639 mV against 580. We have not looked into why
slow_rc_low stands out.

Against the run at commit a2a7be3, with only OTA1 drawn, the drawn blocks moved little. OTA2's
common-mode loop now has 83 to 93 degrees of phase margin against 102 to 149, because C2 lies
across the two sides (design note on OTA2's common mode in reset) and the ota2_loop bench opens
the loop in the extraction itself. OTA1's phase margin rose by 3 to 4 degrees at every crossing,
because the drawn C1's plates add capacitance at OTA1's outputs and lower its crossover. The trim
ladder's worst step moved by under 0.003 LSB.

Earlier runs
------------

After OTA1's bias bypass became an NMOS, the ota1_swing bench stopped at ss_cold, which is
slow_cold, on an overflow of the behavioural res_xhigh_po in pbx_bias's VCM divider during its dc
sweep (CI run of commit 29c9473). The divider is now res_high_po, and the sweep runs at every
crossing.

The run at commit 892f172 missed bias_startup at every crossing (27.2 to 39.5 us). OTA1's filter
bypass was then a PMOS whose gate could not go low enough against the IB node at about 0.4 V, so it
never turned on, and the mirrors settled at the filter's pace. The bypass is now an NMOS, and the
design note on the bias start-up gives the cause and the fix.

Not run at the crossings: the whole-macro density bench, whose run time is too long to repeat at
four more corners. The logic has no bench of its own here, and the macro runs carry it.
