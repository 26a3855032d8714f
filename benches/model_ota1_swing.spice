OTA1's open-loop swing for the loop model, in phase A into 36 kOhm to VCM
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

* 36 kOhm at 0.29 V draws 8 uA a side. The loads return to a copy of VCM, because the bias cell's
* VCM node is a 550 kOhm source that their common-mode current pulled to 0.45 V at tt.
vdd vdd 0 {vdd}
vdiff vd 0 0
xbias vdd 0 vcm ib1 ib2 pbx_bias
rib2 vdd ib2 100k
einp inp_src 0 vol='v(vcm) + v(vd)/2'
einn inn_src 0 vol='v(vcm) - v(vd)/2'
rinp inp_src inp 1.75k
rinn inn_src inn 1.75k
rchop chop 0 1k
rrst rst 0 1k
xota1 vdd 0 inp inn outp outn outp outn chop rst ib1 vcm pbx_ota1
evcm vcm_copy 0 vcm 0 1
rlp outp vcm_copy 36k
rln outn vcm_copy 36k

.control
dc vdiff -16m 16m 0.5m
let vin = v(vd)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota1_swing.dat vin vout
.endc
.end
