Panbrix whole macro, ones-density over 256 clocks from a supply ramp
.include $ROOT/cells/pbx_top.spice
.param dr=0 code=64 rarm=3500

* supply ramp, one source for macro and bridge with an ammeter each
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vsrc 1
Vidd vsrc vdd 0
Vibridge vsrc vbridge 0

* bridge model
Rarm1 vbridge brp {rarm-dr}
Rarm2 brp 0 {rarm+dr}
Rarm3 vbridge brn {rarm+dr}
Rarm4 brn 0 {rarm-dr}
Cbrp brp 0 5p
Cbrn brn 0 5p
Vdr dr 0 {dr}

* clock, reset and static pins
* A 2 ns clock edge left ngspice a single 0.9 ns step across the comparator and flop latches,
* and it converged to flipped latch states. Edges of 0.5 ns keep the steps short.
Vclk clk_src 0 pulse(0 {vdd} 20u 0.5n 0.5n 499.5n 1u)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30u 0 30.01u {vdd})
Rrst rst_src rst_n 1k
Rchop vdd chop_en 1k
Vt6 t6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vt5 t5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt4 t4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt3 t3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0_src 0 {vdd*(code-2*floor(code/2))}
Rt6 t6_src t6 1k
Rt5 t5_src t5 1k
Rt4 t4_src t4 1k
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k

Xdut vdd 0 brp brn clk rst_n chop_en t6 t5 t4 t3 t2 t1 t0 bs pbx_top
* one pad input as the bitstream load
Cbs bs 0 50f

* A little damping of the trapezoidal rule on the stiff latch nodes, at no cost in run time
.option xmu=0.4

.control
* 2 mV offset at OTA1's input, inside the choppers
let vt_m1 = @m.xdut.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
alter @m.xdut.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = vt_m1 + 2m

save v(clk) v(bs) v(xdut.int_rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(dr) i(vidd)
tran 10n 310u 0 100n

* supply current over the counted clocks
meas tran idd_avg avg i(vidd) from=51u to=307u
let idd_ua = idd_avg*1e6
print idd_ua

linearize v(clk) v(bs) v(xdut.int_rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(dr)
let clk = v(clk)
let bs = v(bs)
let int_rst = v(xdut.int_rst)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let dr = v(dr)
set wr_singlescale
set wr_vecnames
wrdata density.dat clk bs int_rst v1p v1n v2p v2n dr
.endc
.end
