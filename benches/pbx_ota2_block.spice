OTA2 alone: output common mode against VCM, balanced and at full swing, and R_Z2 C2

vdd vdd 0 {vdd}
vota2 vdd vdda 0

* ideal bias in place of pbx_bias (bench only): VCM at VDD/2 and a 2 uA sink on each IB
evcm vcm 0 vdd 0 0.5
iib ib 0 2u
iib2 ib2 0 2u

* held copy
* OTA2 integrates, so its offset would rail the outputs. A floating source holds the output
* difference, as the modulator loop does on average, and leaves the common mode to the CMFB.
rinp vcm inp 10k
rinn vcm inn 10k
vhold outp outn 0
xota2 vdda 0 inp inn outp outn rst ib vcm pbx_ota2
rrst rst 0 1k
* comparator input capacitance (bench only)
cinp outp 0 15f
cinn outn 0 15f

* free copy for the integrator's response, driven differentially through 10 kOhm
vinp vcm inp2s dc 0 ac 0.5
vinn vcm inn2s dc 0 ac 0.5 180
rinp2 inp2s inp2 10k
rinn2 inn2s inn2 10k
xfree vdd 0 inp2 inn2 outp2 outn2 rst ib2 vcm pbx_ota2
cinp2 outp2 0 15f
cinn2 outn2 0 15f

.control
set num_threads=1

* balanced
op
let cm_err_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm))
let ota2_ua = 1e6*i(vota2)
let free_diff_mv = 1e3*(v(outp2) - v(outn2))
let free_cm_err_mv = 1e3*((v(outp2)+v(outn2))/2 - v(vcm))
echo "cm_err_mv = $&cm_err_mv"
echo "ota2_ua = $&ota2_ua"
echo "free_diff_mv = $&free_diff_mv"
if abs(free_diff_mv) gt 50 or abs(free_cm_err_mv) gt 150
  echo "the free copy's operating point is railed or off VCM"
  quit 1
end

* full swing both ways, in 20 mV steps from the balanced point
set cm_keep = "$&cm_err_mv"
foreach swing 0.4 -0.4
  let step = $swing/20
  dc vhold 0 $swing $&step
  if vecmax(v(outp)) gt v(vdd)[0] or vecmin(v(outn)) lt 0
    echo "false operating point in the sweep to $swing V"
    quit 1
  end
  let err = vecmax(abs(1e3*((v(outp)+v(outn))/2 - v(vcm))))
  set err_$swing = "$&err"
end
let cm_err_swing_mv = max(abs($cm_keep), max($err_0.4, $err_-0.4))
echo "cm_err_swing_mv = $&cm_err_swing_mv"

* feedforward zero
* R_Z2 C2 = Re(H)/(-w Im(H)) while the output resistance is far above 1/(w C2), and
* a1 = R_Z2 C2 over the 1 us clock period.
ac lin 1 100k 100k
let h = (v(outp2)-v(outn2))/(v(inp2)-v(inn2))
let tz = real(h)/(-imag(h)*2*pi*frequency)
let a1 = tz/1e-6
echo "a1 = $&a1"
.endc
.end
