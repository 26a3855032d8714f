OTA2 common-mode loop, G_m2 and feedforward zero

* Two copies of OTA2, each with its own pbx_bias. Xloop has free outputs
* loaded by pbx_cmp, and Xgm has its outputs held for the G_m2 sweeps.

VDD vdd 0 {vdd}

* loop copy
Vsupply vdd vddo 0
Xbias1 vdd 0 vcm1 ibl1 ib1 pbx_bias
* bench-only load for the unused OTA1 bias line
Rib1 vdd ibl1 100k

* OTA1 stand-in, 10 kOhm each side around VCM (bench only)
Ecm1 cm1 0 vcm1 0 1
Vinp cm1 inp1s dc 0 ac 0
Vinn cm1 inn1s dc 0 ac 0
Rinp inp1s inp1 10k
Rinn inn1s inn1 10k
Vrst1 rst1 0 0

* The loop is broken at the triode-pair gates. pbx_ota2_open is pbx_ota2 with those gates on
* ports of their own (panbrix/ota2_loop.py writes it from the run's netlist). The series sources
* are 0 V at DC, so the operating point is that of pbx_ota2, and the gates they drive are a far
* higher impedance than the outputs at every frequency of interest.
Vbrkp sensep outp dc 0 ac 1
Vbrkn sensen outn dc 0 ac 1
Vib ib1 ib1o 0
Xloop vddo 0 inp1 inn1 outp outn sensep sensen rst1 ib1o vcm1 pbx_ota2_open

* comparator load, held in precharge
Vclk clk0 0 0
Rclk clk0 clk 1k
Xcmp vdd 0 outp outn clk q qb pbx_cmp
* flip-flop and DAC driver inputs (bench only)
Cq q 0 22f
Cqb qb 0 22f

* G_m2 copy
Xbias2 vdd 0 vcm2 ibl2 ib2 pbx_bias
* bench-only load for the unused OTA1 bias line
Rib2 vdd ibl2 100k
Vd vd 0 0
Einp2 inp2 0 VOL='v(vcm2)+v(vd)/2'
Einn2 inn2 0 VOL='v(vcm2)-v(vd)/2'
Rinp2 inp2 inp2r 10k
Rinn2 inn2 inn2r 10k
Vo vo 0 0
Eoutp2 outp2s 0 VOL='v(vcm2)+v(vo)/2'
Eoutn2 outn2s 0 VOL='v(vcm2)-v(vo)/2'
Vop outp2s outp2 0
Von outn2s outn2 0
Vrst2 rst2 0 0
Xgm vdd 0 inp2r inn2r outp2 outn2 rst2 ib2 vcm2 pbx_ota2

.control
set num_threads=1

* operating point
op
let idd = i(vsupply)
let outcm = (v(outp)+v(outn))/2
let outdiff = v(outp)-v(outn)
let vcmerr = outcm - v(vcm1)
let ota2_idd_ua = idd*1e6
let out_cm_v = outcm
let out_cm_err_mv = vcmerr*1e3
let out_diff_mv = outdiff*1e3
let ib_v = v(ib1)
let ib_ua = -i(vib)*1e6
echo "ota2_idd_ua = $&ota2_idd_ua"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "ib_node_v = $&ib_v"
echo "ib_ua = $&ib_ua"

* Stop here on a railed or false operating point, so that no figure is printed.
if abs(outdiff) > 0.05
  echo "operating point railed"
  quit 1
end
if abs(vcmerr) > 0.15
  echo "output common mode off VCM"
  quit 1
end

* common-mode loop gain
ac dec 20 1 1g
let ret = -(v(outp)+v(outn))/(v(sensep)+v(sensen))
let retmag = mag(ret)
let retph = 180/pi*cph(ret)
meas ac cm_fc_hz when retmag=1 fall=1
meas ac cm_ph_deg find retph when retmag=1 fall=1
meas ac cm_gain_lf find retmag at=10
let cm_pm_deg = 180 + cm_ph_deg
let cm_fc_mhz = cm_fc_hz/1e6
let cm_loop_db = db(cm_gain_lf)
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_loop_db = $&cm_loop_db"

* integrator response
* R_Z2 C2 = Re(H)/(-w Im(H)) while the output resistance is far above 1/(w C2).
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 20 0.01 1g
let h = (v(outp)-v(outn))/(v(inp1)-v(inn1))
let hre = real(h)
let him = imag(h)
let w2 = 2*pi*frequency
let tz = hre/(-him*w2)
let hmag = mag(h)
let cin = imag(i(vinp)/v(inp1))/w2
meas ac tz_s find tz at=100k
meas ac h_dc find hre at=0.01
meas ac h_flat find hmag at=1meg
let h_corner = h_flat/sqrt(2)
meas ac ff_pole_hz when hmag=h_corner fall=last
meas ac cin_f find cin at=1meg
let a1 = tz_s/1e-6
let int_dc_gain_db = db(h_dc)
let ff_pole_mhz = ff_pole_hz/1e6
let cin_diff_ff = cin_f*1e15
echo "a1 = $&a1"
echo "int_dc_gain_db = $&int_dc_gain_db"
echo "ff_pole_mhz = $&ff_pole_mhz"
echo "cin_diff_ff = $&cin_diff_ff"

* G_m2 from a DC sweep, outputs held at VCM
dc vd -0.4 0.4 0.01
let idiff = i(von)-i(vop)
let gm = deriv(idiff)
meas dc gm0 find gm at=0
set gm0_keep = "$&gm0"
meas dc ilo find idiff at=-0.4
meas dc ihi find idiff at=0.4
let gm2_us = gm0*1e6
let gm2_lin = (ihi-ilo)/0.8/gm0
echo "gm2_us = $&gm2_us"
echo "gm2_large_over_small = $&gm2_lin"

* G_m2 again with the outputs held 400 mV apart, both ways
alter vo dc = 0.4
dc vd -0.02 0.02 0.01
let idiff = i(von)-i(vop)
let gm = deriv(idiff)
meas dc gmhi find gm at=0
set gmhi_keep = "$&gmhi"
alter vo dc = -0.4
dc vd -0.02 0.02 0.01
let idiff = i(von)-i(vop)
let gm = deriv(idiff)
meas dc gmlo find gm at=0
set gmlo_keep = "$&gmlo"
let gm2_swing_ratio = ($gmhi_keep + $gmlo_keep - abs($gmhi_keep - $gmlo_keep)) / 2 / $gm0_keep
echo "gm2_swing_ratio = $&gm2_swing_ratio"
.endc
.end
