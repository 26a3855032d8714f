OTA2 output common mode at its operating point, balanced and at full swing

* The direct Newton start overflows the behavioural xhigh_po under mismatch. Starting from
* gmin stepping avoids that error.
.option noopiter

vdd vdd 0 {vdd}
vota2 vdd vdda 0

xbias vdd 0 vcm ib1 ib2 pbx_bias
* bench-only load for the unused OTA1 bias line
rib1 vdd ib1 100k

* inputs at VCM through OTA1-like source resistance
rinp vcm inp 10k
rinn vcm inn 10k

* differential hold (bench only)
* OTA2 integrates, so its offset would rail the outputs. A floating source holds the output
* difference, as the modulator loop does on average, and leaves the common mode to the CMFB.
vhold outp outn 0

xota2 vdda 0 inp inn outp outn rst ib2 vcm pbx_ota2
rrst rst 0 1k

* comparator load, held in precharge
vclk clk0 0 0
rclk clk0 clk 1k
xcmp vdd 0 outp outn clk q qb pbx_cmp
cq q 0 22f
cqb qb 0 22f

.control
set num_threads=1

* balanced
op
let cm_err_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm))
let offset_na = 1e9*i(vhold)
let ota2_ua = 1e6*i(vota2)
let cmx_mv = 1e3*v(xota2.xcore.cmx)
echo "cm_err_mv = $&cm_err_mv"
echo "offset_na = $&offset_na"
echo "ota2_ua = $&ota2_ua"
echo "cmx_mv = $&cmx_mv"

* full swing both ways
* The sweep starts from the balanced point in 20 mV steps. With 50 mV steps one mismatch
* sample converged to a false point with both outputs near 3 V, which the check below
* refuses. The top cascode on the high output and the sink's cascode on the low output are
* the first to leave saturation.
set cm_keep = "$&cm_err_mv"
foreach swing 0.4 -0.4
  let step = $swing/20
  dc vhold 0 $swing $&step
  if vecmax(v(outp)) gt v(vdd)[0] or vecmin(v(outn)) lt 0
    echo "false operating point in the sweep to $swing V"
    quit 1
  end
  let err = vecmax(abs(1e3*((v(outp)+v(outn))/2 - v(vcm))))
  let top = min(vecmin(v(xota2.xcore.fp) - v(outp)), vecmin(v(xota2.xcore.fn) - v(outn)))
  let bottom = min(vecmin(v(outp) - v(xota2.xcore.csa)), vecmin(v(outn) - v(xota2.xcore.csb)))
  let sink = min(vecmin(v(xota2.xcore.csa) - v(xota2.xcore.cmx)), vecmin(v(xota2.xcore.csb) - v(xota2.xcore.cmx)))
  set err_$swing = "$&err"
  set top_$swing = "$&top"
  set bottom_$swing = "$&bottom"
  set sink_$swing = "$&sink"
end
let cm_err_swing_mv = max(abs($cm_keep), max($err_0.4, $err_-0.4))
let top_cascode_mv = 1e3*min($top_0.4, $top_-0.4)
let bottom_cascode_mv = 1e3*min($bottom_0.4, $bottom_-0.4)
let sink_mv = 1e3*min($sink_0.4, $sink_-0.4)
echo "cm_err_swing_mv = $&cm_err_swing_mv"
echo "top_cascode_mv = $&top_cascode_mv"
echo "bottom_cascode_mv = $&bottom_cascode_mv"
echo "sink_mv = $&sink_mv"
.endc
.end
