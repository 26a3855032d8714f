Feedback DAC and trim currents for the loop model, into two nodes held at VDD/2
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

* The control block sees no .param, so the sweep limits come in through .csparam.
.csparam vdd_value={vdd}
.csparam hold_low={vdd/2-5m}
.csparam hold_high={vdd/2+5m}
.csparam hold_step=5m

Vsupply vdd 0 {vdd}
Vcode code 0 0
Vq q 0 0
Bqb qb 0 V = {vdd} - v(q)
Vhold hold 0 {vdd/2}
Vdac_p dac_p hold 0
Vdac_n dac_n hold 0
Vtrim_p trim_p hold 0
Vtrim_n trim_n hold 0
Xdac vdd 0 q qb dac_p dac_n pbx_fbdac
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 trim_p trim_n pbx_trim

* trim bits of the swept code
Bt0 t0 0 V = {vdd}*(floor(floor(v(code)+0.5)/1)-2*floor(floor(v(code)+0.5)/2))
Bt1 t1 0 V = {vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))
Bt2 t2 0 V = {vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))
Bt3 t3 0 V = {vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))
Bt4 t4 0 V = {vdd}*(floor(floor(v(code)+0.5)/16)-2*floor(floor(v(code)+0.5)/32))
Bt5 t5 0 V = {vdd}*(floor(floor(v(code)+0.5)/32)-2*floor(floor(v(code)+0.5)/64))
Bt6 t6 0 V = {vdd}*(floor(floor(v(code)+0.5)/64)-2*floor(floor(v(code)+0.5)/128))

.control
set wr_singlescale
set wr_vecnames

* DAC at Q = 0 and 1, trim at every code
dc Vq 0 $&vdd_value $&vdd_value
let dac_diff = i(vdac_p) - i(vdac_n)
wrdata dac.dat dac_diff
dc Vcode 0 127 1
let trim_diff = i(vtrim_p) - i(vtrim_n)
wrdata trim.dat trim_diff

* output resistance, both held nodes moved together at Q = 0 and code 64
dc Vhold $&hold_low $&hold_high $&hold_step Vcode 64 64 1
let dac_p = i(vdac_p)
let dac_n = i(vdac_n)
let trim_p = i(vtrim_p)
let trim_n = i(vtrim_n)
wrdata hold.dat dac_p dac_n trim_p trim_n
.endc
.end
