Panbrix whole macro, ones-density over 256 clocks from a supply ramp
.include $ROOT/cells/pbx_top.spice
* pbx_top_xspice, with pbx_ctrl as XSPICE primitives (`make build`)
.include $ROOT/build/ctrl/pbx_ctrl_xspice.spice
.param dr=0 code=64 rarm=3500 transistor_logic=0 ripple_mv=0 ripple_hz=200.2k tight=0
* tight=1 is the reference run for the time-step options: reltol 1e-4, trtol 7, 100 ns maximum
* step, no bypass
.csparam tight_run={tight}

* supply ramp, one source for macro and bridge with an ammeter each
Vsupply supply_ramp 0 pwl(0 0 10u {vdd})
* supply ripple, none unless a run sets ripple_mv: a sine of that peak from the end of the ramp
Vripple supply supply_ramp sin(0 {ripple_mv*1m} {ripple_hz} 10u)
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
* Vclk, at the end of the deck, lists every corner of the clock (0.5 ns edges from 11 us on).
* A PULSE source, and a PWL with repeat, lost the breakpoint at the end of about one rising edge
* in four, and ngspice then took one step of 1 to 3 ns across the comparator decision, which can
* leave a latch in the wrong state.
Rclk clk_src clk 50

* RST_N rises at 12.5 us, after pbx_bias has settled to 1% (10.1 us at ss_cold, the slowest corner)
Vrst rst_src 0 pwl(0 0 12.5u 0 12.51u {vdd})
Rrst rst_src rst_n 1k
Rchop vdd chop_en 1k
* trim pins, up with the supply
Vt6 t6_src 0 pwl(0 0 10u {vdd*(floor(code/64)-2*floor(code/128))})
Vt5 t5_src 0 pwl(0 0 10u {vdd*(floor(code/32)-2*floor(code/64))})
Vt4 t4_src 0 pwl(0 0 10u {vdd*(floor(code/16)-2*floor(code/32))})
Vt3 t3_src 0 pwl(0 0 10u {vdd*(floor(code/8)-2*floor(code/16))})
Vt2 t2_src 0 pwl(0 0 10u {vdd*(floor(code/4)-2*floor(code/8))})
Vt1 t1_src 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
Vt0 t0_src 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
Rt6 t6_src t6 1k
Rt5 t5_src t5 1k
Rt4 t4_src t4 1k
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k

* The supply current row sets transistor_logic, since the XSPICE view draws no supply current.
* signoff sees a row's parameter only after an "=" or in braces, hence 1==transistor_logic.
* Under .if ngspice keeps every kit model, and the combined sky130 models leave these parameters of
* unused capacitor and RDL models undefined. No kit subcircuit uses them, so zeros let the deck load.
.param
+ cl1d=0 cl1dsw=0 cl1f=0 cl1fsw=0 cl1p1=0 cl1p1sw=0 cm1d=0 cm1dsw=0 cm1f=0 cm1fsw=0 cm1l1=0
+ cm1l1sw=0 cm1p1=0 cm1p1sw=0 cm2d=0 cm2dsw=0 cm2f=0 cm2fsw=0 cm2l1=0 cm2l1sw=0 cm2m1=0 cm2m1sw=0
+ cm2p1=0 cm2p1sw=0 cm3d=0 cm3dsw=0 cm3f=0 cm3fsw=0 cm3l1=0 cm3l1sw=0 cm3m1=0 cm3m1sw=0 cm3m2=0
+ cm3m2sw=0 cm3p1=0 cm3p1sw=0 cm4d=0 cm4dsw=0 cm4f=0 cm4fsw=0 cm4l1=0 cm4l1sw=0 cm4m1=0 cm4m1sw=0
+ cm4m2=0 cm4m2sw=0 cm4m3=0 cm4m3sw=0 cm4p1=0 cm4p1sw=0 cm5d=0 cm5dsw=0 cm5f=0 cm5fsw=0 cm5l1=0
+ cm5l1sw=0 cm5m1=0 cm5m1sw=0 cm5m2=0 cm5m2sw=0 cm5m3=0 cm5m3sw=0 cm5m4=0 cm5m4sw=0 cm5p1=0
+ cm5p1sw=0 cp1f=0 cp1fsw=0 crdld=0 crdldsw=0 crdlf=0 crdlfsw=0 crdll1=0 crdll1sw=0 crdlm1=0
+ crdlm1sw=0 crdlm2=0 crdlm2sw=0 crdlm3=0 crdlm3sw=0 crdlm4=0 crdlm4sw=0 crdlm5=0 crdlm5sw=0
+ crdlp1=0 crdlp1sw=0 rcrdlcon=0 rrdl=0 tol_rdl=0
.if (1==transistor_logic)
Xdut vdd 0 brp brn clk rst_n chop_en t6 t5 t4 t3 t2 t1 t0 bs pbx_top
.else
Xdut vdd 0 brp brn clk rst_n chop_en t6 t5 t4 t3 t2 t1 t0 bs pbx_top_xspice
.endif
* one pad input as the bitstream load
Cbs bs 0 50f

* time-step control
* trtol=14 lets the step grow faster after each clock edge and saves about a quarter of the
* Newton iterations. At trtol=20 the steps within 2 ns of an edge reached 0.55 ns, more than the
* density measurement accepts, and at 30 a flop flipped at ss_cold. xmu=0.4 damps a little.
* bypass=1 skips the devices whose terminals have not moved, mostly the logic cells between edges.
* KLU factors and loads this matrix in about a fifth less time than the default solver.
* chgtol=1e-13 takes about a seventh of the Newton iterations off the transistor logic's run.
* The direct Newton start of the first operating point overflowed a trim ladder resistor's
* behavioural model in a few runs at tt, which voids the run. Gmin stepping avoids that.
.option xmu=0.4 trtol=14 chgtol=1e-13 bypass=1 klu noopiter

.control
* ngspice forces trtol to 1 in a circuit with XSPICE devices unless xtrtol is set. The XSPICE
* logic has no latch left for a long step to flip, so it runs at 30, and the transistor logic keeps
* the 14 of the .option line.
if tight_run > 0.5
  option reltol=1e-4 trtol=7 chgtol=1e-14 bypass=0
  set xtrtol=7
else
  set xtrtol=30
end

* 2 mV offset at OTA1's input, inside the choppers
* The extracted OTA1 has one device a finger, renumbered by the extractor, so every finger of
* XM1 is looked up in the netlist of this run. ngspice lowers the case of control lines, but not
* of a setcs line, so the two paths (the script's, and the netlist's, which trim_check
* replaces) reach the shell through setcs variables.
setcs fingers_script = $ROOT/panbrix/fingers.py
setcs fingers_netlist = ( cells.spice )
set fingers = ( `python3 $fingers_script $fingers_netlist pbx_ota1 g1 d1 sky130_fd_pr__nfet_01v8_lvt` )
* A lookup that fails leaves one empty name. Each finger counts only once its delvto has moved
* by the 2 mV, and the run stops with an error unless every name counted.
let offset_fingers = 0
foreach finger $fingers
  let vt_old = 0
  let vt_new = 0
  let vt_old = @m.xdut.xota1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  alter @m.xdut.xota1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] = vt_old + 2m
  let vt_new = @m.xdut.xota1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  if abs(vt_new - vt_old - 2m) < 1u
    let offset_fingers = offset_fingers + 1
  end
end
if offset_fingers < $#fingers
  echo "Error: the 2 mV offset moved $&offset_fingers of $#fingers fingers of XM1 in OTA1"
  quit 1
end
print offset_fingers

