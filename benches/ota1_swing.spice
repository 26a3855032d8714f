OTA1 open-loop output swing, common mode and output chopper drop at full swing
.param rload=36k chop_level=0

vdd vdd 0 {vdd}

xbias vdd 0 vcm ib1 ib2 pbx_bias
* bench-only load for the unused OTA2 bias line
rib2 vdd ib2 100k

* differential input around VCM through the bridge's 1.75 kOhm (bench only)
vdiff vd 0 0
einp inp_src 0 vol='v(vcm) + v(vd)/2'
einn inn_src 0 vol='v(vcm) - v(vd)/2'
rinp inp_src inp 1.75k
rinn inn_src inn 1.75k

vchop chop_src 0 {chop_level*vdd}
rchop chop_src chop 1k
rrst rst 0 1k

xota1 vdd 0 inp inn outp outn outp outn chop rst ib1 vcm pbx_ota1

* loads (bench only)
* 36 kOhm to VCM draws 8 uA a side at 0.29 V from VCM, the most that the DAC, signal and trim
* currents ask of OTA1. That swing, 580 mV differential, is taken as full swing below.
* The loads return to a buffered copy of VCM, because pbx_bias's VCM is a 550 kOhm source that
* any difference of the two load currents pulls far from VDD/2.
evcm vcm_load 0 vcm 0 1
rlp outp vcm_load {rload}
rln outn vcm_load {rload}

.control
set num_threads=1
* phase A (CHOP low), then phase B
* o1 and o2 are the folded outputs ahead of the output chopper, so they must stay labelled
* in OTA1's layout.
foreach level 0 1
  alterparam chop_level = $level
  reset
  dc vdiff -0.03 0.03 0.0005
  let vod = v(outp) - v(outn)
  let cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
  if $level eq 0
    let drop = max(abs(v(xota1.o1) - v(outn)), abs(v(xota1.o2) - v(outp)))
  else
    let drop = max(abs(v(xota1.o1) - v(outp)), abs(v(xota1.o2) - v(outn)))
  end
  meas dc cm_hi find cm_mv when vod=0.58
  meas dc cm_lo find cm_mv when vod=-0.58
  meas dc drop_hi find drop when vod=0.58
  meas dc drop_lo find drop when vod=-0.58
  let swing = min(vecmax(vod), -vecmin(vod))
  set cm_hi_$level = "$&cm_hi"
  set cm_lo_$level = "$&cm_lo"
  set drop_hi_$level = "$&drop_hi"
  set drop_lo_$level = "$&drop_lo"
  set swing_$level = "$&swing"
end
let cm_err_mv = max(max(abs($cm_hi_0), abs($cm_lo_0)), max(abs($cm_hi_1), abs($cm_lo_1)))
let chopper_drop_mv = 1e3*max(max($drop_hi_0, $drop_lo_0), max($drop_hi_1, $drop_lo_1))
let swing_mv = 1e3*min($swing_0, $swing_1)
echo "swing_mv = $&swing_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "chopper_drop_mv = $&chopper_drop_mv"
.endc
.end
