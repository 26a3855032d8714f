OTA2's open-loop DC gain against its output difference, for the loop model
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

.csparam input_step=10m

* Newton falls back to gmin stepping at every point of these sweeps, so the deck holds OTA2 and
* its bias only. The comparator's gates draw no DC current.
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 pbx_bias
rib1 vdd ib1 100k
vstep vd 0 0
einp inp 0 vol='v(vcm) + v(vd)/2'
einn inn 0 vol='v(vcm) - v(vd)/2'
xota2 vdd 0 inp inn v2p v2n rst ib2 vcm pbx_ota2
rrst rst 0 1k
vhold v2p v2n 0

.control
echo "input_step = $&input_step"
set wr_singlescale
set wr_vecnames

* output difference held from 0 to +/-0.8 V, without and with the input step
* Each sweep starts from the balanced outputs, because a sweep that starts at full swing can
* land on a false point with both outputs above the supply.
alter vstep dc = 0
dc vhold 0 0.8 0.02
let v2d = v(v2p) - v(v2n)
let ihold = i(vhold)
wrdata swing_up_still.dat v2d ihold v2p v2n
dc vhold 0 -0.8 -0.02
let v2d = v(v2p) - v(v2n)
let ihold = i(vhold)
wrdata swing_down_still.dat v2d ihold v2p v2n

alter vstep dc = $&input_step
dc vhold 0 0.8 0.02
let v2d = v(v2p) - v(v2n)
let ihold = i(vhold)
wrdata swing_up_stepped.dat v2d ihold v2p v2n
dc vhold 0 -0.8 -0.02
let v2d = v(v2p) - v(v2n)
let ihold = i(vhold)
wrdata swing_down_stepped.dat v2d ihold v2p v2n
.endc
.end
