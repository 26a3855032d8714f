OTA1 alone at its operating point, fed from a bridge and a bias sink

* The bridge at dR = 0 drives the inputs and resistive feedback closes the
* differential loop at DC, so the output common mode is set by the CMFB alone.
.param r_arm=3.5k r_fb=100k

vdd VDD 0 {vdd}
vota1 VDD VDDA 0

* bridge (bench only)
rarm1 VDD INP {r_arm}
rarm2 INP 0 {r_arm}
rarm3 VDD INN {r_arm}
rarm4 INN 0 {r_arm}
cinp INP 0 5p
cinn INN 0 5p

* feedback (bench only)
rfb_p OUTN INP {r_fb}
rfb_n OUTP INN {r_fb}

* bias sink, common-mode reference, and control pins held low (bench only)
iib IB 0 dc 5u
rib IB 0 10meg
vref VREF 0 {vdd/2}
rvcm VREF VCM 10k
rchop CHOP 0 1k
rrst RST 0 1k

xdut VDDA 0 INP INN OUTP OUTN OUTP OUTN CHOP RST IB VCM pbx_ota1

* OTA2's input pair as the load
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.control
op
let cm = 500*(v(outp)+v(outn))
let cm_error = abs(cm - 1000*v(vcm))
let diff = 1000*(v(outp)-v(outn))
let supply = 1e6*i(vota1)
let railed = abs(diff) gt 50 or cm lt 500 or cm gt 1400
if railed
  echo "OTA1 is railed at the operating point: cm $&cm mV, diff $&diff mV"
  quit 1
end
echo "cm_error_mv = $&cm_error"
echo "out_cm_mv = $&cm"
echo "out_diff_mv = $&diff"
echo "idd_ua = $&supply"
.endc
.end
