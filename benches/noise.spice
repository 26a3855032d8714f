Readout white noise at OTA1, referred to the bridge's open-circuit voltage

.param r_arm=3.5k
.param r_dac=306k r_trim=383k
.param comp=1

* The direct Newton start overflowed the behavioural xhigh_po that OTA2 once had, at ss_hot.
* Starting from gmin stepping avoids that and reaches the same operating point.
.option noopiter

vdd VDD 0 {vdd}

* bridge at dR = 0, noiseless (bench only)
* vsig sits under R2, so the open-circuit bridge voltage is vsig/2.
rarm1 VDD BRP {r_arm} noisy=0
rarm2 BRP NSIG {r_arm} noisy=0
rarm3 VDD BRN {r_arm} noisy=0
rarm4 BRN 0 {r_arm} noisy=0
vsig NSIG 0 dc 0 ac 1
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

* OTA1 with choppers held in phase A
xota1 VDD 0 BRP BRN V1P V1N V1P V1N CHOP RST1 IB1 VCM pbx_ota1
rchop CHOP 0 1k

xcint1 BRP BRN V1P V1N RST1 0 pbx_cint1
rrst1 RST1 0 1k

* DC path across each C1 (bench only)
* C1 is OTA1's only feedback at DC. 1 MH resonates with C1 near 24 Hz, below the band read here.
ldc_p V1N BRP 1e6
ldc_n V1P BRN 1e6

* OTA2 as the load, held in reset so that its own integrator has an operating point
xota2 VDD 0 V1P V1N V2P V2N RST2 IB2 VCM pbx_ota2
rrst2 RST2 VDD 1k

* missing resistor noise (bench only)
* The xhigh_po body is a behavioural resistor and makes no noise in .noise. Each of these
* shorted resistors drives its 4kT/R noise current, scaled by comp, into a virtual ground
* through a noiseless F source, standing in for the DAC and trim paths. comp is set below from
* a lone kit resistor measured against an ideal one. Nominal values are used, which slightly
* overstates the noise at the res-high corners. The other silent xhigh_po (OTA1's CMFB
* degeneration) act in common mode and are left out.
* In the band the DAC's C_F is open, so each DAC path is R_F and R_DAC in series and r_dac
* stands for the whole path. The injected current is that in-band noise, although the densities
* below are read at 150 and 400 kHz, above C_F's corner.
rn_dac_p NDP 0 {r_dac}
vn_dac_p NDP 0 0
fn_dac_p 0 BRP vn_dac_p {comp}
rn_dac_n NDN 0 {r_dac}
vn_dac_n NDN 0 0
fn_dac_n 0 BRN vn_dac_n {comp}
rn_trim_p NTP 0 {r_trim}
vn_trim_p NTP 0 0
fn_trim_p 0 BRP vn_trim_p {comp}
rn_trim_n NTN 0 {r_trim}
vn_trim_n NTN 0 0
fn_trim_n 0 BRN vn_trim_n {comp}

* resistor noise check (bench only)
ichk 0 NCHK dc 1u ac 1
xchk NCHK 0 0 sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=206.85
iref 0 NREF dc 1u ac 1
rref NREF 0 {r_dac}

.control
op
let op_cm = 1000*(v(v1p)+v(v1n))/2
let op_diff = 1000*(v(v1p)-v(v1n))
let r_chk = v(nchk)/1u
let r_ref = v(nref)/1u
let railed = abs(op_diff) gt 50 or op_cm lt 600 or op_cm gt 1200
if railed
  echo "OTA1 is railed at the operating point: cm $&op_cm mV, diff $&op_diff mV"
  quit 1
end
echo "op_cm_mv = $&op_cm"
echo "op_diff_mv = $&op_diff"

* kit resistor against 4kT/R
noise v(nchk) ichk lin 2 10e3 20e3
noise v(nref) iref lin 2 10e3 20e3
let s_chk = noise1.onoise_spectrum[0]^2
let s_ref = noise3.onoise_spectrum[0]^2
let ratio = (s_chk/op1.r_chk)/(s_ref/op1.r_ref)
echo "poly_noise_ratio = $&ratio"
let missing = 1-ratio
if missing lt 0
  let missing = 0
end
let gain = sqrt(missing)
alterparam comp = $&gain
reset

* readout noise
* White + 1/f is fitted to the input-referred density at 150 kHz and 400 kHz. Below that the
* filtered bias noise and flicker are not yet gone, and above it the noise gain of the integrator
* rises (2% at 400 kHz, which the figure keeps).
noise v(v1p,v1n) vsig lin 2 150e3 400e3
let s_1 = (noise5.inoise_spectrum[0]/2)^2
let s_2 = (noise5.inoise_spectrum[1]/2)^2
let white = sqrt((s_2*400e3-s_1*150e3)/(400e3-150e3))
let white_nv = 1e9*white
let at_150k_nv = 1e9*sqrt(s_1)
echo "white_nv = $&white_nv"
echo "at_150k_nv = $&at_150k_nv"
.endc
.end
