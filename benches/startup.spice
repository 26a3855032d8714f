pbx_bias start-up from a 10 us supply ramp

* supply ramp through 1 Ohm
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP VDD 1

VAMDD VDD VDDBIAS 0
XBIAS VDDBIAS 0 VCM IB_OTA1 IB_OTA2 pbx_bias

* IB diodes of the consumers, bench only
* each sized as the diode in its own cell (pbx_ota1 XMPB0, pbx_ota2)
VAM1 LOAD1 IB_OTA1 0
XLOAD1 LOAD1 LOAD1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAM2 LOAD2 IB_OTA2 0
XLOAD2 LOAD2 LOAD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCM load, bench only, about the gates of both CMFB references
CVCM VCM 0 50f

.control
tran 10n 60u

* final values at the end of the run
let n = length(time) - 1
let ib1 = i(vam1)
let ib2 = i(vam2)
let ib1_end = ib1[n]
let ib2_end = ib2[n]

* A bias that never started has no final value to settle to. It is reported as unsettled
* with the run length, below half of nominal current.
let err1 = abs(ib1 / ib1_end - 1)
let err2 = abs(ib2 / ib2_end - 1)
let late1 = vecmax((err1 gt 0.01) * time)
let late2 = vecmax((err2 gt 0.01) * time)
let settle = late1
if late2 gt late1
  let settle = late2
end
if ib1_end lt 3u
  let settle = time[n]
end
if ib2_end lt 1u
  let settle = time[n]
end

let settle_us = settle * 1e6
let ib_ota1_ua = ib1_end * 1e6
let ib_ota2_ua = ib2_end * 1e6
let vcm_mv = v(vcm)[n] * 1e3
let idd_total_ua = -i(vsup)[n] * 1e6
let idd_bias_ua = i(vamdd)[n] * 1e6
echo "settle_us = $&settle_us"
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "vcm_mv = $&vcm_mv"
echo "idd_total_ua = $&idd_total_ua"
echo "idd_bias_ua = $&idd_bias_ua"
.endc

.end
