OTA1 chopped residual offset at 0 Ohm, from the drift of V1 with the DAC toggling 1010
.param dr=0 rarm=3.5k

vdd vdd 0 {vdd}

* bridge, arms as in the density bench
rarm1 vdd brp {rarm-dr}
rarm2 brp 0 {rarm+dr}
rarm3 vdd brn {rarm+dr}
rarm4 brn 0 {rarm-dr}
cbrp brp 0 5p
cbrn brn 0 5p

* blocks wired as in pbx_top, with its wire load estimates
xbias vdd 0 vcm ib1 ib2 pbx_bias
xota1 vdd 0 brp brn v1p v1n v1p v1n chop int_rst ib1 vcm pbx_ota1
xcint1 brp brn v1p v1n int_rst 0 pbx_cint1
xota2 vdd 0 v1p v1n v2p v2n int_rst ib2 vcm pbx_ota2
xfbdac vdd 0 q qb brp brn pbx_fbdac
xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 brp brn pbx_trim
cw_brp brp 0 30f
cw_brn brn 0 30f
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_v2p v2p 0 15f
cw_v2n v2n 0 15f
cw_q q 0 15f
cw_qb qb 0 15f
cw_chop chop 0 25f
cw_intrst int_rst 0 30f
cw_vcm vcm 0 20f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f

* trim code 64
rt6 t6 vdd 1k
rt5 t5 0 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CHOP follows the 1 MHz clock, high in the first half of each period
vchop chop_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 499.5n 1u)
rchop chop_src chop 2k

* Q and QB from the comparator's latch, 3 ns after each rising clock edge
* The latch's NAND gates switch one after the other, so the side that rises leads the
* other by a gate delay on both edges. The 5 kOhm stands for the latch's 1/0.15 devices.
vq q_src 0 pulse(0 {vdd} 1.003u 0.3n 0.3n 0.9998u 2u)
vqb qb_src 0 pulse({vdd} 0 1.0031u 0.3n 0.3n 0.9996u 2u)
rq q_src q 5k
rqb qb_src qb 5k

* INT_RST released at the falling edge of the third clock, so that V1 swings about zero
vrst int_rst 0 pwl(0 {vdd} 2.5u {vdd} 2.5005u 0)

.option noopiter

.control
op
let v1_cm = (v(v1p)+v(v1n))/2
let v1_diff = v(v1p)-v(v1n)
let bridge_cm = (v(brp)+v(brn))/2
if abs(v1_diff) gt 0.05 or abs(v1_cm - v(vcm)) gt 0.1 or abs(bridge_cm - v(vdd)/2) gt 0.2
  echo "operating point off: V1 cm $&v1_cm diff $&v1_diff, bridge cm $&bridge_cm"
  quit 1
end

* The drift is calibrated against a known arm change rather than computed from C1 and the
* bridge current, because the chopped loop delivers only about two thirds of a bridge
* current to C1 at these rates. The 0 Ohm run goes last so that its vectors stay current.
set step = 0.5
set drifts = ( )
foreach change $step 0
  alterparam dr = $change
  reset
  save v(v1p) v(v1n)
  tran 1n 48.5u 0 20n

  * V1 at the end of every other clock, one DAC period apart, after six clocks of settling
  let first = 8
  let count = 21
  let times = vector(count)
  let samples = vector(count)
  let cm = vector(count)
  let k = 0
  while k < count
    let at_time = (first + 2*k)*1u - 20n
    meas tran sample_p find v(v1p) at=$&at_time
    meas tran sample_n find v(v1n) at=$&at_time
    let times[k] = at_time
    let samples[k] = sample_p - sample_n
    let cm[k] = (sample_p + sample_n)/2
    let k = k + 1
  end

  * least-squares drift over the window
  let slope = mean((times-mean(times))*(samples-mean(samples)))/mean((times-mean(times))^2)
  let drift = slope*(times[count-1]-times[0])
  set drifts = ( $drifts $&drift )
end

let shifted = $drifts[1]
let drift = $drifts[2]
let residual = $step*drift/(shifted-drift)
let residual_abs = abs(residual)
let drift_uv = 1e6*drift
let per_ohm_uv = 1e6*(shifted-drift)/$step
let v1_cm_mv = 1000*mean(cm)
let v1_peak_mv = 1000*vecmax(abs(samples))
echo "residual_ohm = $&residual"
echo "residual_abs_ohm = $&residual_abs"
echo "v1_drift_uv = $&drift_uv"
echo "v1_drift_per_ohm_uv = $&per_ohm_uv"
echo "v1_cm_mv = $&v1_cm_mv"
echo "v1_sample_peak_mv = $&v1_peak_mv"
rusage all
.endc
.end
