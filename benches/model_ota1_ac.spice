OTA1's transconductance, gain, offset and noise for the loop model, in phase A
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

.csparam gain_hz=1k
.csparam noise_low_hz=1k
.csparam noise_high_hz=100k

* Every figure of a mismatch sample must come from one OTA1 and one bias cell, so the outputs
* are shorted for the transconductance by capacitors that the control block switches in.
.option noopiter
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 pbx_bias

* inputs at VCM through the bridge's 1.75 kOhm, noiseless
* vsig sits at OTA1's own pin, so the noise referred to it is OTA1's input noise.
evcm vcm_src 0 vcm 0 1
rinp vcm_src xp 1.75k noisy=0
vsig inp xp dc 0 ac 1
rinn vcm_src inn 1.75k noisy=0
rchop chop 0 1k
rrst rst 0 1k
xota1 vdd 0 inp inn outp outn outp outn chop rst ib1 vcm pbx_ota1

* DC path, bench only
* 1 MH holds the operating point and is open at 1 kHz, where it loads the output by 1e-3 of
* OTA1's output resistance.
ldc_p outn inp 1e6
ldc_n outp inn 1e6

* output short at 1 kHz, bench only, 1 aF until switched to 1 F
cshort_p outp short_p 1e-18
cshort_n outn short_n 1e-18
vshort_p short_p vcm_src 0
vshort_n short_n vcm_src 0

* OTA2 as the load, held in reset
xota2 vdd 0 outp outn v2p v2n rst2 ib2 vcm pbx_ota2
rrst2 rst2 vdd 1k
cw_outp outp 0 20f
cw_outn outn 0 20f

.control
echo "gain_hz = $&gain_hz"
echo "noise_low_hz = $&noise_low_hz"
echo "noise_high_hz = $&noise_high_hz"

op
let op_in = v(inp) - v(inn)
echo "op_in = $&op_in"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
echo "op_vcm = $&v(vcm)"

ac lin 1 $&gain_hz $&gain_hz
let gain = v(outp, outn)/v(inp, inn)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"

noise v(outp, outn) vsig lin 2 $&noise_low_hz $&noise_high_hz
let noise_low = noise1.inoise_spectrum[0]
let noise_high = noise1.inoise_spectrum[1]
echo "noise_low = $&noise_low"
echo "noise_high = $&noise_high"

* transconductance, outputs shorted
alter cshort_p = 1
alter cshort_n = 1
ac lin 1 $&gain_hz $&gain_hz
let gm = (i(vshort_p) - i(vshort_n))/v(inp, inn)
let gm_re = real(gm)
let gm_im = imag(gm)
echo "gm_re = $&gm_re"
echo "gm_im = $&gm_im"
.endc
.end
