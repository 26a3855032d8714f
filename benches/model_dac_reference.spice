Feedback DAC reference: response of the DAC current to the supply, and its droop from DAC edges
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

.csparam ac_start_hz=100
.csparam ac_stop_hz=10meg
.csparam stop_time=62u
.csparam static_from=1u
.csparam static_to=2u
.csparam toggle_from=52u
.csparam toggle_to=62u
.csparam toggle_period=1u

* supply, Q and QB
* QB follows the supply in .ac as the comparator's latch output does. From 2 us Q toggles at
* every clock, the most edges that the bitstream can have.
vsupply vdd 0 dc {vdd} ac 1
vq q 0 pulse(0 {vdd} 2u 150p 150p 1u 2u)
bqb qb 0 V = v(vdd) - v(q)

* virtual grounds at VDD/2, following the supply like the bridge's outputs
ehold hold 0 vdd 0 0.5
vdac_p dac_p hold 0
vdac_n dac_n hold 0
xdac vdd 0 q qb dac_p dac_n pbx_fbdac

.control
set wr_singlescale
set wr_vecnames
echo "toggle_period = $&toggle_period"

* supply to the differential DAC current at Q = 0
ac dec 10 $&ac_start_hz $&ac_stop_hz
let dac_re = real(i(vdac_p) - i(vdac_n))
let dac_im = imag(i(vdac_p) - i(vdac_n))
wrdata reference_ac.dat dac_re dac_im

* reference difference held, then with Q toggling
tran 10n $&stop_time
let reference = v(xdac.refh) - v(xdac.refl)
meas tran reference_static avg reference from=$&static_from to=$&static_to
meas tran reference_toggle avg reference from=$&toggle_from to=$&toggle_to
echo "reference_static = $&reference_static"
echo "reference_toggle = $&reference_toggle"
.endc
.end
