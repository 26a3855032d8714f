OTA2's transfer and load, and C1, for the loop model
* By hand: put .include lines for a signoff run's header.spice and cells.spice under this title.

.csparam transfer_low_hz=10k
.csparam transfer_high_hz=1meg

* The transfer and the load are taken from one OTA2, one after the other, so that a mismatch
* sample gives both from the same devices.
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 pbx_bias
rib1 vdd ib1 100k
evcm vcm_src 0 vcm 0 1
vinp inp vcm_src dc 0 ac 0.5
vinn inn vcm_src dc 0 ac -0.5
xota2 vdd 0 inp inn v2p v2n rst ib2 vcm pbx_ota2
rrst rst 0 1k

* DC path between the outputs, bench only, open above 100 Hz
ldc v2p v2n 1e6

* differential current into the outputs, switched on for the load
iinj v2n v2p dc 0 ac 0

* comparator load, held in precharge
xcmp vdd 0 v2p v2n 0 q qb pbx_cmp
cw_v2p v2p 0 15f
cw_v2n v2n 0 15f

* C1, pins held, its bottom plates driven
vc1_inp c1_inp 0 {vdd/2}
vc1_inn c1_inn 0 {vdd/2}
vc1_outn c1_outn 0 dc {vdd/2} ac 1
vc1_outp c1_outp 0 dc {vdd/2} ac 1
xcint1 c1_inp c1_inn c1_outp c1_outn c1_rst 0 pbx_cint1
rc1_rst c1_rst 0 1k

.control
echo "transfer_low_hz = $&transfer_low_hz"
echo "transfer_high_hz = $&transfer_high_hz"

ac lin 1 $&transfer_low_hz $&transfer_low_hz
let h = v(v2p, v2n)/v(inp, inn)
let h_low_re = real(h)
let h_low_im = imag(h)
let c1p = imag(i(vc1_inp))/(2*pi*transfer_low_hz)
let c1n = imag(i(vc1_inn))/(2*pi*transfer_low_hz)
echo "h_low_re = $&h_low_re"
echo "h_low_im = $&h_low_im"
echo "c1p = $&c1p"
echo "c1n = $&c1n"

ac lin 1 $&transfer_high_hz $&transfer_high_hz
let h = v(v2p, v2n)/v(inp, inn)
let h_high_re = real(h)
let h_high_im = imag(h)
echo "h_high_re = $&h_high_re"
echo "h_high_im = $&h_high_im"

* load
alter vinp acmag = 0
alter vinn acmag = 0
alter iinj acmag = 1
ac lin 1 $&transfer_low_hz $&transfer_low_hz
let z = v(v2p, v2n)/2
let z_low_re = real(z)
let z_low_im = imag(z)
echo "z_low_re = $&z_low_re"
echo "z_low_im = $&z_low_im"
.endc
.end
