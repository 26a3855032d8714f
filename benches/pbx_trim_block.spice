Trim ladder steps over all 128 codes, the block alone

vdd VDD 0 {vdd}

* trim pins from the code, through 1 kOhm each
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

* both outputs held at VDD/2, as the virtual grounds hold them
vtrim_p TRP 0 {vdd/2}
vtrim_n TRN 0 {vdd/2}
xtrim VDD 0 T6 T5 T4 T3 T2 T1 T0 TRP TRN pbx_trim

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

* the step and the span against the bridge, where one Ohm of arm change gives 2 VDD/R^2
let per_ohm = 2*v(vdd)[0]/3500^2
let step_ohm = lsb/per_ohm
let span_low_ohm = (current[0] - current[64])/per_ohm
let span_high_ohm = (current[127] - current[64])/per_ohm
echo "trim_step_ohm = $&step_ohm"
echo "trim_span_low_ohm = $&span_low_ohm"
echo "trim_span_high_ohm = $&span_high_ohm"
.endc
.end
