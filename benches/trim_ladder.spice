Trim ladder steps over all 128 codes, against the feedback DAC


vdd VDD 0 {vdd}

* trim ladders into two nodes held at VDD/2
vcode CODE 0 0
btrim6 T6S 0 V = {vdd}*(floor(floor(v(code)+0.5)/64)-2*floor(floor(v(code)+0.5)/128))
btrim5 T5S 0 V = {vdd}*(floor(floor(v(code)+0.5)/32)-2*floor(floor(v(code)+0.5)/64))
btrim4 T4S 0 V = {vdd}*(floor(floor(v(code)+0.5)/16)-2*floor(floor(v(code)+0.5)/32))
btrim3 T3S 0 V = {vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))
btrim2 T2S 0 V = {vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))
btrim1 T1S 0 V = {vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))
btrim0 T0S 0 V = {vdd}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))
rt6 T6S T6 1k
rt5 T5S T5 1k
rt4 T4S T4 1k
rt3 T3S T3 1k
rt2 T2S T2 1k
rt1 T1S T1 1k
rt0 T0S T0 1k
vtrim_p TRP 0 {vdd/2}
vtrim_n TRN 0 {vdd/2}
xtrim VDD 0 T6 T5 T4 T3 T2 T1 T0 TRP TRN pbx_trim

* feedback DAC in each state, into the same held nodes
rq1 VDD Q1 1k
rqb1 QB1 0 1k
vdac1_p D1P 0 {vdd/2}
vdac1_n D1N 0 {vdd/2}
xdac1 VDD 0 Q1 QB1 D1P D1N pbx_fbdac
rq0 Q0 0 1k
rqb0 VDD QB0 1k
vdac0_p D0P 0 {vdd/2}
vdac0_n D0N 0 {vdd/2}
xdac0 VDD 0 Q0 QB0 D0P D0N pbx_fbdac

.control
dc vcode 0 127 1
let current = i(vtrim_p) - i(vtrim_n)
let lsb = (current[127] - current[0])/127
let steps = (current[1,127] - current[0,126])/lsb
let dnl = steps - 1
let worst_dnl = vecmax(abs(dnl))
let falling = mean(steps le 0)*length(steps)
let lsb_na = 1e9*lsb
let mid_step = steps[63]
echo "trim_lsb_na = $&lsb_na"
echo "trim_dnl_lsb = $&worst_dnl"
echo "trim_mid_step_lsb = $&mid_step"
echo "trim_falling_steps = $&falling"

* the step in ones-density and against the bridge
* One code moves the ones-density by lsb over the DAC's swing, 1/160 when ladder and DAC agree.
* Against the bridge it is lsb over the 2 VDD/R^2 that one Ohm of arm change gives.
let dac_swing = abs((i(vdac1_p) - i(vdac1_n)) - (i(vdac0_p) - i(vdac0_n)))
let dac_swing_ua = 1e6*dac_swing[0]
let step_density = 160*lsb/dac_swing[0]
let per_ohm = 2*v(vdd)[0]/3500^2
let step_ohm = lsb/per_ohm
let span_low_ohm = (current[0] - current[64])/per_ohm
let span_high_ohm = (current[127] - current[64])/per_ohm
echo "dac_swing_ua = $&dac_swing_ua"
echo "trim_step_density_lsb = $&step_density"
echo "trim_step_ohm = $&step_ohm"
echo "trim_span_low_ohm = $&span_low_ohm"
echo "trim_span_high_ohm = $&span_high_ohm"
.endc
.end
