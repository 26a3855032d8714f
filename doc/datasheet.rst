Panbrix datasheet
=================

Panbrix is a SKY130 hard macro that turns a 3.5 kOhm piezoresistive Wheatstone bridge into a
1 MHz bitstream. The two bridge outputs are the virtual grounds of the first integrator, so the
bridge is the input resistor of a chopped, second-order feedforward continuous-time sigma-delta
modulator with a 1-bit quantizer. The bridge and the trim DAC run from VDD, and the feedback DAC
from two references filtered from VDD with a pole near 20 kHz, so the ones-density is ratiometric
in the band and needs no reference of its own:

   ones-density = 0.5 + G dR / 40 Ohm

for an arm change dR. The gain G is 1 at typical, but it follows the sheet resistance of the
on-chip resistors against the fixed bridge (see Gain and input range), so full scale is plus and
minus 20 Ohm at typical. A sinc3 decimator off the macro
gives the reading (an on-chip decimator and a gain trim will follow later). A 7-bit trim DAC
cancels sensor offsets of up to 12 Ohm, and the tester finds its code in seven reads.

Block diagram
-------------

::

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

The bridge arms are R1 = R4 = R - dR and R2 = R3 = R + dR, so a positive dR raises BRP. OTA1 is a
fully differential folded cascode, chopped at exactly the clock frequency so that its offset and
flicker noise land in the loop's noise notch at fs. OTA2 is a source-degenerated Gm-C integrator
whose R_Z2 sets the feedforward zero. The StrongARM comparator decides on the rising edge of CLK,
and its SR latch drives the feedback DAC directly (NRZ, res_xhigh_po). pbx_ctrl registers the
decision into BS on the falling edge.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - description
   * - VDD
     - supply
     - 1.7 to 1.9 V
     - macro supply, and the bridge's excitation from the same rail
   * - VSS
     - supply
     - 0 V
     - ground, substrate
   * - BRP
     - analog inout
     - VDD/2
     - bridge output with R1 to VDD and R2 to VSS, a virtual ground of the first integrator
   * - BRN
     - analog inout
     - VDD/2
     - bridge output with R3 to VDD and R4 to VSS, the other virtual ground
   * - CLK
     - input
     - VDD
     - 1 MHz sampling clock, duty 49% to 51%, the comparator decides on its rising edge
   * - RST_N
     - input
     - VDD, asynchronous
     - active-low reset, released through a two-stage synchroniser
   * - CHOP_EN
     - input
     - VDD
     - high in operation, low holds OTA1's choppers in phase A (a test state)
   * - TRIM6 to TRIM0
     - input
     - VDD, static
     - offset trim code in binary, code 64 is zero and one code is 0.25 Ohm of arm change
   * - BS
     - output
     - VDD, CLK
     - bitstream, registered on the falling edge of CLK, read at the rising edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - note
   * - VDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
     - the bridge is excited from the same supply
   * - temperature
     - 0 C
     - 27 C
     - 70 C
     -
   * - CLK frequency
     -
     - 1 MHz
     -
     - OSR 500 over a 1 kHz band
   * - CLK duty
     - 49%
     - 50%
     - 51%
     - sets the chopper duty, see below
   * - bridge arm R
     -
     - 3.5 kOhm
     -
     - 5 pF on each output
   * - arm change dR
     - -20 Ohm
     -
     - +20 Ohm
     - offset included; full scale at tt, and the res-high corners overload beyond about 17.3 Ohm
       (see Gain and input range)
   * - supply current
     -
     - 215 uA
     - 250 uA
     - at tt, on transistors, bridge excitation (about 510 uA at 1.8 V) excluded
   * - supply ripple
     -
     -
     - 10 mV
     - peak, for 66 dB of SNDR at every frequency swept from 0.7 kHz to 3 MHz (see Supply ripple)

Reset and start-up
------------------

