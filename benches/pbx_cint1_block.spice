C1 of each side, their mismatch and the plates' capacitance to VSS

* The inputs are held at VDD/2 as OTA1's virtual grounds hold them, the reset switches are
* off, and each output is driven in turn while the other is held. The current into the held
* input gives that side's C1, and the current into VSS the driven bottom plate's load.
.csparam freq=100k

vinp INP 0 {vdd/2}
vinn INN 0 {vdd/2}
voutn OUTN 0 dc {vdd/2} ac 0
voutp OUTP 0 dc {vdd/2} ac 0
vrst RST 0 0
vss VSS 0 0
xcint1 INP INN OUTP OUTN RST VSS pbx_cint1

.control
* p side: OUTN driven, C1 from OUTN to INP
alter voutn acmag = 1
ac lin 1 $&freq $&freq
let c1p_pf = 1e12*imag(i(vinp))/(2*pi*freq)
let bottom_p_pf = 1e12*imag(i(vss))/(2*pi*freq)
let cross_p_ff = 1e15*imag(i(vinn))/(2*pi*freq)
set c1p = "$&c1p_pf"
echo "c1_pf = $&c1p_pf"
echo "bottom_plate_pf = $&bottom_p_pf"
echo "c1p_pf = $&c1p_pf"
echo "bottom_p_pf = $&bottom_p_pf"
echo "cross_p_ff = $&cross_p_ff"

* n side: OUTP driven, C1 from OUTP to INN
alter voutn acmag = 0
alter voutp acmag = 1
ac lin 1 $&freq $&freq
let c1n_pf = 1e12*imag(i(vinn))/(2*pi*freq)
let bottom_n_pf = 1e12*imag(i(vss))/(2*pi*freq)
let cross_n_ff = 1e15*imag(i(vinp))/(2*pi*freq)
let mismatch_pct = 100*abs($c1p - c1n_pf)/(($c1p + c1n_pf)/2)
echo "c1_pf = $&c1n_pf"
echo "bottom_plate_pf = $&bottom_n_pf"
echo "c1n_pf = $&c1n_pf"
echo "bottom_n_pf = $&bottom_n_pf"
echo "cross_n_ff = $&cross_n_ff"
echo "c1_mismatch_pct = $&mismatch_pct"

* top plates, each input driven with both outputs held
alter voutp acmag = 0
alter vinp acmag = 1
ac lin 1 $&freq $&freq
let top_p_pf = 1e12*imag(i(vss))/(2*pi*freq)
echo "top_p_pf = $&top_p_pf"
alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 $&freq $&freq
let top_n_pf = 1e12*imag(i(vss))/(2*pi*freq)
echo "top_n_pf = $&top_n_pf"
.endc
.end
