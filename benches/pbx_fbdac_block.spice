pbx_fbdac alone, both outputs held at VDD/2, with Q low, with Q high and toggling 1010

.param r_arm=3500
.csparam vdd_value={vdd}
.csparam bridge_per_ohm={2*vdd/(r_arm*r_arm)}

VDD VDD 0 {vdd}
* Q toggles at 1 MHz in the transient, 3 ns after each clock edge with 0.3 ns edges
VQ Q 0 dc 0 pulse(0 {vdd} 3n 0.3n 0.3n {1u-0.3n} 2u)
BQB QB 0 V = {vdd} - v(q)

* the virtual grounds, through ammeters
VHOLD HOLD 0 {vdd/2}
VAMP HOLD OUTP 0
VAMN HOLD OUTN 0

XDAC VDD 0 Q QB OUTP OUTN pbx_fbdac

.control
set num_threads=1
dc VQ 0 $&vdd_value $&vdd_value

* current that the DAC drives into each virtual ground, Q low (index 0) and Q high (index 1)
let ip = -i(vamp)
let in = -i(vamn)
let refh = v(xdac.refh)
let refl = v(xdac.refl)

* The behavioural xhigh_po can settle on a false operating point, so both references must sit
* on their own side of VDD/2 and inside the rails in both states.
let wrong = (refh[0] le $&vdd_value/2) or (refh[1] le $&vdd_value/2) or (refl[0] ge $&vdd_value/2) or (refl[1] ge $&vdd_value/2)
let wrong = wrong or (refh[0] ge $&vdd_value) or (refh[1] ge $&vdd_value) or (refl[0] le 0) or (refl[1] le 0)
let wrong = wrong or (ip[0] le 0) or (ip[1] ge 0) or (in[0] ge 0) or (in[1] le 0)
if wrong
  echo "false operating point: REFH $&refh V, REFL $&refl V, OUTP $&ip A, OUTN $&in A"
  quit 1
end

* full scale in Ohm of arm change, half the step of the differential current
* A bridge puts 2 VDD dR / R^2 into the virtual grounds, so 20 Ohm is the design's full scale.
let step_p = ip[0] - ip[1]
let step_n = in[1] - in[0]
let full_scale = (step_p + step_n) / 2
let full_scale_ohm = full_scale / $&bridge_per_ohm
let side_difference_pct = abs(step_p - step_n) / ((step_p + step_n) / 2) * 100
let offset_ohm = abs((ip[0] - in[0]) + (ip[1] - in[1])) / 2 / $&bridge_per_ohm

let outp_q_low_ua = ip[0] * 1e6
let outp_q_high_ua = ip[1] * 1e6
let outn_q_low_ua = in[0] * 1e6
let outn_q_high_ua = in[1] * 1e6
let refh_mv = refh[0] * 1e3
let refl_mv = refl[0] * 1e3
echo "outp_q_low_ua = $&outp_q_low_ua"
echo "outp_q_high_ua = $&outp_q_high_ua"
echo "outn_q_low_ua = $&outn_q_low_ua"
echo "outn_q_high_ua = $&outn_q_high_ua"
echo "refh_mv = $&refh_mv"
echo "refl_mv = $&refl_mv"
echo "full_scale_ohm = $&full_scale_ohm"
echo "side_difference_pct = $&side_difference_pct"
echo "offset_ohm = $&offset_ohm"

* Q toggling 1010 for ten periods after 10 us
* The differential current averages to zero unless Q and QB couple their edges unequally into
* the two sides. The references carry a constant current in both states, so they need no settling.
* The mean is under 1 nA in a 6 uA square wave, so the steps are held to 2 ns and reltol to
* 1e-4. With 10 ns steps and the default reltol it moved by up to 0.8 nA (0.003 Ohm).
option reltol=1e-4
tran 0.2n 30u 0 2n
let toggled = -i(vamp) + i(vamn)
meas tran toggled_mean avg toggled from=10u to=30u
let toggle_offset_ohm = abs(toggled_mean) / $&bridge_per_ohm
echo "toggle_offset_ohm = $&toggle_offset_ohm"
.endc

.end