The bias settles within 20 us of the start of a 10 us supply ramp at every corner (row
bias_startup below), and RST_N should be held low until then. After RST_N rises, INT_RST holds
both integrators shorted until the fourth rising CLK edge. BS is 0 while RST_N is low. From the
first falling CLK edge after RST_N rises it follows the comparator, while INT_RST still holds the
integrators, so those bits carry no signal and are discarded with the first few after release, as
a decimator does while it settles.

The feedback DAC's references charge through their filter after power-up. At the release of the
integrators (16 us from the start of the ramp) the reference difference is 25% low at tt and 33%
low at ss_cold, and it is within 0.3% of its final value after 50 us at tt, 63 us at the slow
corners and 39 us at ff_hot. Reads taken earlier carry that gain error, which over the 256 clocks of
our density benches is well under one bit.

CHOP_EN must be high for every read and for the trim search. With CHOP_EN low the choppers stop in
phase A and OTA1's own offset, together with the 2 mV that our benches apply at its input, appears
as 3.7 to 4.2 Ohm of bridge offset over the corners (the trim bench's ``offset_unchopped_ohm``
below).

The clock duty sets the chopper duty, because CHOP follows CLK. An input offset chopped at a duty D
leaves (2D - 1) of itself at DC, so a 2 mV offset at 51% duty reads as about 0.08 Ohm. A die
trimmed at one duty and read at another moves by that amount. We size the duty limit so that the
worst trimmed die, read at either limit, stays within the 0.25 Ohm that the specification allows
(``residual_at_duty_limit_ohm`` below, 0.221 Ohm at ff_hot in the run named there). On silicon at
70 C, where one code grows to 0.312 Ohm at res low, half a code (0.156 Ohm) plus the 0.078 Ohm that
51% duty moves the die still leaves 0.234 Ohm.

Offset trim
-----------

The trim DAC adds (code - 64) x 0.25 Ohm of equivalent arm change, nominally. Code 64 is zero, code
0 is -16 Ohm and code 127 is +15.75 Ohm. A bridge offset of +5.3 Ohm therefore needs code 43.

.. list-table::
   :header-rows: 1

   * - code
     - trim (nominal)
   * - 0
     - -16.00 Ohm
   * - 32
     - -8.00 Ohm
   * - 63
     - -0.25 Ohm
   * - 64
     - 0
   * - 65
     - +0.25 Ohm
   * - 96
     - +8.00 Ohm
   * - 127
     - +15.75 Ohm

The tester finds the code in seven reads. Each read is one output of a sinc3 decimator with a
decimation of 512, so it takes 3 x 512 - 2 = 1534 clocks after the code is set (we also wait a few
clocks for the loop to settle).

1. Start with code 0.
2. For each bit from TRIM6 down to TRIM0, set that bit on top of the code so far and make one read.
3. Keep the bit if the read is below 0.5 + 1/320 (half a code step above 0.5), and clear it
   otherwise.
4. After the seventh read, the code is the one whose ones-density lies nearest 0.5.

Comparing against half a step above 0.5, rather than 0.5, makes the search round to the nearest
code instead of truncating, so the residual is at most half a step plus the read error.

As an example, a die with a +7.5 Ohm offset reads 0.5 + (7.5 + (code - 64)/4)/40:

.. list-table::
   :header-rows: 1

   * - read
     - code tried
     - density
     - bit
   * - 1
     - 64
     - 0.6875
     - cleared
   * - 2
     - 32
     - 0.4875
     - kept
   * - 3
     - 48
     - 0.5875
     - cleared
   * - 4
     - 40
     - 0.5375
     - cleared
   * - 5
     - 36
     - 0.5125
     - cleared
   * - 6
     - 34
     - 0.5000
     - kept
   * - 7
     - 35
     - 0.50625
     - cleared

The result is code 34, which the trim bench also finds on the model at tt for this case. At the
resistor corners it finds 29 (res high) and 38 (res low), because one code is a different number of
Ohm against the fixed bridge there (next section).

Trim span and resistor spread
-----------------------------

