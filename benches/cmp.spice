Comparator decisions on alternating 1 mV inputs, hysteresis and decision delay

vdd vdd 0 {vdd}
vcmp vdd vddc 0

* clock with 0.5 ns edges through 50 Ohm, as from the logic's buffer
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 499.5n 1u)
rclk clk_src clk 50

* differential input around VDD/2 (bench only)
* Edge k rises at k us and sees the input applied from k-0.5 us on. Edges 1 to 20 alternate
* between +1 mV and -1 mV, edges 21 to 60 ramp up from -0.975 mV and edges 61 to 100 ramp
* down from +0.975 mV, in 50 uV steps. The two ramps give the threshold after a 0 and after
* a 1, so their difference is the hysteresis to within one step. Each side is fed through
* 160 kOhm, the R_Z2 that OTA2's output presents at the clock edge.
bvd vd 0 v = time < 0.5u ? 0 : (floor(time*1e6 + 0.5) <= 20 ? 1m*(2*(floor(time*1e6 + 0.5) - 2*floor(floor(time*1e6 + 0.5)/2)) - 1) : (floor(time*1e6 + 0.5) <= 60 ? -1m + (floor(time*1e6 + 0.5) - 20.5)*50u : 1m - (floor(time*1e6 + 0.5) - 60.5)*50u))
einp inp_src 0 vol='v(vdd)/2 + v(vd)/2'
einn inn_src 0 vol='v(vdd)/2 - v(vd)/2'
rinp inp_src inp 160k
rinn inn_src inn 160k
cinp inp 0 15f
cinn inn 0 15f

xcmp vddc 0 inp inn clk q qb pbx_cmp
* DAC switch gates and the logic's input on Q (bench only)
cq q 0 22f
cqb qb 0 22f

.control
set num_threads=1

* A decision on a 1 mV difference between two nodes near 0.9 V is below the default
* tolerance (reltol 1e-3 of the node voltage). With it, and with steps of a few ns across
* the regeneration, Newton lands in either latch state at random, so this bench tightens
* both.
option reltol=1e-5
tran 10n 100.6u 0 0.5n
let half = v(vdd)[0]/2

* decision delay, clock edge to Q, one rising and one falling Q
meas tran delay_rise trig v(clk) val=$&half td=18.9u rise=1 targ v(q) val=$&half td=18.9u cross=1
meas tran delay_fall trig v(clk) val=$&half td=19.9u rise=1 targ v(q) val=$&half td=19.9u cross=1
meas tran icmp avg i(vcmp) from=1u to=21u
let delay_ns = 1e9*max(delay_rise, delay_fall)
let cmp_ua = 1e6*icmp
echo "delay_ns = $&delay_ns"
echo "cmp_ua = $&cmp_ua"

* decisions, read 0.4 us after each edge on a 10 ns grid
linearize v(q) v(vd) v(vdd)
let half = v(vdd)[0]/2
let decision = vector(100)
let applied = vector(100)
let k = 0
while k lt 100
  let sample = (k + 1.4)*100
  let decision[k] = v(q)[sample] gt half
  let applied[k] = v(vd)[sample]
  let k = k + 1
end

* wrong decisions on the alternating inputs
let wrong = decision[0,19] ne (applied[0,19] gt 0)
let wrong_decisions = mean(wrong)*length(wrong)

* thresholds on the way up and on the way down
* The first 1 on the way up and the first 0 on the way down. A comparator that never
* switches is given a threshold one step beyond the end of the ramp.
let up = applied[59] + 50u
let k = 59
while k ge 20
  if decision[k]
    let up = applied[k]
  end
  let k = k - 1
end
let down = applied[99] - 50u
let k = 99
while k ge 60
  if not decision[k]
    let down = applied[k]
  end
  let k = k - 1
end
let hysteresis_uv = 1e6*(up - down)
let threshold_uv = 1e6*(up + down)/2

echo "wrong_decisions = $&wrong_decisions"
echo "hysteresis_uv = $&hysteresis_uv"
echo "threshold_uv = $&threshold_uv"
.endc
.end
