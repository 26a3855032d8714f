pbx_bias alone from a 10 us supply ramp, with its sinks held at the OTAs' bias diode voltages

* supply ramp through 1 Ohm, with an ammeter
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP VDD 1
VAMB VDD VDDBIAS 0

XBIAS VDDBIAS 0 VCM IB1 IB2 pbx_bias

* sinks held below VDD as the OTAs' diodes hold them, through ammeters
* OTA1's IB diode (4/2 PMOS at 6 uA) sits 1.24 to 1.35 V below VDD over the corners and OTA2's
* (8/8 LVT PMOS at 2 uA) 0.65 to 0.88 V, so the sinks are held 1.3 V and 0.8 V below VDD. They
* follow the ramp from 0 V, because a diode with no current leaves its sink near VSS.
BH1 H1 0 V = max(v(vdd) - 1.3, 0)
BH2 H2 0 V = max(v(vdd) - 0.8, 0)
VAMI1 H1 IB1 0
VAMI2 H2 IB2 0

* the CMFB gates of OTA1 and OTA2 on VCM
CVCM VCM 0 2p

.control
set num_threads=1
tran 10n 60u

* settling of each sink current and of VCM to 1% of its final value
* A bias that never started has no final value to settle to, so it reads the run length.
let n = length(time) - 1
let ib1 = i(vami1)
let ib2 = i(vami2)
let vcm = v(vcm)
let ib1_end = ib1[n]
let ib2_end = ib2[n]
let vcm_end = vcm[n]
let late_ib1 = vecmax((abs(ib1/ib1_end - 1) gt 0.01) * time)
let late_ib2 = vecmax((abs(ib2/ib2_end - 1) gt 0.01) * time)
let late_vcm = vecmax((abs(vcm/vcm_end - 1) gt 0.01) * time)
let settle = max(max(late_ib1, late_ib2), late_vcm)
if ib1_end lt 1u or ib2_end lt 0.3u
  let settle = time[n]
end

let settle_us = settle * 1e6
let ib_settle_us = max(late_ib1, late_ib2) * 1e6
let vcm_settle_us = late_vcm * 1e6
let ib_ota1_ua = ib1_end * 1e6
let ib_ota2_ua = ib2_end * 1e6
let ib_ratio = ib1_end / ib2_end
let ib_ratio_error_pct = abs(ib_ratio / 3 - 1) * 100
let vcm_mv = vcm_end * 1e3
let vcm_error_mv = abs(vcm_end - v(vdd)[n] / 2) * 1e3
let supply_ua = i(vamb)[n] * 1e6
echo "settle_us = $&settle_us"
echo "ib_settle_us = $&ib_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "ib_ratio = $&ib_ratio"
echo "ib_ratio_error_pct = $&ib_ratio_error_pct"
echo "vcm_mv = $&vcm_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