The trim currents, the feedback DAC and the bridge current all scale with VDD, and the trim ladder
and the DAC are the same res_xhigh_po, so in terms of ones-density one code is always 1/160. The
bridge is outside the macro and does not follow the on-chip resistors, so one code in Ohm of arm
change moves with the xhigh_po sheet resistance (plus or minus 15% at the kit's resistor corners)
and with its temperature coefficient. The kit gives res_xhigh_po tc1 = -1.47e-3 per K, which
ngspice drops, so every simulated figure leaves it out. We add it by hand in the last two columns.

.. list-table::
   :header-rows: 1

   * - resistor corner
     - step, simulated
     - span, simulated
     - step at 0 C on silicon
     - step at 70 C on silicon
   * - res low (ff_hot run)
     - 0.292 Ohm
     - -18.7 to +18.4 Ohm
     - 0.281 Ohm
     - 0.312 Ohm
   * - typical (tt run)
     - 0.249 Ohm
     - -15.9 to +15.7 Ohm
     - 0.239 Ohm
     - 0.265 Ohm
   * - res high (ss_cold and ss_hot runs)
     - 0.216 Ohm
     - -13.8 to +13.6 Ohm
     - 0.208 Ohm
     - 0.231 Ohm

The simulated steps are the trim bench's ``trim_step_ohm`` in the run named under Results. The
silicon columns divide them by 1 + tc1 (T - 27 C). The narrowest span, res high at 0 C, still
covers the specification's 12 Ohm of sensor offset, and the widest step, res low at 70 C, leaves at
most half a step (0.156 Ohm) of rounding.

Gain and input range
--------------------

The feedback DAC's resistors are res_xhigh_po, while the bridge is an external resistor of fixed
value, so the ones-density per Ohm follows the sheet resistance of the on-chip resistors. At the
res-high corners the DAC gives 13% less current and the gain G is about 1.15, at the res-low corner
about 0.85. The table under Results (Gain at each corner) gives G from the model and from the
transistor density runs at every corner. A user who needs the ideal 0.5 + dR/40 at every die must
calibrate the gain, or wait for the planned gain trim.

Full scale is where the loop reaches a ones-density of 0 or 1. It is plus and minus 20 Ohm at tt
and ff_hot, and about plus and minus 17.3 Ohm at the res-high corners (20/G). Inside full scale the
model's density stays within 0.0038 of each corner's own line through -3 and +3 Ohm up to plus and
minus 16 Ohm (row range_deviation, and ``make range`` recorded in the input range table). Before
the other blocks were drawn, the whole macro on transistors agreed with the model at +16 Ohm within
one bit at ss_cold and ff_hot (``make model-checks`` at commit 0dd3c30, not rerun since), but at
ss_cold the second integrator then peaked at 813 mV, far beyond the 400 mV
that the density rows hold at the specification's inputs. An untrimmed die near the edge of the
trim span therefore reads correctly while the integrators leave their linear range.

The recovery from overload in the input range table is the model's: after the input steps from +20
to 0 Ohm the model's integrators are back inside 400 mV within 16 clocks at every corner. The model
clips V2 at v2_max, the output difference at which OTA2's gain has fallen by 10%, and the table's V2
peak at +20 Ohm is that clip wherever it binds. OTA2 on transistors swings well beyond it and needs
longer to come back, so the model recovers faster than the circuit. On transistors at ss_cold the
integrators are not back inside 400 mV within 16 clocks after +20 Ohm, and the bitstream runs in
long strings of ones and zeros before it toggles normally. That case was run on the whole macro
with every analog block extracted, outside our benches, and we give no count for it. Since +20 Ohm
is beyond full scale at the res-high corners, an untrimmed die or a transient on the sensor
overloads the loop there.

Supply ripple
-------------

The bridge follows VDD at once and the DAC follows it through its references' pole near 20 kHz,
so slow supply changes cancel in the ratio. Ripple well above the pole is filtered out of the DAC's
charge, and ripple just above the band leaves a small sideband of the signal in the band. The
model's SNDR with the specification's tone and 10 mV or 20 mV of sine ripple on VDD, at every
corner, is in the ripple table (``make ripple``). The largest peak ripple that keeps 66 dB at every
corner, from that table:

.. list-table::
   :header-rows: 1

   * - ripple frequency
     - largest peak ripple for 66 dB
     - limiting corner
   * - 0.7 kHz
     - 24.0 mV
     - ss_hot
   * - 1.5 kHz
     - 17.0 mV
     - ss_hot
   * - 5.1 kHz
     - 64.0 mV
     - ss_hot
   * - 50 kHz
     - 75.5 mV
     - ss_hot
   * - 79 kHz
     - 42.5 mV
     - ss_cold
   * - 125 kHz
     - 33.0 mV
     - ff_hot
   * - 197 kHz
     - 24.5 mV
     - ff_hot
   * - 200 kHz
     - 17.0 mV
     - ff_hot
   * - 310 kHz
     - 45.0 mV
     - tt
   * - 490 to 500 kHz
     - 51.5 mV
     - ss_cold
   * - 774 kHz to 3 MHz
     - 60.5 mV
     - ss_cold (1.93 MHz)

The limits are scaled from the 20 mV runs with the ripple's noise power growing as the square of
its peak (``make ripple`` at commit a0c5e80, every analog block extracted). The row sndr_ripple
holds the SNDR with 10 mV at the sweep's worst frequency, 1.5 kHz, at every corner. With the
blocks drawn the SNDR without ripple is about 5 dB lower than before (see Blocks alone), so every
limit is lower than in the run before the blocks were drawn.

Results
-------

.. include:: datasheet_results.rst

Blocks alone
~~~~~~~~~~~~

Every analog block has its own configuration, which judges its drawn layout by DRC (Magic and
KLayout) and LVS and holds one or more rows on that block alone, simulated from its extraction at
tt, ss_cold and ff_hot. Every one ended SIGNOFF PASS in the CI run of commit 36153c8, which gave
the extracted figures below. The schematic figures come from the same benches with
``signoff sim signoff/pbx_X.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 --schematic`` at the
same commit, so the difference is what the layout costs.

.. list-table::
   :header-rows: 1

   * - block and row
     - limit
     - tt, extracted (schematic)
     - ss_cold, extracted (schematic)
     - ff_hot, extracted (schematic)
   * - pbx_ota1, output common-mode error (mV)
     - at most 20
     - 4.31 (4.31)
     - 0.52 (7.53)
     - 7.26 (1.09)
   * - pbx_ota1, supply current (uA)
     - at most 180
     - 164.0 (164.0)
     - 161.3 (162.2)
     - 166.9 (166.1)
   * - pbx_ota2, output common-mode error (mV)
     - at most 30
     - 3.20 (3.20)
     - 4.86 (4.86)
     - 5.65 (5.65)
   * - pbx_ota2, a1 = R_Z2 C2 / 1 us
     - 1.05 to 2.2
     - 1.649 (1.612)
     - 2.054 (2.008)
     - 1.291 (1.261)
   * - pbx_cmp, wrong decisions on +/-1 mV
     - 0
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - pbx_cmp, CLK to Q delay (ns)
     - at most 2.5
     - 1.24 (0.93)
     - 2.03 (1.46)
     - 0.94 (0.71)
   * - pbx_bias, IB_OTA1 (uA)
     - at least 4.3, at most 6.9 at tt
     - 5.918 (5.918)
     - 4.692 (4.692)
     - 7.917 (7.917)
   * - pbx_bias, start-up from a 10 us ramp (us)
     - at most 20
     - 13.86 (13.32)
     - 17.53 (16.87)
     - 12.56 (12.66)
   * - pbx_bias, VCM error (mV)
     - at most 10
     - 2.18 (2.20)
     - 3.07 (3.09)
     - 1.92 (1.94)
   * - pbx_fbdac, full scale (Ohm)
     - 16.7 to 25
     - 19.978 (20.000)
     - 17.356 (17.375)
     - 23.512 (23.537)
   * - pbx_fbdac, offset with Q toggling (Ohm)
     - at most 0.05
     - 0.0011 (0.0005)
     - 0.0015 (0.0006)
     - 0.0029 (0.0018)
   * - pbx_trim, worst step error (LSB)
     - at most 0.1
     - 0.0124 (0.0123)
     - 0.0118 (0.0117)
     - 0.0142 (0.0141)
   * - pbx_cint1, C1 a side (pF)
     - 60 to 81
     - 70.74 (70.20)
     - 79.31 (78.77)
     - 62.62 (62.08)
   * - pbx_cint1, bottom plates to VSS (pF)
     - at most 1.3
     - 0.93 (0.002)
     - 0.93 (0.002)
     - 0.93 (0.002)

With mismatch, the trim ladder's worst step error over eight samples at tt is 0.034 LSB in the
block's own configuration and 0.048 LSB in the macro's trim_ladder_dnl row, and OTA1's coupling
asymmetry is 0.21 of its allowance. C1's two sides differ by at most 0.004%.

The layout's largest cost is in SNDR. The feedback DAC's switched nodes DP and DN carry 41 and
38 fF in the extraction against the 5 fF a side that the schematic estimated, so the references
droop more with each DAC edge, and the model's SNDR at tt fell from 76.6 dB with only OTA1 drawn to
71.6 dB (design review, layout decisions of the drawn blocks). The comparator's delay grew by a
third and OTA2's a1 by 2 to 2.5%, both well inside their budgets.

.. list-table::
   :header-rows: 1

   * - block
     - width (um)
     - height (um)
     - area (um^2)
   * - pbx_ota1
     - 241.73
     - 205.75
     - 49,736
   * - pbx_ota2
     - 167.39
     - 221.64
     - 37,100
   * - pbx_cmp
     - 8.05
     - 14.52
     - 117
   * - pbx_bias
     - 135.25
     - 165.65
     - 22,404
   * - pbx_fbdac
     - 232.62
     - 185.02
     - 43,039
   * - pbx_trim
     - 442.72
     - 719.28
     - 318,440
   * - pbx_cint1
     - 373.96
     - 445.06
     - 166,434
   * - sum
     -
     -
     - 637,270

Curves
------

The curves are drawn by ``scripts/datasheet_plots.py`` from the run named under Results.

.. figure:: datasheet_density.png

   Ones-density against arm change at tt and code 64: the model over 4096 clocks (line) and the
   transistor density runs over 256 clocks (points).

.. figure:: datasheet_spectrum.png

   The model's output spectrum at tt with the 3.8 Ohm tone at 503 Hz and the 2 mV offset, 2^17
   clocks, four-term Blackman-Harris window.

.. figure:: datasheet_trim.png

   The trim transfer at each corner, from the block simulation of the trim ladder over all 128
   codes, in Ohm of arm change against the fixed 3.5 kOhm bridge.

.. figure:: datasheet_range.png

   Ones-density against arm change at each corner on the model, code 64, 8192 clocks a point, and
   the deviation from each corner's own line through -3 and +3 Ohm (``make range``).

.. figure:: pbx_ota1_layout.png

   OTA1 with its choppers and CMFB, as drawn. Each block's layout document has its own picture.

Sources of the figures
----------------------

Transistor figures come from ngspice runs of the whole macro or of single blocks, with every
analog block from its extracted layout (capacitance only), merged by ``panbrix/merge.py``, and the
estimated wire loads between the blocks until the top is drawn. The macro's logic runs as XSPICE primitives with the kit's Liberty
delays, except in the supply-current run, which simulates it as kit transistors. Model figures come from the real-number SystemVerilog model of the
loop in Icarus, whose parameters the same bench takes from block simulations at that corner. The
noise figure is an estimate from .noise with the choppers held in one phase, because ngspice has no
periodic noise analysis. Logic figures come from the RTL in Icarus and from the stock OpenROAD flow.
