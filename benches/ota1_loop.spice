OTA1 differential and common-mode loop gain in the first integrator

* Both loops are measured by Tian's double injection (a 0 V series source and a shunt current
* source at one break, run once with each). The differential loop is broken at OTA1's input
* pins. A second copy of the circuit breaks the common-mode loop at OTA1's CMFB sense pins.
* Neither break moves the operating point.

.param r_arm=3.5k
.param dm_v=0 dm_i=0 cm_v=0 cm_i=0

* The direct Newton start overflowed the behavioural xhigh_po that OTA2 once had, at ss_hot.
* Starting from gmin stepping avoids that and reaches the same operating point.
.option noopiter

vdd VDD 0 {vdd}

* OTA1 supply ammeter (bench only)
vota1 VDD VDDA 0

* bridge at dR = 0 (bench only)
rarm1 VDD BRP {r_arm}
rarm2 BRP 0 {r_arm}
rarm3 VDD BRN {r_arm}
rarm4 BRN 0 {r_arm}
cbrp BRP 0 5p
cbrn BRN 0 5p

xbias VDD 0 VCM IB1 IB2 pbx_bias

* feedback DAC held at Q = 1, trim at code 64
xfbdac VDD 0 Q QB BRP BRN pbx_fbdac
rq Q VDD 1k
rqb QB 0 1k
xtrim VDD 0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BRP BRN pbx_trim
rt6 TRIM6 VDD 1k
rt5 TRIM5 0 1k
rt4 TRIM4 0 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

* differential break
vdm_p INP1 BRP dc 0 ac {0.5*dm_v}
vdm_n INN1 BRN dc 0 ac {-0.5*dm_v}
idm_p 0 BRP dc 0 ac {0.5*dm_i}
idm_n 0 BRN dc 0 ac {-0.5*dm_i}

* OTA1 with choppers held in phase A
xota1 VDDA 0 INP1 INN1 V1P V1N V1P V1N CHOP RST1 IB1 VCM pbx_ota1
rchop CHOP 0 1k

xcint1 BRP BRN V1P V1N RST1 0 pbx_cint1
rrst1 RST1 0 1k

* DC path across each C1 (bench only)
* C1 is OTA1's only feedback at DC. 1 MH resonates with C1 near 24 Hz, so it is open
* over the whole sweep and only sets the operating point.
ldc_p V1N BRP 1e6
ldc_n V1P BRN 1e6

* OTA2 as the load
* OTA2 is held in reset so that its own Gm-C integrator has an operating point. Its input
* devices, and so the load on V1P and V1N, are the same as in operation.
xota2 VDD 0 V1P V1N V2P V2N RST2 IB2 VCM pbx_ota2
rrst2 RST2 VDD 1k

* copy of the same circuit for the common-mode loop, broken at the sense gates
rarm1c VDD BRPC {r_arm}
rarm2c BRPC 0 {r_arm}
rarm3c VDD BRNC {r_arm}
rarm4c BRNC 0 {r_arm}
cbrpc BRPC 0 5p
cbrnc BRNC 0 5p
xbiasc VDD 0 VCMC IB1C IB2C pbx_bias
xfbdacc VDD 0 Q QB BRPC BRNC pbx_fbdac
xtrimc VDD 0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BRPC BRNC pbx_trim
vcm_p SENP V1PC dc 0 ac {cm_v}
vcm_n SENN V1NC dc 0 ac {cm_v}
icm_p 0 V1PC dc 0 ac {cm_i}
icm_n 0 V1NC dc 0 ac {cm_i}
xota1c VDD 0 BRPC BRNC V1PC V1NC SENP SENN CHOP RST1 IB1C VCMC pbx_ota1
xcint1c BRPC BRNC V1PC V1NC RST1 0 pbx_cint1
ldc_pc V1NC BRPC 1e6
ldc_nc V1PC BRNC 1e6
xota2c VDD 0 V1PC V1NC V2PC V2NC RST2 IB2C VCMC pbx_ota2

.control
op
let op_cm = 1000*(v(v1p)+v(v1n))/2
let op_diff = 1000*(v(v1p)-v(v1n))
let copy_cm = 1000*(v(v1pc)+v(v1nc))/2
let copy_diff = 1000*(v(v1pc)-v(v1nc))
let ota1_current = 1e6*i(vota1)
let railed = abs(op_diff) gt 50 or op_cm lt 600 or op_cm gt 1200
let railed = railed or abs(copy_diff) gt 50 or copy_cm lt 600 or copy_cm gt 1200
if railed
  echo "OTA1 is railed at the operating point: cm $&op_cm mV, diff $&op_diff mV (copy $&copy_cm, $&copy_diff)"
  quit 1
end
echo "op_cm_mv = $&op_cm"
echo "op_diff_mv = $&op_diff"
echo "ota1_ua = $&ota1_current"

* differential loop
alterparam dm_v=1
reset
ac dec 40 1k 3g
let t_v = -(v(brp)-v(brn))/(v(inp1)-v(inn1))
let y_in = -i(vdm_p)/v(inp1)
let c_in = imag(y_in)/(2*pi*frequency)
meas ac cin_f find c_in at=1e6
let cin_pf = cin_f*1e12
echo "cin_pf = $&cin_pf"
alterparam dm_v=0
alterparam dm_i=1
reset
ac dec 40 1k 3g
let i_fwd = i(vdm_n)-i(vdm_p)
let t_i = (1-i_fwd)/i_fwd
let t_v = ac1.t_v
let t = (t_v*t_i-1)/(t_v+t_i+2)
let t_mag = mag(t)
let t_ph = 180/pi*cph(t)
meas ac f_cross when t_mag=1 fall=last
meas ac ph_cross find t_ph when t_mag=1 fall=last
meas ac t_mid max t_mag from=10e3 to=f_cross
let pm = 180+ph_cross
let ugf = f_cross/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "midband_gain = $&t_mid"

* common-mode loop
alterparam dm_i=0
alterparam cm_v=1
reset
ac dec 40 1k 3g
let tc_v = -(v(v1pc)+v(v1nc))/(v(senp)+v(senn))
alterparam cm_v=0
alterparam cm_i=1
reset
ac dec 40 1k 3g
let ic_fwd = -(i(vcm_p)+i(vcm_n))
let tc_i = (2-ic_fwd)/ic_fwd
let tc_v = ac3.tc_v
let tc = (tc_v*tc_i-1)/(tc_v+tc_i+2)
let tc_mag = mag(tc)
let tc_ph = 180/pi*cph(tc)
meas ac fc_cross when tc_mag=1 fall=last
meas ac phc_cross find tc_ph when tc_mag=1 fall=last
let cm_pm = 180+phc_cross
let cm_ugf = fc_cross/1e3
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_khz = $&cm_ugf"
.endc
.end