save v(clk) v(bs) v(xdut.int_rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(dr) i(vidd)
if tight_run > 0.5
  tran 10n 278u 0 100n
else
  tran 10n 278u 0 250n
end
rusage all

* supply current over the counted clocks
meas tran idd_avg avg i(vidd) from=21u to=277u
let idd_ua = idd_avg*1e6
print idd_ua

* Every time point is written, so that the measurement can see the steps at each clock edge.
let clk = v(clk)
let bs = v(bs)
let int_rst = v(xdut.int_rst)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let dr = v(dr)
* 15 digits, because a step taken onto a held clock corner can be under a picosecond and the
* default 9 digits print two such times alike
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata density.dat clk bs int_rst v1p v1n v2p v2n dr
.endc
* clock source, generated by panbrix/clock.py; do not edit
Vclk clk_src 0 pwl(
+ 0n 0 11000n 0 11000.5n {vdd} 11001.1n {vdd} 11001.7n {vdd} 11002.3n {vdd}
+ 11500n {vdd} 11500.5n 0 11501.35n 0 11502.2n 0 12000n 0 12000.5n {vdd}
+ 12001.1n {vdd} 12001.7n {vdd} 12002.3n {vdd} 12500n {vdd} 12500.5n 0 12501.35n 0
+ 12502.2n 0 13000n 0 13000.5n {vdd} 13001.1n {vdd} 13001.7n {vdd} 13002.3n {vdd}
+ 13500n {vdd} 13500.5n 0 13501.35n 0 13502.2n 0 14000n 0 14000.5n {vdd}
+ 14001.1n {vdd} 14001.7n {vdd} 14002.3n {vdd} 14500n {vdd} 14500.5n 0 14501.35n 0
+ 14502.2n 0 15000n 0 15000.5n {vdd} 15001.1n {vdd} 15001.7n {vdd} 15002.3n {vdd}
+ 15500n {vdd} 15500.5n 0 15501.35n 0 15502.2n 0 16000n 0 16000.5n {vdd}
+ 16001.1n {vdd} 16001.7n {vdd} 16002.3n {vdd} 16500n {vdd} 16500.5n 0 16501.35n 0
+ 16502.2n 0 17000n 0 17000.5n {vdd} 17001.1n {vdd} 17001.7n {vdd} 17002.3n {vdd}
+ 17500n {vdd} 17500.5n 0 17501.35n 0 17502.2n 0 18000n 0 18000.5n {vdd}
+ 18001.1n {vdd} 18001.7n {vdd} 18002.3n {vdd} 18500n {vdd} 18500.5n 0 18501.35n 0
+ 18502.2n 0 19000n 0 19000.5n {vdd} 19001.1n {vdd} 19001.7n {vdd} 19002.3n {vdd}
+ 19500n {vdd} 19500.5n 0 19501.35n 0 19502.2n 0 20000n 0 20000.5n {vdd}
+ 20001.1n {vdd} 20001.7n {vdd} 20002.3n {vdd} 20500n {vdd} 20500.5n 0 20501.35n 0
+ 20502.2n 0 21000n 0 21000.5n {vdd} 21001.1n {vdd} 21001.7n {vdd} 21002.3n {vdd}
+ 21500n {vdd} 21500.5n 0 21501.35n 0 21502.2n 0 22000n 0 22000.5n {vdd}
+ 22001.1n {vdd} 22001.7n {vdd} 22002.3n {vdd} 22500n {vdd} 22500.5n 0 22501.35n 0
+ 22502.2n 0 23000n 0 23000.5n {vdd} 23001.1n {vdd} 23001.7n {vdd} 23002.3n {vdd}
+ 23500n {vdd} 23500.5n 0 23501.35n 0 23502.2n 0 24000n 0 24000.5n {vdd}
+ 24001.1n {vdd} 24001.7n {vdd} 24002.3n {vdd} 24500n {vdd} 24500.5n 0 24501.35n 0
+ 24502.2n 0 25000n 0 25000.5n {vdd} 25001.1n {vdd} 25001.7n {vdd} 25002.3n {vdd}
+ 25500n {vdd} 25500.5n 0 25501.35n 0 25502.2n 0 26000n 0 26000.5n {vdd}
+ 26001.1n {vdd} 26001.7n {vdd} 26002.3n {vdd} 26500n {vdd} 26500.5n 0 26501.35n 0
+ 26502.2n 0 27000n 0 27000.5n {vdd} 27001.1n {vdd} 27001.7n {vdd} 27002.3n {vdd}
+ 27500n {vdd} 27500.5n 0 27501.35n 0 27502.2n 0 28000n 0 28000.5n {vdd}
+ 28001.1n {vdd} 28001.7n {vdd} 28002.3n {vdd} 28500n {vdd} 28500.5n 0 28501.35n 0
+ 28502.2n 0 29000n 0 29000.5n {vdd} 29001.1n {vdd} 29001.7n {vdd} 29002.3n {vdd}
+ 29500n {vdd} 29500.5n 0 29501.35n 0 29502.2n 0 30000n 0 30000.5n {vdd}
+ 30001.1n {vdd} 30001.7n {vdd} 30002.3n {vdd} 30500n {vdd} 30500.5n 0 30501.35n 0
+ 30502.2n 0 31000n 0 31000.5n {vdd} 31001.1n {vdd} 31001.7n {vdd} 31002.3n {vdd}
+ 31500n {vdd} 31500.5n 0 31501.35n 0 31502.2n 0 32000n 0 32000.5n {vdd}
+ 32001.1n {vdd} 32001.7n {vdd} 32002.3n {vdd} 32500n {vdd} 32500.5n 0 32501.35n 0
+ 32502.2n 0 33000n 0 33000.5n {vdd} 33001.1n {vdd} 33001.7n {vdd} 33002.3n {vdd}
+ 33500n {vdd} 33500.5n 0 33501.35n 0 33502.2n 0 34000n 0 34000.5n {vdd}
+ 34001.1n {vdd} 34001.7n {vdd} 34002.3n {vdd} 34500n {vdd} 34500.5n 0 34501.35n 0
+ 34502.2n 0 35000n 0 35000.5n {vdd} 35001.1n {vdd} 35001.7n {vdd} 35002.3n {vdd}
+ 35500n {vdd} 35500.5n 0 35501.35n 0 35502.2n 0 36000n 0 36000.5n {vdd}
+ 36001.1n {vdd} 36001.7n {vdd} 36002.3n {vdd} 36500n {vdd} 36500.5n 0 36501.35n 0
+ 36502.2n 0 37000n 0 37000.5n {vdd} 37001.1n {vdd} 37001.7n {vdd} 37002.3n {vdd}
+ 37500n {vdd} 37500.5n 0 37501.35n 0 37502.2n 0 38000n 0 38000.5n {vdd}
+ 38001.1n {vdd} 38001.7n {vdd} 38002.3n {vdd} 38500n {vdd} 38500.5n 0 38501.35n 0
+ 38502.2n 0 39000n 0 39000.5n {vdd} 39001.1n {vdd} 39001.7n {vdd} 39002.3n {vdd}
+ 39500n {vdd} 39500.5n 0 39501.35n 0 39502.2n 0 40000n 0 40000.5n {vdd}
+ 40001.1n {vdd} 40001.7n {vdd} 40002.3n {vdd} 40500n {vdd} 40500.5n 0 40501.35n 0
+ 40502.2n 0 41000n 0 41000.5n {vdd} 41001.1n {vdd} 41001.7n {vdd} 41002.3n {vdd}
+ 41500n {vdd} 41500.5n 0 41501.35n 0 41502.2n 0 42000n 0 42000.5n {vdd}
+ 42001.1n {vdd} 42001.7n {vdd} 42002.3n {vdd} 42500n {vdd} 42500.5n 0 42501.35n 0
+ 42502.2n 0 43000n 0 43000.5n {vdd} 43001.1n {vdd} 43001.7n {vdd} 43002.3n {vdd}
+ 43500n {vdd} 43500.5n 0 43501.35n 0 43502.2n 0 44000n 0 44000.5n {vdd}
+ 44001.1n {vdd} 44001.7n {vdd} 44002.3n {vdd} 44500n {vdd} 44500.5n 0 44501.35n 0
+ 44502.2n 0 45000n 0 45000.5n {vdd} 45001.1n {vdd} 45001.7n {vdd} 45002.3n {vdd}
+ 45500n {vdd} 45500.5n 0 45501.35n 0 45502.2n 0 46000n 0 46000.5n {vdd}
+ 46001.1n {vdd} 46001.7n {vdd} 46002.3n {vdd} 46500n {vdd} 46500.5n 0 46501.35n 0
+ 46502.2n 0 47000n 0 47000.5n {vdd} 47001.1n {vdd} 47001.7n {vdd} 47002.3n {vdd}
+ 47500n {vdd} 47500.5n 0 47501.35n 0 47502.2n 0 48000n 0 48000.5n {vdd}
+ 48001.1n {vdd} 48001.7n {vdd} 48002.3n {vdd} 48500n {vdd} 48500.5n 0 48501.35n 0
+ 48502.2n 0 49000n 0 49000.5n {vdd} 49001.1n {vdd} 49001.7n {vdd} 49002.3n {vdd}
+ 49500n {vdd} 49500.5n 0 49501.35n 0 49502.2n 0 50000n 0 50000.5n {vdd}
+ 50001.1n {vdd} 50001.7n {vdd} 50002.3n {vdd} 50500n {vdd} 50500.5n 0 50501.35n 0
+ 50502.2n 0 51000n 0 51000.5n {vdd} 51001.1n {vdd} 51001.7n {vdd} 51002.3n {vdd}
+ 51500n {vdd} 51500.5n 0 51501.35n 0 51502.2n 0 52000n 0 52000.5n {vdd}
+ 52001.1n {vdd} 52001.7n {vdd} 52002.3n {vdd} 52500n {vdd} 52500.5n 0 52501.35n 0
+ 52502.2n 0 53000n 0 53000.5n {vdd} 53001.1n {vdd} 53001.7n {vdd} 53002.3n {vdd}
+ 53500n {vdd} 53500.5n 0 53501.35n 0 53502.2n 0 54000n 0 54000.5n {vdd}
+ 54001.1n {vdd} 54001.7n {vdd} 54002.3n {vdd} 54500n {vdd} 54500.5n 0 54501.35n 0
+ 54502.2n 0 55000n 0 55000.5n {vdd} 55001.1n {vdd} 55001.7n {vdd} 55002.3n {vdd}
+ 55500n {vdd} 55500.5n 0 55501.35n 0 55502.2n 0 56000n 0 56000.5n {vdd}
+ 56001.1n {vdd} 56001.7n {vdd} 56002.3n {vdd} 56500n {vdd} 56500.5n 0 56501.35n 0
+ 56502.2n 0 57000n 0 57000.5n {vdd} 57001.1n {vdd} 57001.7n {vdd} 57002.3n {vdd}
+ 57500n {vdd} 57500.5n 0 57501.35n 0 57502.2n 0 58000n 0 58000.5n {vdd}
+ 58001.1n {vdd} 58001.7n {vdd} 58002.3n {vdd} 58500n {vdd} 58500.5n 0 58501.35n 0
+ 58502.2n 0 59000n 0 59000.5n {vdd} 59001.1n {vdd} 59001.7n {vdd} 59002.3n {vdd}
+ 59500n {vdd} 59500.5n 0 59501.35n 0 59502.2n 0 60000n 0 60000.5n {vdd}
+ 60001.1n {vdd} 60001.7n {vdd} 60002.3n {vdd} 60500n {vdd} 60500.5n 0 60501.35n 0
+ 60502.2n 0 61000n 0 61000.5n {vdd} 61001.1n {vdd} 61001.7n {vdd} 61002.3n {vdd}
+ 61500n {vdd} 61500.5n 0 61501.35n 0 61502.2n 0 62000n 0 62000.5n {vdd}
+ 62001.1n {vdd} 62001.7n {vdd} 62002.3n {vdd} 62500n {vdd} 62500.5n 0 62501.35n 0
+ 62502.2n 0 63000n 0 63000.5n {vdd} 63001.1n {vdd} 63001.7n {vdd} 63002.3n {vdd}
+ 63500n {vdd} 63500.5n 0 63501.35n 0 63502.2n 0 64000n 0 64000.5n {vdd}
+ 64001.1n {vdd} 64001.7n {vdd} 64002.3n {vdd} 64500n {vdd} 64500.5n 0 64501.35n 0
+ 64502.2n 0 65000n 0 65000.5n {vdd} 65001.1n {vdd} 65001.7n {vdd} 65002.3n {vdd}
+ 65500n {vdd} 65500.5n 0 65501.35n 0 65502.2n 0 66000n 0 66000.5n {vdd}
+ 66001.1n {vdd} 66001.7n {vdd} 66002.3n {vdd} 66500n {vdd} 66500.5n 0 66501.35n 0
+ 66502.2n 0 67000n 0 67000.5n {vdd} 67001.1n {vdd} 67001.7n {vdd} 67002.3n {vdd}
+ 67500n {vdd} 67500.5n 0 67501.35n 0 67502.2n 0 68000n 0 68000.5n {vdd}
+ 68001.1n {vdd} 68001.7n {vdd} 68002.3n {vdd} 68500n {vdd} 68500.5n 0 68501.35n 0
+ 68502.2n 0 69000n 0 69000.5n {vdd} 69001.1n {vdd} 69001.7n {vdd} 69002.3n {vdd}
+ 69500n {vdd} 69500.5n 0 69501.35n 0 69502.2n 0 70000n 0 70000.5n {vdd}
+ 70001.1n {vdd} 70001.7n {vdd} 70002.3n {vdd} 70500n {vdd} 70500.5n 0 70501.35n 0
+ 70502.2n 0 71000n 0 71000.5n {vdd} 71001.1n {vdd} 71001.7n {vdd} 71002.3n {vdd}
+ 71500n {vdd} 71500.5n 0 71501.35n 0 71502.2n 0 72000n 0 72000.5n {vdd}
+ 72001.1n {vdd} 72001.7n {vdd} 72002.3n {vdd} 72500n {vdd} 72500.5n 0 72501.35n 0
+ 72502.2n 0 73000n 0 73000.5n {vdd} 73001.1n {vdd} 73001.7n {vdd} 73002.3n {vdd}
+ 73500n {vdd} 73500.5n 0 73501.35n 0 73502.2n 0 74000n 0 74000.5n {vdd}
+ 74001.1n {vdd} 74001.7n {vdd} 74002.3n {vdd} 74500n {vdd} 74500.5n 0 74501.35n 0
+ 74502.2n 0 75000n 0 75000.5n {vdd} 75001.1n {vdd} 75001.7n {vdd} 75002.3n {vdd}
+ 75500n {vdd} 75500.5n 0 75501.35n 0 75502.2n 0 76000n 0 76000.5n {vdd}
+ 76001.1n {vdd} 76001.7n {vdd} 76002.3n {vdd} 76500n {vdd} 76500.5n 0 76501.35n 0
+ 76502.2n 0 77000n 0 77000.5n {vdd} 77001.1n {vdd} 77001.7n {vdd} 77002.3n {vdd}
+ 77500n {vdd} 77500.5n 0 77501.35n 0 77502.2n 0 78000n 0 78000.5n {vdd}
+ 78001.1n {vdd} 78001.7n {vdd} 78002.3n {vdd} 78500n {vdd} 78500.5n 0 78501.35n 0
+ 78502.2n 0 79000n 0 79000.5n {vdd} 79001.1n {vdd} 79001.7n {vdd} 79002.3n {vdd}
+ 79500n {vdd} 79500.5n 0 79501.35n 0 79502.2n 0 80000n 0 80000.5n {vdd}
+ 80001.1n {vdd} 80001.7n {vdd} 80002.3n {vdd} 80500n {vdd} 80500.5n 0 80501.35n 0
+ 80502.2n 0 81000n 0 81000.5n {vdd} 81001.1n {vdd} 81001.7n {vdd} 81002.3n {vdd}
+ 81500n {vdd} 81500.5n 0 81501.35n 0 81502.2n 0 82000n 0 82000.5n {vdd}
+ 82001.1n {vdd} 82001.7n {vdd} 82002.3n {vdd} 82500n {vdd} 82500.5n 0 82501.35n 0
+ 82502.2n 0 83000n 0 83000.5n {vdd} 83001.1n {vdd} 83001.7n {vdd} 83002.3n {vdd}
+ 83500n {vdd} 83500.5n 0 83501.35n 0 83502.2n 0 84000n 0 84000.5n {vdd}
+ 84001.1n {vdd} 84001.7n {vdd} 84002.3n {vdd} 84500n {vdd} 84500.5n 0 84501.35n 0
+ 84502.2n 0 85000n 0 85000.5n {vdd} 85001.1n {vdd} 85001.7n {vdd} 85002.3n {vdd}
+ 85500n {vdd} 85500.5n 0 85501.35n 0 85502.2n 0 86000n 0 86000.5n {vdd}
+ 86001.1n {vdd} 86001.7n {vdd} 86002.3n {vdd} 86500n {vdd} 86500.5n 0 86501.35n 0
+ 86502.2n 0 87000n 0 87000.5n {vdd} 87001.1n {vdd} 87001.7n {vdd} 87002.3n {vdd}
+ 87500n {vdd} 87500.5n 0 87501.35n 0 87502.2n 0 88000n 0 88000.5n {vdd}
+ 88001.1n {vdd} 88001.7n {vdd} 88002.3n {vdd} 88500n {vdd} 88500.5n 0 88501.35n 0
+ 88502.2n 0 89000n 0 89000.5n {vdd} 89001.1n {vdd} 89001.7n {vdd} 89002.3n {vdd}
+ 89500n {vdd} 89500.5n 0 89501.35n 0 89502.2n 0 90000n 0 90000.5n {vdd}
+ 90001.1n {vdd} 90001.7n {vdd} 90002.3n {vdd} 90500n {vdd} 90500.5n 0 90501.35n 0
+ 90502.2n 0 91000n 0 91000.5n {vdd} 91001.1n {vdd} 91001.7n {vdd} 91002.3n {vdd}
+ 91500n {vdd} 91500.5n 0 91501.35n 0 91502.2n 0 92000n 0 92000.5n {vdd}
+ 92001.1n {vdd} 92001.7n {vdd} 92002.3n {vdd} 92500n {vdd} 92500.5n 0 92501.35n 0
+ 92502.2n 0 93000n 0 93000.5n {vdd} 93001.1n {vdd} 93001.7n {vdd} 93002.3n {vdd}
+ 93500n {vdd} 93500.5n 0 93501.35n 0 93502.2n 0 94000n 0 94000.5n {vdd}
+ 94001.1n {vdd} 94001.7n {vdd} 94002.3n {vdd} 94500n {vdd} 94500.5n 0 94501.35n 0
+ 94502.2n 0 95000n 0 95000.5n {vdd} 95001.1n {vdd} 95001.7n {vdd} 95002.3n {vdd}
+ 95500n {vdd} 95500.5n 0 95501.35n 0 95502.2n 0 96000n 0 96000.5n {vdd}
+ 96001.1n {vdd} 96001.7n {vdd} 96002.3n {vdd} 96500n {vdd} 96500.5n 0 96501.35n 0
+ 96502.2n 0 97000n 0 97000.5n {vdd} 97001.1n {vdd} 97001.7n {vdd} 97002.3n {vdd}
+ 97500n {vdd} 97500.5n 0 97501.35n 0 97502.2n 0 98000n 0 98000.5n {vdd}
+ 98001.1n {vdd} 98001.7n {vdd} 98002.3n {vdd} 98500n {vdd} 98500.5n 0 98501.35n 0
+ 98502.2n 0 99000n 0 99000.5n {vdd} 99001.1n {vdd} 99001.7n {vdd} 99002.3n {vdd}
+ 99500n {vdd} 99500.5n 0 99501.35n 0 99502.2n 0 100000n 0 100000.5n {vdd}
+ 100001.1n {vdd} 100001.7n {vdd} 100002.3n {vdd} 100500n {vdd} 100500.5n 0 100501.35n 0
+ 100502.2n 0 101000n 0 101000.5n {vdd} 101001.1n {vdd} 101001.7n {vdd} 101002.3n {vdd}
+ 101500n {vdd} 101500.5n 0 101501.35n 0 101502.2n 0 102000n 0 102000.5n {vdd}
+ 102001.1n {vdd} 102001.7n {vdd} 102002.3n {vdd} 102500n {vdd} 102500.5n 0 102501.35n 0
+ 102502.2n 0 103000n 0 103000.5n {vdd} 103001.1n {vdd} 103001.7n {vdd} 103002.3n {vdd}
+ 103500n {vdd} 103500.5n 0 103501.35n 0 103502.2n 0 104000n 0 104000.5n {vdd}
+ 104001.1n {vdd} 104001.7n {vdd} 104002.3n {vdd} 104500n {vdd} 104500.5n 0 104501.35n 0
+ 104502.2n 0 105000n 0 105000.5n {vdd} 105001.1n {vdd} 105001.7n {vdd} 105002.3n {vdd}
+ 105500n {vdd} 105500.5n 0 105501.35n 0 105502.2n 0 106000n 0 106000.5n {vdd}
+ 106001.1n {vdd} 106001.7n {vdd} 106002.3n {vdd} 106500n {vdd} 106500.5n 0 106501.35n 0
+ 106502.2n 0 107000n 0 107000.5n {vdd} 107001.1n {vdd} 107001.7n {vdd} 107002.3n {vdd}
+ 107500n {vdd} 107500.5n 0 107501.35n 0 107502.2n 0 108000n 0 108000.5n {vdd}
+ 108001.1n {vdd} 108001.7n {vdd} 108002.3n {vdd} 108500n {vdd} 108500.5n 0 108501.35n 0
+ 108502.2n 0 109000n 0 109000.5n {vdd} 109001.1n {vdd} 109001.7n {vdd} 109002.3n {vdd}
+ 109500n {vdd} 109500.5n 0 109501.35n 0 109502.2n 0 110000n 0 110000.5n {vdd}
+ 110001.1n {vdd} 110001.7n {vdd} 110002.3n {vdd} 110500n {vdd} 110500.5n 0 110501.35n 0
+ 110502.2n 0 111000n 0 111000.5n {vdd} 111001.1n {vdd} 111001.7n {vdd} 111002.3n {vdd}
+ 111500n {vdd} 111500.5n 0 111501.35n 0 111502.2n 0 112000n 0 112000.5n {vdd}
+ 112001.1n {vdd} 112001.7n {vdd} 112002.3n {vdd} 112500n {vdd} 112500.5n 0 112501.35n 0
+ 112502.2n 0 113000n 0 113000.5n {vdd} 113001.1n {vdd} 113001.7n {vdd} 113002.3n {vdd}
+ 113500n {vdd} 113500.5n 0 113501.35n 0 113502.2n 0 114000n 0 114000.5n {vdd}
+ 114001.1n {vdd} 114001.7n {vdd} 114002.3n {vdd} 114500n {vdd} 114500.5n 0 114501.35n 0
+ 114502.2n 0 115000n 0 115000.5n {vdd} 115001.1n {vdd} 115001.7n {vdd} 115002.3n {vdd}
+ 115500n {vdd} 115500.5n 0 115501.35n 0 115502.2n 0 116000n 0 116000.5n {vdd}
+ 116001.1n {vdd} 116001.7n {vdd} 116002.3n {vdd} 116500n {vdd} 116500.5n 0 116501.35n 0
+ 116502.2n 0 117000n 0 117000.5n {vdd} 117001.1n {vdd} 117001.7n {vdd} 117002.3n {vdd}
+ 117500n {vdd} 117500.5n 0 117501.35n 0 117502.2n 0 118000n 0 118000.5n {vdd}
+ 118001.1n {vdd} 118001.7n {vdd} 118002.3n {vdd} 118500n {vdd} 118500.5n 0 118501.35n 0
+ 118502.2n 0 119000n 0 119000.5n {vdd} 119001.1n {vdd} 119001.7n {vdd} 119002.3n {vdd}
+ 119500n {vdd} 119500.5n 0 119501.35n 0 119502.2n 0 120000n 0 120000.5n {vdd}
+ 120001.1n {vdd} 120001.7n {vdd} 120002.3n {vdd} 120500n {vdd} 120500.5n 0 120501.35n 0
+ 120502.2n 0 121000n 0 121000.5n {vdd} 121001.1n {vdd} 121001.7n {vdd} 121002.3n {vdd}
+ 121500n {vdd} 121500.5n 0 121501.35n 0 121502.2n 0 122000n 0 122000.5n {vdd}
+ 122001.1n {vdd} 122001.7n {vdd} 122002.3n {vdd} 122500n {vdd} 122500.5n 0 122501.35n 0
+ 122502.2n 0 123000n 0 123000.5n {vdd} 123001.1n {vdd} 123001.7n {vdd} 123002.3n {vdd}
+ 123500n {vdd} 123500.5n 0 123501.35n 0 123502.2n 0 124000n 0 124000.5n {vdd}
+ 124001.1n {vdd} 124001.7n {vdd} 124002.3n {vdd} 124500n {vdd} 124500.5n 0 124501.35n 0
+ 124502.2n 0 125000n 0 125000.5n {vdd} 125001.1n {vdd} 125001.7n {vdd} 125002.3n {vdd}
+ 125500n {vdd} 125500.5n 0 125501.35n 0 125502.2n 0 126000n 0 126000.5n {vdd}
+ 126001.1n {vdd} 126001.7n {vdd} 126002.3n {vdd} 126500n {vdd} 126500.5n 0 126501.35n 0
+ 126502.2n 0 127000n 0 127000.5n {vdd} 127001.1n {vdd} 127001.7n {vdd} 127002.3n {vdd}
+ 127500n {vdd} 127500.5n 0 127501.35n 0 127502.2n 0 128000n 0 128000.5n {vdd}
+ 128001.1n {vdd} 128001.7n {vdd} 128002.3n {vdd} 128500n {vdd} 128500.5n 0 128501.35n 0
+ 128502.2n 0 129000n 0 129000.5n {vdd} 129001.1n {vdd} 129001.7n {vdd} 129002.3n {vdd}
+ 129500n {vdd} 129500.5n 0 129501.35n 0 129502.2n 0 130000n 0 130000.5n {vdd}
+ 130001.1n {vdd} 130001.7n {vdd} 130002.3n {vdd} 130500n {vdd} 130500.5n 0 130501.35n 0
+ 130502.2n 0 131000n 0 131000.5n {vdd} 131001.1n {vdd} 131001.7n {vdd} 131002.3n {vdd}
+ 131500n {vdd} 131500.5n 0 131501.35n 0 131502.2n 0 132000n 0 132000.5n {vdd}
+ 132001.1n {vdd} 132001.7n {vdd} 132002.3n {vdd} 132500n {vdd} 132500.5n 0 132501.35n 0
+ 132502.2n 0 133000n 0 133000.5n {vdd} 133001.1n {vdd} 133001.7n {vdd} 133002.3n {vdd}
+ 133500n {vdd} 133500.5n 0 133501.35n 0 133502.2n 0 134000n 0 134000.5n {vdd}
+ 134001.1n {vdd} 134001.7n {vdd} 134002.3n {vdd} 134500n {vdd} 134500.5n 0 134501.35n 0
+ 134502.2n 0 135000n 0 135000.5n {vdd} 135001.1n {vdd} 135001.7n {vdd} 135002.3n {vdd}
+ 135500n {vdd} 135500.5n 0 135501.35n 0 135502.2n 0 136000n 0 136000.5n {vdd}
+ 136001.1n {vdd} 136001.7n {vdd} 136002.3n {vdd} 136500n {vdd} 136500.5n 0 136501.35n 0
+ 136502.2n 0 137000n 0 137000.5n {vdd} 137001.1n {vdd} 137001.7n {vdd} 137002.3n {vdd}
+ 137500n {vdd} 137500.5n 0 137501.35n 0 137502.2n 0 138000n 0 138000.5n {vdd}
+ 138001.1n {vdd} 138001.7n {vdd} 138002.3n {vdd} 138500n {vdd} 138500.5n 0 138501.35n 0
+ 138502.2n 0 139000n 0 139000.5n {vdd} 139001.1n {vdd} 139001.7n {vdd} 139002.3n {vdd}
+ 139500n {vdd} 139500.5n 0 139501.35n 0 139502.2n 0 140000n 0 140000.5n {vdd}
+ 140001.1n {vdd} 140001.7n {vdd} 140002.3n {vdd} 140500n {vdd} 140500.5n 0 140501.35n 0
+ 140502.2n 0 141000n 0 141000.5n {vdd} 141001.1n {vdd} 141001.7n {vdd} 141002.3n {vdd}
+ 141500n {vdd} 141500.5n 0 141501.35n 0 141502.2n 0 142000n 0 142000.5n {vdd}
+ 142001.1n {vdd} 142001.7n {vdd} 142002.3n {vdd} 142500n {vdd} 142500.5n 0 142501.35n 0
+ 142502.2n 0 143000n 0 143000.5n {vdd} 143001.1n {vdd} 143001.7n {vdd} 143002.3n {vdd}
+ 143500n {vdd} 143500.5n 0 143501.35n 0 143502.2n 0 144000n 0 144000.5n {vdd}
+ 144001.1n {vdd} 144001.7n {vdd} 144002.3n {vdd} 144500n {vdd} 144500.5n 0 144501.35n 0
+ 144502.2n 0 145000n 0 145000.5n {vdd} 145001.1n {vdd} 145001.7n {vdd} 145002.3n {vdd}
+ 145500n {vdd} 145500.5n 0 145501.35n 0 145502.2n 0 146000n 0 146000.5n {vdd}
+ 146001.1n {vdd} 146001.7n {vdd} 146002.3n {vdd} 146500n {vdd} 146500.5n 0 146501.35n 0
+ 146502.2n 0 147000n 0 147000.5n {vdd} 147001.1n {vdd} 147001.7n {vdd} 147002.3n {vdd}
+ 147500n {vdd} 147500.5n 0 147501.35n 0 147502.2n 0 148000n 0 148000.5n {vdd}
+ 148001.1n {vdd} 148001.7n {vdd} 148002.3n {vdd} 148500n {vdd} 148500.5n 0 148501.35n 0
+ 148502.2n 0 149000n 0 149000.5n {vdd} 149001.1n {vdd} 149001.7n {vdd} 149002.3n {vdd}
+ 149500n {vdd} 149500.5n 0 149501.35n 0 149502.2n 0 150000n 0 150000.5n {vdd}
+ 150001.1n {vdd} 150001.7n {vdd} 150002.3n {vdd} 150500n {vdd} 150500.5n 0 150501.35n 0
+ 150502.2n 0 151000n 0 151000.5n {vdd} 151001.1n {vdd} 151001.7n {vdd} 151002.3n {vdd}
+ 151500n {vdd} 151500.5n 0 151501.35n 0 151502.2n 0 152000n 0 152000.5n {vdd}
+ 152001.1n {vdd} 152001.7n {vdd} 152002.3n {vdd} 152500n {vdd} 152500.5n 0 152501.35n 0
+ 152502.2n 0 153000n 0 153000.5n {vdd} 153001.1n {vdd} 153001.7n {vdd} 153002.3n {vdd}
+ 153500n {vdd} 153500.5n 0 153501.35n 0 153502.2n 0 154000n 0 154000.5n {vdd}
+ 154001.1n {vdd} 154001.7n {vdd} 154002.3n {vdd} 154500n {vdd} 154500.5n 0 154501.35n 0
+ 154502.2n 0 155000n 0 155000.5n {vdd} 155001.1n {vdd} 155001.7n {vdd} 155002.3n {vdd}
+ 155500n {vdd} 155500.5n 0 155501.35n 0 155502.2n 0 156000n 0 156000.5n {vdd}
+ 156001.1n {vdd} 156001.7n {vdd} 156002.3n {vdd} 156500n {vdd} 156500.5n 0 156501.35n 0
+ 156502.2n 0 157000n 0 157000.5n {vdd} 157001.1n {vdd} 157001.7n {vdd} 157002.3n {vdd}
+ 157500n {vdd} 157500.5n 0 157501.35n 0 157502.2n 0 158000n 0 158000.5n {vdd}
+ 158001.1n {vdd} 158001.7n {vdd} 158002.3n {vdd} 158500n {vdd} 158500.5n 0 158501.35n 0
+ 158502.2n 0 159000n 0 159000.5n {vdd} 159001.1n {vdd} 159001.7n {vdd} 159002.3n {vdd}
+ 159500n {vdd} 159500.5n 0 159501.35n 0 159502.2n 0 160000n 0 160000.5n {vdd}
+ 160001.1n {vdd} 160001.7n {vdd} 160002.3n {vdd} 160500n {vdd} 160500.5n 0 160501.35n 0
+ 160502.2n 0 161000n 0 161000.5n {vdd} 161001.1n {vdd} 161001.7n {vdd} 161002.3n {vdd}
+ 161500n {vdd} 161500.5n 0 161501.35n 0 161502.2n 0 162000n 0 162000.5n {vdd}
+ 162001.1n {vdd} 162001.7n {vdd} 162002.3n {vdd} 162500n {vdd} 162500.5n 0 162501.35n 0
+ 162502.2n 0 163000n 0 163000.5n {vdd} 163001.1n {vdd} 163001.7n {vdd} 163002.3n {vdd}
+ 163500n {vdd} 163500.5n 0 163501.35n 0 163502.2n 0 164000n 0 164000.5n {vdd}
+ 164001.1n {vdd} 164001.7n {vdd} 164002.3n {vdd} 164500n {vdd} 164500.5n 0 164501.35n 0
+ 164502.2n 0 165000n 0 165000.5n {vdd} 165001.1n {vdd} 165001.7n {vdd} 165002.3n {vdd}
+ 165500n {vdd} 165500.5n 0 165501.35n 0 165502.2n 0 166000n 0 166000.5n {vdd}
+ 166001.1n {vdd} 166001.7n {vdd} 166002.3n {vdd} 166500n {vdd} 166500.5n 0 166501.35n 0
+ 166502.2n 0 167000n 0 167000.5n {vdd} 167001.1n {vdd} 167001.7n {vdd} 167002.3n {vdd}
+ 167500n {vdd} 167500.5n 0 167501.35n 0 167502.2n 0 168000n 0 168000.5n {vdd}
+ 168001.1n {vdd} 168001.7n {vdd} 168002.3n {vdd} 168500n {vdd} 168500.5n 0 168501.35n 0
+ 168502.2n 0 169000n 0 169000.5n {vdd} 169001.1n {vdd} 169001.7n {vdd} 169002.3n {vdd}
+ 169500n {vdd} 169500.5n 0 169501.35n 0 169502.2n 0 170000n 0 170000.5n {vdd}
+ 170001.1n {vdd} 170001.7n {vdd} 170002.3n {vdd} 170500n {vdd} 170500.5n 0 170501.35n 0
+ 170502.2n 0 171000n 0 171000.5n {vdd} 171001.1n {vdd} 171001.7n {vdd} 171002.3n {vdd}
+ 171500n {vdd} 171500.5n 0 171501.35n 0 171502.2n 0 172000n 0 172000.5n {vdd}
+ 172001.1n {vdd} 172001.7n {vdd} 172002.3n {vdd} 172500n {vdd} 172500.5n 0 172501.35n 0
+ 172502.2n 0 173000n 0 173000.5n {vdd} 173001.1n {vdd} 173001.7n {vdd} 173002.3n {vdd}
+ 173500n {vdd} 173500.5n 0 173501.35n 0 173502.2n 0 174000n 0 174000.5n {vdd}
+ 174001.1n {vdd} 174001.7n {vdd} 174002.3n {vdd} 174500n {vdd} 174500.5n 0 174501.35n 0
+ 174502.2n 0 175000n 0 175000.5n {vdd} 175001.1n {vdd} 175001.7n {vdd} 175002.3n {vdd}
+ 175500n {vdd} 175500.5n 0 175501.35n 0 175502.2n 0 176000n 0 176000.5n {vdd}
+ 176001.1n {vdd} 176001.7n {vdd} 176002.3n {vdd} 176500n {vdd} 176500.5n 0 176501.35n 0
+ 176502.2n 0 177000n 0 177000.5n {vdd} 177001.1n {vdd} 177001.7n {vdd} 177002.3n {vdd}
+ 177500n {vdd} 177500.5n 0 177501.35n 0 177502.2n 0 178000n 0 178000.5n {vdd}
+ 178001.1n {vdd} 178001.7n {vdd} 178002.3n {vdd} 178500n {vdd} 178500.5n 0 178501.35n 0
+ 178502.2n 0 179000n 0 179000.5n {vdd} 179001.1n {vdd} 179001.7n {vdd} 179002.3n {vdd}
+ 179500n {vdd} 179500.5n 0 179501.35n 0 179502.2n 0 180000n 0 180000.5n {vdd}
+ 180001.1n {vdd} 180001.7n {vdd} 180002.3n {vdd} 180500n {vdd} 180500.5n 0 180501.35n 0
+ 180502.2n 0 181000n 0 181000.5n {vdd} 181001.1n {vdd} 181001.7n {vdd} 181002.3n {vdd}
+ 181500n {vdd} 181500.5n 0 181501.35n 0 181502.2n 0 182000n 0 182000.5n {vdd}
+ 182001.1n {vdd} 182001.7n {vdd} 182002.3n {vdd} 182500n {vdd} 182500.5n 0 182501.35n 0
+ 182502.2n 0 183000n 0 183000.5n {vdd} 183001.1n {vdd} 183001.7n {vdd} 183002.3n {vdd}
+ 183500n {vdd} 183500.5n 0 183501.35n 0 183502.2n 0 184000n 0 184000.5n {vdd}
+ 184001.1n {vdd} 184001.7n {vdd} 184002.3n {vdd} 184500n {vdd} 184500.5n 0 184501.35n 0
+ 184502.2n 0 185000n 0 185000.5n {vdd} 185001.1n {vdd} 185001.7n {vdd} 185002.3n {vdd}
+ 185500n {vdd} 185500.5n 0 185501.35n 0 185502.2n 0 186000n 0 186000.5n {vdd}
+ 186001.1n {vdd} 186001.7n {vdd} 186002.3n {vdd} 186500n {vdd} 186500.5n 0 186501.35n 0
+ 186502.2n 0 187000n 0 187000.5n {vdd} 187001.1n {vdd} 187001.7n {vdd} 187002.3n {vdd}
+ 187500n {vdd} 187500.5n 0 187501.35n 0 187502.2n 0 188000n 0 188000.5n {vdd}
+ 188001.1n {vdd} 188001.7n {vdd} 188002.3n {vdd} 188500n {vdd} 188500.5n 0 188501.35n 0
+ 188502.2n 0 189000n 0 189000.5n {vdd} 189001.1n {vdd} 189001.7n {vdd} 189002.3n {vdd}
+ 189500n {vdd} 189500.5n 0 189501.35n 0 189502.2n 0 190000n 0 190000.5n {vdd}
+ 190001.1n {vdd} 190001.7n {vdd} 190002.3n {vdd} 190500n {vdd} 190500.5n 0 190501.35n 0
+ 190502.2n 0 191000n 0 191000.5n {vdd} 191001.1n {vdd} 191001.7n {vdd} 191002.3n {vdd}
+ 191500n {vdd} 191500.5n 0 191501.35n 0 191502.2n 0 192000n 0 192000.5n {vdd}
+ 192001.1n {vdd} 192001.7n {vdd} 192002.3n {vdd} 192500n {vdd} 192500.5n 0 192501.35n 0
+ 192502.2n 0 193000n 0 193000.5n {vdd} 193001.1n {vdd} 193001.7n {vdd} 193002.3n {vdd}
+ 193500n {vdd} 193500.5n 0 193501.35n 0 193502.2n 0 194000n 0 194000.5n {vdd}
+ 194001.1n {vdd} 194001.7n {vdd} 194002.3n {vdd} 194500n {vdd} 194500.5n 0 194501.35n 0
+ 194502.2n 0 195000n 0 195000.5n {vdd} 195001.1n {vdd} 195001.7n {vdd} 195002.3n {vdd}
+ 195500n {vdd} 195500.5n 0 195501.35n 0 195502.2n 0 196000n 0 196000.5n {vdd}
+ 196001.1n {vdd} 196001.7n {vdd} 196002.3n {vdd} 196500n {vdd} 196500.5n 0 196501.35n 0
+ 196502.2n 0 197000n 0 197000.5n {vdd} 197001.1n {vdd} 197001.7n {vdd} 197002.3n {vdd}
+ 197500n {vdd} 197500.5n 0 197501.35n 0 197502.2n 0 198000n 0 198000.5n {vdd}
+ 198001.1n {vdd} 198001.7n {vdd} 198002.3n {vdd} 198500n {vdd} 198500.5n 0 198501.35n 0
+ 198502.2n 0 199000n 0 199000.5n {vdd} 199001.1n {vdd} 199001.7n {vdd} 199002.3n {vdd}
+ 199500n {vdd} 199500.5n 0 199501.35n 0 199502.2n 0 200000n 0 200000.5n {vdd}
+ 200001.1n {vdd} 200001.7n {vdd} 200002.3n {vdd} 200500n {vdd} 200500.5n 0 200501.35n 0
+ 200502.2n 0 201000n 0 201000.5n {vdd} 201001.1n {vdd} 201001.7n {vdd} 201002.3n {vdd}
+ 201500n {vdd} 201500.5n 0 201501.35n 0 201502.2n 0 202000n 0 202000.5n {vdd}
+ 202001.1n {vdd} 202001.7n {vdd} 202002.3n {vdd} 202500n {vdd} 202500.5n 0 202501.35n 0
+ 202502.2n 0 203000n 0 203000.5n {vdd} 203001.1n {vdd} 203001.7n {vdd} 203002.3n {vdd}
+ 203500n {vdd} 203500.5n 0 203501.35n 0 203502.2n 0 204000n 0 204000.5n {vdd}
+ 204001.1n {vdd} 204001.7n {vdd} 204002.3n {vdd} 204500n {vdd} 204500.5n 0 204501.35n 0
+ 204502.2n 0 205000n 0 205000.5n {vdd} 205001.1n {vdd} 205001.7n {vdd} 205002.3n {vdd}
+ 205500n {vdd} 205500.5n 0 205501.35n 0 205502.2n 0 206000n 0 206000.5n {vdd}
+ 206001.1n {vdd} 206001.7n {vdd} 206002.3n {vdd} 206500n {vdd} 206500.5n 0 206501.35n 0
+ 206502.2n 0 207000n 0 207000.5n {vdd} 207001.1n {vdd} 207001.7n {vdd} 207002.3n {vdd}
+ 207500n {vdd} 207500.5n 0 207501.35n 0 207502.2n 0 208000n 0 208000.5n {vdd}
+ 208001.1n {vdd} 208001.7n {vdd} 208002.3n {vdd} 208500n {vdd} 208500.5n 0 208501.35n 0
+ 208502.2n 0 209000n 0 209000.5n {vdd} 209001.1n {vdd} 209001.7n {vdd} 209002.3n {vdd}
+ 209500n {vdd} 209500.5n 0 209501.35n 0 209502.2n 0 210000n 0 210000.5n {vdd}
+ 210001.1n {vdd} 210001.7n {vdd} 210002.3n {vdd} 210500n {vdd} 210500.5n 0 210501.35n 0
+ 210502.2n 0 211000n 0 211000.5n {vdd} 211001.1n {vdd} 211001.7n {vdd} 211002.3n {vdd}
+ 211500n {vdd} 211500.5n 0 211501.35n 0 211502.2n 0 212000n 0 212000.5n {vdd}
+ 212001.1n {vdd} 212001.7n {vdd} 212002.3n {vdd} 212500n {vdd} 212500.5n 0 212501.35n 0
+ 212502.2n 0 213000n 0 213000.5n {vdd} 213001.1n {vdd} 213001.7n {vdd} 213002.3n {vdd}
+ 213500n {vdd} 213500.5n 0 213501.35n 0 213502.2n 0 214000n 0 214000.5n {vdd}
+ 214001.1n {vdd} 214001.7n {vdd} 214002.3n {vdd} 214500n {vdd} 214500.5n 0 214501.35n 0
+ 214502.2n 0 215000n 0 215000.5n {vdd} 215001.1n {vdd} 215001.7n {vdd} 215002.3n {vdd}
+ 215500n {vdd} 215500.5n 0 215501.35n 0 215502.2n 0 216000n 0 216000.5n {vdd}
+ 216001.1n {vdd} 216001.7n {vdd} 216002.3n {vdd} 216500n {vdd} 216500.5n 0 216501.35n 0
+ 216502.2n 0 217000n 0 217000.5n {vdd} 217001.1n {vdd} 217001.7n {vdd} 217002.3n {vdd}
+ 217500n {vdd} 217500.5n 0 217501.35n 0 217502.2n 0 218000n 0 218000.5n {vdd}
+ 218001.1n {vdd} 218001.7n {vdd} 218002.3n {vdd} 218500n {vdd} 218500.5n 0 218501.35n 0
+ 218502.2n 0 219000n 0 219000.5n {vdd} 219001.1n {vdd} 219001.7n {vdd} 219002.3n {vdd}
+ 219500n {vdd} 219500.5n 0 219501.35n 0 219502.2n 0 220000n 0 220000.5n {vdd}
+ 220001.1n {vdd} 220001.7n {vdd} 220002.3n {vdd} 220500n {vdd} 220500.5n 0 220501.35n 0
+ 220502.2n 0 221000n 0 221000.5n {vdd} 221001.1n {vdd} 221001.7n {vdd} 221002.3n {vdd}
+ 221500n {vdd} 221500.5n 0 221501.35n 0 221502.2n 0 222000n 0 222000.5n {vdd}
+ 222001.1n {vdd} 222001.7n {vdd} 222002.3n {vdd} 222500n {vdd} 222500.5n 0 222501.35n 0
+ 222502.2n 0 223000n 0 223000.5n {vdd} 223001.1n {vdd} 223001.7n {vdd} 223002.3n {vdd}
+ 223500n {vdd} 223500.5n 0 223501.35n 0 223502.2n 0 224000n 0 224000.5n {vdd}
+ 224001.1n {vdd} 224001.7n {vdd} 224002.3n {vdd} 224500n {vdd} 224500.5n 0 224501.35n 0
+ 224502.2n 0 225000n 0 225000.5n {vdd} 225001.1n {vdd} 225001.7n {vdd} 225002.3n {vdd}
+ 225500n {vdd} 225500.5n 0 225501.35n 0 225502.2n 0 226000n 0 226000.5n {vdd}
+ 226001.1n {vdd} 226001.7n {vdd} 226002.3n {vdd} 226500n {vdd} 226500.5n 0 226501.35n 0
+ 226502.2n 0 227000n 0 227000.5n {vdd} 227001.1n {vdd} 227001.7n {vdd} 227002.3n {vdd}
+ 227500n {vdd} 227500.5n 0 227501.35n 0 227502.2n 0 228000n 0 228000.5n {vdd}
+ 228001.1n {vdd} 228001.7n {vdd} 228002.3n {vdd} 228500n {vdd} 228500.5n 0 228501.35n 0
+ 228502.2n 0 229000n 0 229000.5n {vdd} 229001.1n {vdd} 229001.7n {vdd} 229002.3n {vdd}
+ 229500n {vdd} 229500.5n 0 229501.35n 0 229502.2n 0 230000n 0 230000.5n {vdd}
+ 230001.1n {vdd} 230001.7n {vdd} 230002.3n {vdd} 230500n {vdd} 230500.5n 0 230501.35n 0
+ 230502.2n 0 231000n 0 231000.5n {vdd} 231001.1n {vdd} 231001.7n {vdd} 231002.3n {vdd}
+ 231500n {vdd} 231500.5n 0 231501.35n 0 231502.2n 0 232000n 0 232000.5n {vdd}
+ 232001.1n {vdd} 232001.7n {vdd} 232002.3n {vdd} 232500n {vdd} 232500.5n 0 232501.35n 0
+ 232502.2n 0 233000n 0 233000.5n {vdd} 233001.1n {vdd} 233001.7n {vdd} 233002.3n {vdd}
+ 233500n {vdd} 233500.5n 0 233501.35n 0 233502.2n 0 234000n 0 234000.5n {vdd}
+ 234001.1n {vdd} 234001.7n {vdd} 234002.3n {vdd} 234500n {vdd} 234500.5n 0 234501.35n 0
+ 234502.2n 0 235000n 0 235000.5n {vdd} 235001.1n {vdd} 235001.7n {vdd} 235002.3n {vdd}
+ 235500n {vdd} 235500.5n 0 235501.35n 0 235502.2n 0 236000n 0 236000.5n {vdd}
+ 236001.1n {vdd} 236001.7n {vdd} 236002.3n {vdd} 236500n {vdd} 236500.5n 0 236501.35n 0
+ 236502.2n 0 237000n 0 237000.5n {vdd} 237001.1n {vdd} 237001.7n {vdd} 237002.3n {vdd}
+ 237500n {vdd} 237500.5n 0 237501.35n 0 237502.2n 0 238000n 0 238000.5n {vdd}
+ 238001.1n {vdd} 238001.7n {vdd} 238002.3n {vdd} 238500n {vdd} 238500.5n 0 238501.35n 0
+ 238502.2n 0 239000n 0 239000.5n {vdd} 239001.1n {vdd} 239001.7n {vdd} 239002.3n {vdd}
+ 239500n {vdd} 239500.5n 0 239501.35n 0 239502.2n 0 240000n 0 240000.5n {vdd}
+ 240001.1n {vdd} 240001.7n {vdd} 240002.3n {vdd} 240500n {vdd} 240500.5n 0 240501.35n 0
+ 240502.2n 0 241000n 0 241000.5n {vdd} 241001.1n {vdd} 241001.7n {vdd} 241002.3n {vdd}
+ 241500n {vdd} 241500.5n 0 241501.35n 0 241502.2n 0 242000n 0 242000.5n {vdd}
+ 242001.1n {vdd} 242001.7n {vdd} 242002.3n {vdd} 242500n {vdd} 242500.5n 0 242501.35n 0
+ 242502.2n 0 243000n 0 243000.5n {vdd} 243001.1n {vdd} 243001.7n {vdd} 243002.3n {vdd}
+ 243500n {vdd} 243500.5n 0 243501.35n 0 243502.2n 0 244000n 0 244000.5n {vdd}
+ 244001.1n {vdd} 244001.7n {vdd} 244002.3n {vdd} 244500n {vdd} 244500.5n 0 244501.35n 0
+ 244502.2n 0 245000n 0 245000.5n {vdd} 245001.1n {vdd} 245001.7n {vdd} 245002.3n {vdd}
+ 245500n {vdd} 245500.5n 0 245501.35n 0 245502.2n 0 246000n 0 246000.5n {vdd}
+ 246001.1n {vdd} 246001.7n {vdd} 246002.3n {vdd} 246500n {vdd} 246500.5n 0 246501.35n 0
+ 246502.2n 0 247000n 0 247000.5n {vdd} 247001.1n {vdd} 247001.7n {vdd} 247002.3n {vdd}
+ 247500n {vdd} 247500.5n 0 247501.35n 0 247502.2n 0 248000n 0 248000.5n {vdd}
+ 248001.1n {vdd} 248001.7n {vdd} 248002.3n {vdd} 248500n {vdd} 248500.5n 0 248501.35n 0
+ 248502.2n 0 249000n 0 249000.5n {vdd} 249001.1n {vdd} 249001.7n {vdd} 249002.3n {vdd}
+ 249500n {vdd} 249500.5n 0 249501.35n 0 249502.2n 0 250000n 0 250000.5n {vdd}
+ 250001.1n {vdd} 250001.7n {vdd} 250002.3n {vdd} 250500n {vdd} 250500.5n 0 250501.35n 0
+ 250502.2n 0 251000n 0 251000.5n {vdd} 251001.1n {vdd} 251001.7n {vdd} 251002.3n {vdd}
+ 251500n {vdd} 251500.5n 0 251501.35n 0 251502.2n 0 252000n 0 252000.5n {vdd}
+ 252001.1n {vdd} 252001.7n {vdd} 252002.3n {vdd} 252500n {vdd} 252500.5n 0 252501.35n 0
+ 252502.2n 0 253000n 0 253000.5n {vdd} 253001.1n {vdd} 253001.7n {vdd} 253002.3n {vdd}
+ 253500n {vdd} 253500.5n 0 253501.35n 0 253502.2n 0 254000n 0 254000.5n {vdd}
+ 254001.1n {vdd} 254001.7n {vdd} 254002.3n {vdd} 254500n {vdd} 254500.5n 0 254501.35n 0
+ 254502.2n 0 255000n 0 255000.5n {vdd} 255001.1n {vdd} 255001.7n {vdd} 255002.3n {vdd}
+ 255500n {vdd} 255500.5n 0 255501.35n 0 255502.2n 0 256000n 0 256000.5n {vdd}
+ 256001.1n {vdd} 256001.7n {vdd} 256002.3n {vdd} 256500n {vdd} 256500.5n 0 256501.35n 0
+ 256502.2n 0 257000n 0 257000.5n {vdd} 257001.1n {vdd} 257001.7n {vdd} 257002.3n {vdd}
+ 257500n {vdd} 257500.5n 0 257501.35n 0 257502.2n 0 258000n 0 258000.5n {vdd}
+ 258001.1n {vdd} 258001.7n {vdd} 258002.3n {vdd} 258500n {vdd} 258500.5n 0 258501.35n 0
+ 258502.2n 0 259000n 0 259000.5n {vdd} 259001.1n {vdd} 259001.7n {vdd} 259002.3n {vdd}
+ 259500n {vdd} 259500.5n 0 259501.35n 0 259502.2n 0 260000n 0 260000.5n {vdd}
+ 260001.1n {vdd} 260001.7n {vdd} 260002.3n {vdd} 260500n {vdd} 260500.5n 0 260501.35n 0
+ 260502.2n 0 261000n 0 261000.5n {vdd} 261001.1n {vdd} 261001.7n {vdd} 261002.3n {vdd}
+ 261500n {vdd} 261500.5n 0 261501.35n 0 261502.2n 0 262000n 0 262000.5n {vdd}
+ 262001.1n {vdd} 262001.7n {vdd} 262002.3n {vdd} 262500n {vdd} 262500.5n 0 262501.35n 0
+ 262502.2n 0 263000n 0 263000.5n {vdd} 263001.1n {vdd} 263001.7n {vdd} 263002.3n {vdd}
+ 263500n {vdd} 263500.5n 0 263501.35n 0 263502.2n 0 264000n 0 264000.5n {vdd}
+ 264001.1n {vdd} 264001.7n {vdd} 264002.3n {vdd} 264500n {vdd} 264500.5n 0 264501.35n 0
+ 264502.2n 0 265000n 0 265000.5n {vdd} 265001.1n {vdd} 265001.7n {vdd} 265002.3n {vdd}
+ 265500n {vdd} 265500.5n 0 265501.35n 0 265502.2n 0 266000n 0 266000.5n {vdd}
+ 266001.1n {vdd} 266001.7n {vdd} 266002.3n {vdd} 266500n {vdd} 266500.5n 0 266501.35n 0
+ 266502.2n 0 267000n 0 267000.5n {vdd} 267001.1n {vdd} 267001.7n {vdd} 267002.3n {vdd}
+ 267500n {vdd} 267500.5n 0 267501.35n 0 267502.2n 0 268000n 0 268000.5n {vdd}
+ 268001.1n {vdd} 268001.7n {vdd} 268002.3n {vdd} 268500n {vdd} 268500.5n 0 268501.35n 0
+ 268502.2n 0 269000n 0 269000.5n {vdd} 269001.1n {vdd} 269001.7n {vdd} 269002.3n {vdd}
+ 269500n {vdd} 269500.5n 0 269501.35n 0 269502.2n 0 270000n 0 270000.5n {vdd}
+ 270001.1n {vdd} 270001.7n {vdd} 270002.3n {vdd} 270500n {vdd} 270500.5n 0 270501.35n 0
+ 270502.2n 0 271000n 0 271000.5n {vdd} 271001.1n {vdd} 271001.7n {vdd} 271002.3n {vdd}
+ 271500n {vdd} 271500.5n 0 271501.35n 0 271502.2n 0 272000n 0 272000.5n {vdd}
+ 272001.1n {vdd} 272001.7n {vdd} 272002.3n {vdd} 272500n {vdd} 272500.5n 0 272501.35n 0
+ 272502.2n 0 273000n 0 273000.5n {vdd} 273001.1n {vdd} 273001.7n {vdd} 273002.3n {vdd}
+ 273500n {vdd} 273500.5n 0 273501.35n 0 273502.2n 0 274000n 0 274000.5n {vdd}
+ 274001.1n {vdd} 274001.7n {vdd} 274002.3n {vdd} 274500n {vdd} 274500.5n 0 274501.35n 0
+ 274502.2n 0 275000n 0 275000.5n {vdd} 275001.1n {vdd} 275001.7n {vdd} 275002.3n {vdd}
+ 275500n {vdd} 275500.5n 0 275501.35n 0 275502.2n 0 276000n 0 276000.5n {vdd}
+ 276001.1n {vdd} 276001.7n {vdd} 276002.3n {vdd} 276500n {vdd} 276500.5n 0 276501.35n 0
+ 276502.2n 0 277000n 0 277000.5n {vdd} 277001.1n {vdd} 277001.7n {vdd} 277002.3n {vdd}
+ 277500n {vdd} 277500.5n 0 277501.35n 0 277502.2n 0 278000n 0 278000.5n {vdd}
+ 278001.1n {vdd} 278001.7n {vdd} 278002.3n {vdd} 278500n {vdd} 278500.5n 0 278501.35n 0
+ 278502.2n 0)
* end of clock source
.end
