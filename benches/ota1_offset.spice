OTA1 offset without chopping

.param r_arm=3.5k

* The direct Newton start overflows the behavioural xhigh_po at the slow corners. Starting from
* gmin stepping reaches the same operating point.
.option noopiter

vdd VDD 0 {vdd}

* OTA1 unchopped, its outputs tied to the opposite inputs at DC
* The bridge sits at dR = 0 and no DAC is connected, so the differential voltage that OTA1 holds
* across its inputs is its own offset.
rarm1 VDD BRP {r_arm}
rarm2 BRP 0 {r_arm}
rarm3 VDD BRN {r_arm}
rarm4 BRN 0 {r_arm}
xbias VDD 0 VCM IB1 IB2 pbx_bias
xota1 VDD 0 BRP BRN V1P V1N V1P V1N CHOP RST IB1 VCM pbx_ota1
rchop CHOP 0 1k
rrst RST 0 1k
rfb_p V1N BRP 1
rfb_n V1P BRN 1
* OTA2's bias line, bench only
rib2 VDD IB2 100k

.control
op
let offset_mv = 1000*(v(brp)-v(brn))
let offset_ohm = (v(brp)-v(brn))*3500/v(vdd)
let ota1_cm_mv = 500*(v(v1p)+v(v1n))
echo "ota1_offset_mv = $&offset_mv"
echo "ota1_offset_ohm = $&offset_ohm"
echo "ota1_cm_mv = $&ota1_cm_mv"
let abs_offset = abs(offset_mv)
echo "ota1_offset_abs_mv = $&abs_offset"
.endc
.end
