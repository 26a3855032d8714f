Bias start-up from a 10 us supply ramp, with OTA1 and OTA2 as its loads
.param rarm=3500 release=15u

* supply ramp through 1 Ohm, with an ammeter for each block
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP VDD 1
VAMB VDD VDDBIAS 0
VAMO1 VDD VDDOTA1 0
VAMO2 VDD VDDOTA2 0

XBIAS VDDBIAS 0 VCM IB1 IB2 pbx_bias
VAMI1 IB1O IB1 0
VAMI2 IB2O IB2 0

* balanced bridge with its 5 pF a side, from the same supply
RARM1 VDD BRP {rarm}
RARM2 BRP 0 {rarm}
RARM3 VDD BRN {rarm}
RARM4 BRN 0 {rarm}
CBRP BRP 0 5p
CBRN BRN 0 5p

* integrator reset, as INT_RST from the logic
* High with the supply from power-up and released at the earliest time the datasheet allows.
VRST RST_SRC 0 pwl(0 0 10u {vdd} {release} {vdd} {release+1n} 0)
RRST RST_SRC RST 1k

* choppers held in phase A
RCHOP CHOP 0 1k

* first and second integrators, wired as in pbx_top
XOTA1 VDDOTA1 0 BRP BRN V1P V1N V1P V1N CHOP RST IB1O VCM pbx_ota1
XCINT1 BRP BRN V1P V1N RST 0 pbx_cint1
XOTA2 VDDOTA2 0 V1P V1N V2P V2N RST IB2O VCM pbx_ota2
CV2P V2P 0 30f
CV2N V2N 0 30f

.control
set num_threads=1
tran 10n 60u

* running averages over 0.5 us
* The supply currents carry the switching charge of the reset and chopper drivers, a few ns
* long, at every logic edge. Averaging keeps those spikes out of the settling figure and
* moves a real settling by at most 0.25 us.
linearize i(vami1) i(vami2) i(vamo1) i(vamo2) v(vcm)
let n = length(time) - 1
let w = 50
let q_ib1 = integ(i(vami1))
let q_ib2 = integ(i(vami2))
let q_ota1 = integ(i(vamo1))
let q_ota2 = integ(i(vamo2))
let span = time[w] - time[0]
let t_avg = time[w,n] - span/2
let ib1 = (q_ib1[w,n] - q_ib1[0,n-w])/span
let ib2 = (q_ib2[w,n] - q_ib2[0,n-w])/span
let iota1 = (q_ota1[w,n] - q_ota1[0,n-w])/span
let iota2 = (q_ota2[w,n] - q_ota2[0,n-w])/span
let m = length(t_avg) - 1
let ib1_end = ib1[m]
let ib2_end = ib2[m]
let iota1_end = iota1[m]
let iota2_end = iota2[m]

* settling of each current to 1%
* OTA1's and OTA2's own supply currents stand for the mirrors inside them. A bias that
* never started has no final value to settle to, so it is reported as unsettled with the
* run length when a current ends below half of nominal.
let late_ib1 = vecmax((abs(ib1/ib1_end - 1) gt 0.01) * t_avg)
let late_ib2 = vecmax((abs(ib2/ib2_end - 1) gt 0.01) * t_avg)
let late_ota1 = vecmax((abs(iota1/iota1_end - 1) gt 0.01) * t_avg)
let late_ota2 = vecmax((abs(iota2/iota2_end - 1) gt 0.01) * t_avg)
let settle = max(max(late_ib1, late_ib2), max(late_ota1, late_ota2))
if ib1_end lt 3u or ib2_end lt 1u or iota1_end lt 60u or iota2_end lt 4u
  let settle = time[n]
end

let settle_us = settle * 1e6
let ota1_settle_us = late_ota1 * 1e6
let ota2_settle_us = late_ota2 * 1e6
let ib_ota1_ua = ib1_end * 1e6
let ib_ota2_ua = ib2_end * 1e6
let ota1_ua = iota1_end * 1e6
let ota2_ua = iota2_end * 1e6
let vcm_mv = v(vcm)[n] * 1e3
echo "settle_us = $&settle_us"
echo "ota1_settle_us = $&ota1_settle_us"
echo "ota2_settle_us = $&ota2_settle_us"
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "vcm_mv = $&vcm_mv"
.endc

.end
