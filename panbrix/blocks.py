"""Block simulations that give the loop model its parameters at one corner."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from panbrix import clock, trim
from panbrix.waveform import WaveformError, crossings, read_wrdata

RUNS_AT_ONCE = 2

# DAC and trim currents into two nodes held at VDD/2
CURRENTS_DECK = """
Vsupply vdd 0 {vdd}
Vcode code 0 0
Vq q 0 0
Bqb qb 0 V = {vdd} - v(q)
Vhold hold 0 {vdd/2}
Vdac_p dac_p hold 0
Vdac_n dac_n hold 0
Vtrim_p trim_p hold 0
Vtrim_n trim_n hold 0
Xdac vdd 0 q qb dac_p dac_n pbx_fbdac
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 trim_p trim_n pbx_trim
BITS
.control
dc Vq 0 VDD_VALUE VDD_VALUE
let dac_diff = i(vdac_p) - i(vdac_n)
set wr_singlescale
set wr_vecnames
wrdata dac.dat dac_diff
dc Vcode 0 127 1
let trim_diff = i(vtrim_p) - i(vtrim_n)
wrdata trim.dat trim_diff

* output resistance, both held nodes moved together at Q = 0 and code 64
dc Vhold HOLD_LOW HOLD_HIGH HOLD_STEP Vcode 64 64 1
let dac_p = i(vdac_p)
let dac_n = i(vdac_n)
let trim_p = i(vtrim_p)
let trim_n = i(vtrim_n)
wrdata hold.dat dac_p dac_n trim_p trim_n
.endc
.end
"""
HOLD_STEP = 5e-3

# OTA1 in phase A, open-loop swing into 36 kOhm to VCM, 8 uA a side at 0.29 V
# The loads return to a copy of VCM. The bias cell's VCM node is a 550 kOhm source, and the
# loads' common-mode current pulled it to 0.45 V halfway through the sweep at tt.
OTA1_SWING_DECK = """
vdd vdd 0 {vdd}
vdiff vd 0 0
xbias vdd 0 vcm ib1 ib2 pbx_bias
rib2 vdd ib2 100k
einp inp_src 0 vol='v(vcm) + v(vd)/2'
einn inn_src 0 vol='v(vcm) - v(vd)/2'
rinp inp_src inp 1.75k
rinn inn_src inn 1.75k
rchop chop 0 1k
rrst rst 0 1k
xota1 vdd 0 inp inn outp outn outp outn chop rst ib1 vcm pbx_ota1
evcm vcm_copy 0 vcm 0 1
rlp outp vcm_copy 36k
rln outn vcm_copy 36k

.control
dc vdiff -SWING_INPUT SWING_INPUT SWING_INPUT_STEP
let vin = v(vd)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota1_swing.dat vin vout
.endc
.end
"""
SWING_INPUT = 16e-3
SWING_INPUT_STEP = 0.5e-3

# OTA1 in phase A, open loop with a DC path from each output to the opposite input
# Every figure of a mismatch sample must come from one OTA1 and one bias cell, so the outputs
# are shorted for the transconductance by capacitors that the control block switches in.
OTA1_AC_DECK = """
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
op
let op_in = v(inp) - v(inn)
echo "op_in = $&op_in"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
echo "op_vcm = $&v(vcm)"
ac lin 1 GAIN_HZ GAIN_HZ
let gain = v(outp, outn)/v(inp, inn)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
noise v(outp, outn) vsig lin 2 NOISE_LOW NOISE_HIGH
let noise_low = noise1.inoise_spectrum[0]
let noise_high = noise1.inoise_spectrum[1]
echo "noise_low = $&noise_low"
echo "noise_high = $&noise_high"
alter cshort_p = 1
alter cshort_n = 1
ac lin 1 GAIN_HZ GAIN_HZ
let gm = (i(vshort_p) - i(vshort_n))/v(inp, inn)
let gm_re = real(gm)
let gm_im = imag(gm)
echo "gm_re = $&gm_re"
echo "gm_im = $&gm_im"
.endc
.end
"""
GAIN_HZ = 1e3
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 100e3

# OTA2's transfer and load, and C1
# The transfer and the load are taken from one OTA2, one after the other, so that a mismatch
# sample gives both from the same devices.
OTA2_DECK = """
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
ac lin 1 TRANSFER_LOW TRANSFER_LOW
let h = v(v2p, v2n)/v(inp, inn)
let h_low_re = real(h)
let h_low_im = imag(h)
let c1p = imag(i(vc1_inp))/(2*pi*TRANSFER_LOW)
let c1n = imag(i(vc1_inn))/(2*pi*TRANSFER_LOW)
echo "h_low_re = $&h_low_re"
echo "h_low_im = $&h_low_im"
echo "c1p = $&c1p"
echo "c1n = $&c1n"
ac lin 1 TRANSFER_HIGH TRANSFER_HIGH
let h = v(v2p, v2n)/v(inp, inn)
let h_high_re = real(h)
let h_high_im = imag(h)
echo "h_high_re = $&h_high_re"
echo "h_high_im = $&h_high_im"

* load
alter vinp acmag = 0
alter vinn acmag = 0
alter iinj acmag = 1
ac lin 1 TRANSFER_LOW TRANSFER_LOW
let z = v(v2p, v2n)/2
let z_low_re = real(z)
let z_low_im = imag(z)
echo "z_low_re = $&z_low_re"
echo "z_low_im = $&z_low_im"
.endc
.end
"""

# OTA2 with its output difference held by a source, without and with an input step
# Newton falls back to gmin stepping at every point of these sweeps, so the deck holds OTA2 and
# its bias only. The comparator's gates draw no DC current.
OTA2_SWING_DECK = """
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib1 ib2 pbx_bias
rib1 vdd ib1 100k
vstep vd 0 0
einp inp 0 vol='v(vcm) + v(vd)/2'
einn inn 0 vol='v(vcm) - v(vd)/2'
xota2 vdd 0 inp inn v2p v2n rst ib2 vcm pbx_ota2
rrst rst 0 1k
vhold v2p v2n 0

.control
* Each sweep starts from the balanced outputs, because a sweep that starts at full swing can
* land on a false point with both outputs above the supply.
set wr_singlescale
set wr_vecnames
SWEEPS
.endc
.end
"""
TRANSFER_LOW_HZ = 10e3
TRANSFER_HIGH_HZ = 1e6
SWING_END = 0.8
SWING_STEP = 0.02
OTA2_STEP = 0.01

# comparator with the feedback DAC and the bitstream flop on Q
# The clock comes through 50 Ohm with 0.5 ns edges, as from the logic's buffer. The rest of the
# logic is left out, because its cells took most of this deck's time.
CMP_DECK = """
* a 1 mV decision is within the default tolerance on nodes near 0.9 V
.option reltol=1e-5
vdd vdd 0 {vdd}

rclk clk_src clk 50
rrst vdd rst_n 1k
xflop clk q rst_n 0 0 vdd vdd bs sky130_fd_sc_hd__dfrtn_1
cbs bs 0 5f

* differential input through OTA2's R_Z2 and a wire
einp inp_src 0 vol='{vdd/2} + v(vd)/2'
einn inn_src 0 vol='{vdd/2} - v(vd)/2'
rinp inp_src v2p 160k
rinn inn_src v2n 160k
xcmp vdd 0 v2p v2n clk q qb pbx_cmp

* feedback DAC into the virtual grounds, held at VDD/2 through the bridge's 1.75 kOhm and 5 pF
xdac vdd 0 q qb dacp dacn pbx_fbdac
vdac_p dacp brp 0
vdac_n dacn brn 0
vmid mid 0 {vdd/2}
rbrp brp mid 1.75k
rbrn brn mid 1.75k
cbrp brp 0 5p
cbrn brn 0 5p

* wire loads of the macro
cw_v2p v2p 0 15f
cw_v2n v2n 0 15f
cw_q q 0 15f
cw_qb qb 0 15f
cw_clk clk 0 15f
cw_brp brp 0 30f
cw_brn brn 0 30f

.control
tran 10n STOP_TIME 0 250n
let clk = v(clk)
let q = v(q)
let idac = i(vdac_p) - i(vdac_n)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata cmp.dat clk q idac
.endc
"""
CMP_START_NS = 1000.0
CMP_PERIOD_NS = 1000.0
# Q toggles on each of these, taken from the comparator's own threshold
CMP_OVERDRIVES = (1e-3, -1e-3, 1e-3, -1e-3)
# a coarse ramp over the offsets that mismatch gives, then a fine one around its threshold
CMP_RAMPS = ((4e-3, 14), (0.25e-3, 18))
# the input changes here, after the falling edge and clear of the rising one
CMP_INPUT_LEAD_NS = 400.0
CMP_READ_NS = 400.0
DAC_SETTLE_NS = 300.0

SCALARS = (
    "gm1", "a1_dc", "v1_max", "vos1", "vn1_white", "vn1_corner_hz", "c1",
    "gm2", "c2", "rz2", "v2_max", "vos_cmp", "t_cmp", "t_dac",
    "idac_1", "idac_0", "r_dac", "r_trim",
)


class BlockError(Exception):
    pass


# running ngspice

def include_lines(header, netlist, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def run_ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"ngspice failed in {folder}")
    return text


def read_figures(text, names):
    """The last value printed as "name = number" for each name."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise BlockError(f"{', '.join(bad)} is not finite")
    return figures


# measurements

def slope_at(x, y, at=0.0):
    """dy/dx from the two samples either side of x = at."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.any(np.diff(x) <= 0):
        raise BlockError("a slope needs at least two samples of rising x")
    if not x[0] < at < x[-1]:
        raise BlockError(f"{at} lies outside the sweep")
    above = int(np.searchsorted(x, at, side="right"))
    low, high = max(above - 1, 0), min(above, x.size - 1)
    if x[low] == at and low > 0:
        low -= 1
    return float((y[high] - y[low]) / (x[high] - x[low]))


def falloff(position, gain, fraction=0.9):
    """Smallest |position| on either side of 0 at which gain falls to fraction of its value at 0.

    position must rise through 0. The crossing is interpolated between samples.
    """
    position = np.asarray(position, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if position.size != gain.size or position.size < 3 or np.any(np.diff(position) <= 0):
        raise BlockError("a gain curve needs at least three samples of rising position")
    if not position[0] < 0 < position[-1]:
        raise BlockError("the gain curve does not reach both sides of 0")
    centre = float(np.interp(0.0, position, gain))
    if centre == 0:
        raise BlockError("no gain at the centre")
    limits = []
    for side in (1, -1):
        distance = side * position
        outward = distance > 0
        order = np.argsort(distance[outward])
        x = np.concatenate([[0.0], distance[outward][order]])
        ratio = np.concatenate([[1.0], gain[outward][order] / centre])
        below = np.nonzero(ratio < fraction)[0]
        if below.size == 0:
            raise BlockError(f"the gain stays above {fraction:g} of its centre value to the end of the sweep")
        k = int(below[0])
        limits.append(float(x[k - 1] + (fraction - ratio[k - 1]) * (x[k] - x[k - 1]) / (ratio[k] - ratio[k - 1])))
    return min(limits)


def flicker_fit(low_hz, low_density, high_hz, high_density):
    """White level and corner of w^2 (1 + corner/f) through two noise densities in V/rtHz."""
    if not 0 < low_hz < high_hz:
        raise BlockError("the noise frequencies must be positive and rising")
    low_power, high_power = low_density**2, high_density**2
    white_power = (high_power * high_hz - low_power * low_hz) / (high_hz - low_hz)
    if not white_power > 0 or low_power < high_power:
        raise BlockError("the noise densities do not fit white plus flicker noise")
    corner = (low_power - white_power) * low_hz / white_power
    return math.sqrt(white_power), corner


def decision_threshold(inputs, decisions):
    """Input midway between the last 0 and the first 1 of a rising ramp."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise BlockError("a threshold needs a rising ramp with one decision per input")
    ones = np.nonzero(decisions)[0]
    if ones.size == 0 or ones[0] == 0:
        raise BlockError("the threshold lies outside the ramp")
    if not np.all(decisions[ones[0]:]):
        raise BlockError("the decisions fall back to 0 on a rising ramp")
    return float(0.5 * (inputs[ones[0] - 1] + inputs[ones[0]]))


def first_crossing(time, value, level, after, rising, within):
    """First crossing of level in the given direction in (after, after + within]."""
    times = crossings(time, value, level, rising=rising)
    times = times[(times > after) & (times <= after + within)]
    if times.size == 0:
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing within {within:g} s after {after:g} s")
    return float(times[0])


def edge_delays(time, clk, q, idac, vdd, edge_after, q_rising):
    """CLK rising to Q, and Q to the midpoint of the DAC current, at the first clock edge after edge_after."""
    half = vdd / 2
    clock_edge = first_crossing(time, clk, half, edge_after, True, CMP_PERIOD_NS * 1e-9)
    q_edge = first_crossing(time, q, half, clock_edge, q_rising, 100e-9)
    before = float(np.interp(clock_edge - 5e-9, time, idac))
    after = float(np.interp(q_edge + DAC_SETTLE_NS * 1e-9, time, idac))
    if abs(after - before) < 1e-7:
        raise BlockError("the DAC current does not follow Q")
    dac_edge = first_crossing(time, idac, 0.5 * (before + after), q_edge - 2e-9, after > before, DAC_SETTLE_NS * 1e-9)
    return q_edge - clock_edge, dac_edge - q_edge


def sampled_decisions(time, clk, q, vdd, count):
    """Q read CMP_READ_NS after each rising clock edge."""
    edges = crossings(time, clk, vdd / 2, rising=True)
    if edges.size != count:
        raise BlockError(f"{edges.size} rising clock edges, expected {count}")
    return np.interp(edges + CMP_READ_NS * 1e-9, time, q) > vdd / 2


# decks

def bit_sources():
    lines = []
    for bit in range(trim.BITS):
        value = f"floor(floor(v(code)+0.5)/{2 ** bit})-2*floor(floor(v(code)+0.5)/{2 ** (bit + 1)})"
        lines.append(f"Bt{bit} t{bit} 0 V = {{vdd}}*({value})")
    return "\n".join(lines)


def currents_deck(vdd):
    # the control block sees no .param, so the supply goes in as a number
    return (CURRENTS_DECK.replace("BITS", bit_sources())
            .replace("VDD_VALUE", f"{vdd:g}")
            .replace("HOLD_LOW", f"{vdd / 2 - HOLD_STEP:.6g}")
            .replace("HOLD_HIGH", f"{vdd / 2 + HOLD_STEP:.6g}")
            .replace("HOLD_STEP", f"{HOLD_STEP:g}"))


def simulated_currents(folder, header, netlist, vdd, title):
    """Differential DAC current at Q = 0 and 1, and trim current of every code."""
    run_ngspice(folder, include_lines(header, netlist, title) + currents_deck(vdd))
    dac = read_wrdata(folder / "dac.dat", ["dac_diff"])["dac_diff"]
    codes = read_wrdata(folder / "trim.dat", ["trim_diff"])
    if dac.size != 2 or codes["trim_diff"].size != 1 << trim.BITS:
        raise BlockError("the current sweeps are not the expected length")
    return dac, codes["trim_diff"]


def output_resistances(folder, vdd):
    """Resistance of one side of the DAC and of the trim ladder, each the mean of both sides."""
    columns = read_wrdata(folder / "hold.dat", ["dac_p", "dac_n", "trim_p", "trim_n"])
    held = next(iter(columns.values()))
    result = []
    for pair in (("dac_p", "dac_n"), ("trim_p", "trim_n")):
        sides = [-1.0 / slope_at(held, columns[name], vdd / 2) for name in pair]
        if min(sides) <= 0:
            raise BlockError(f"{pair[0][:-2]} output resistance is not positive")
        result.append(float(np.mean(sides)))
    return tuple(result)


def ramp_inputs(centre, step, points):
    """Rising ramp about centre, with no input exactly on it."""
    return [float(centre + (index - (points - 1) / 2) * step) for index in range(points)]


def input_source(values):
    """PWL of the differential input, each value set CMP_INPUT_LEAD_NS before its clock edge."""
    words = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        change = CMP_START_NS + index * CMP_PERIOD_NS - CMP_INPUT_LEAD_NS
        words.append(f"{change:g}n {values[index - 1]:.6g} {change + 10:g}n {values[index]:.6g}")
    lines = ["vvd vd 0 pwl("]
    lines += ["+ " + word for word in words]
    lines[-1] += ")"
    return "\n".join(lines)


def comparator_deck(values):
    periods = len(values)
    clock_lines = clock.source_lines(clock.corners(start_ns=CMP_START_NS, period_ns=CMP_PERIOD_NS, periods=periods))
    stop = (CMP_START_NS + periods * CMP_PERIOD_NS) * 1e-9
    body = CMP_DECK.replace("STOP_TIME", f"{stop:g}")
    return body + input_source(values) + "\n" + "\n".join(clock_lines) + "\n.end\n"


def ota2_sweeps():
    lines = []
    for step in (0, OTA2_STEP):
        lines.append(f"alter vstep dc = {step:g}")
        for side, sign in (("up", 1), ("down", -1)):
            lines += [
                f"dc vhold 0 {sign * SWING_END:g} {sign * SWING_STEP:g}",
                "let v2d = v(v2p) - v(v2n)",
                "let ihold = i(vhold)",
                f"wrdata swing_{side}_{step:g}.dat v2d ihold v2p v2n",
            ]
    return "\n".join(lines)


def ota2_deck():
    return OTA2_DECK.replace("TRANSFER_LOW", f"{TRANSFER_LOW_HZ:g}").replace("TRANSFER_HIGH", f"{TRANSFER_HIGH_HZ:g}")


def ota2_swing_deck():
    return OTA2_SWING_DECK.replace("SWEEPS", ota2_sweeps())


def ota1_ac_deck():
    return (OTA1_AC_DECK.replace("NOISE_LOW", f"{NOISE_LOW_HZ:g}")
            .replace("NOISE_HIGH", f"{NOISE_HIGH_HZ:g}")
            .replace("GAIN_HZ", f"{GAIN_HZ:g}"))


def ota1_swing_deck():
    return (OTA1_SWING_DECK.replace("SWING_INPUT_STEP", f"{SWING_INPUT_STEP:g}")
            .replace("SWING_INPUT", f"{SWING_INPUT:g}"))


# figures of each deck

def ota1_swing_figures(folder):
    columns = read_wrdata(folder / "ota1_swing.dat", ["vin", "vout"])
    vin, vout = columns["vin"], columns["vout"]
    gain = np.diff(vout) / np.diff(vin)
    middle = 0.5 * (vout[1:] + vout[:-1])
    order = np.argsort(middle)
    return {"v1_max": falloff(middle[order], gain[order])}


def ota1_ac_figures(text):
    names = ["op_in", "op_outp", "op_outn", "op_vcm", "gain_re", "gain_im", "gm_re", "gm_im",
             "noise_low", "noise_high"]
    figures = read_figures(text, names)
    out_diff = figures["op_outp"] - figures["op_outn"]
    out_cm = 0.5 * (figures["op_outp"] + figures["op_outn"]) - figures["op_vcm"]
    if abs(out_diff) > 0.05 or abs(out_cm) > 0.3:
        raise BlockError(f"OTA1 is railed at its operating point: {out_diff:.3g} V differential, {out_cm:.3g} V common mode")
    gain = complex(figures["gain_re"], figures["gain_im"])
    if gain.real <= 0 or abs(gain.imag) > 0.2 * gain.real:
        raise BlockError(f"OTA1's gain at {GAIN_HZ:g} Hz is not a DC gain: {gain:.4g}")
    gm = complex(figures["gm_re"], figures["gm_im"])
    if abs(gm.imag) > 0.2 * abs(gm.real):
        raise BlockError(f"OTA1's transconductance at {GAIN_HZ:g} Hz is not real: {gm:.4g}")
    a1 = abs(gain)
    white, corner = flicker_fit(NOISE_LOW_HZ, figures["noise_low"], NOISE_HIGH_HZ, figures["noise_high"])
    return {
        "gm1": gm.real,
        "a1_dc": a1,
        "vos1": figures["op_in"] * (1 + 1 / a1),
        "vn1_white": white,
        "vn1_corner_hz": corner,
    }


def ota2_figures(text, swing_folder, vdd):
    names = ["h_low_re", "h_low_im", "h_high_re", "h_high_im", "z_low_re", "z_low_im", "c1p", "c1n"]
    figures = read_figures(text, names)
    if figures["z_low_im"] >= 0 or figures["h_low_im"] >= 0:
        raise BlockError("OTA2 does not integrate: its load or transfer is not capacitive at the low frequency")
    if min(figures["c1p"], figures["c1n"]) <= 0:
        raise BlockError("C1 is not a positive capacitance")
    omega = 2 * math.pi * TRANSFER_LOW_HZ
    c2 = -1 / (omega * figures["z_low_im"])
    gm2 = -omega * figures["h_low_im"] * c2
    return {
        "c1": 0.5 * (figures["c1p"] + figures["c1n"]),
        "gm2": gm2,
        "c2": c2,
        "rz2": figures["h_high_re"] / gm2,
        "v2_max": falloff(*ota2_dc_gain(swing_folder, vdd)),
    }


def ota2_dc_gain(folder, vdd):
    """OTA2's open-loop DC gain against its output difference, from the held-output sweeps.

    With the outputs open the gain is the transconductance over the output conductance, and
    both are read at each held output difference, so the input offset needs no search.
    """
    names = ["v2d", "ihold"]
    position, gain = [], []
    for side in ("down", "up"):
        still, stepped = (read_sweep(folder / f"swing_{side}_{step:g}.dat", names) for step in (0, OTA2_STEP))
        if still["v2d"].size != stepped["v2d"].size or np.any(np.abs(still["v2d"] - stepped["v2d"]) > 1e-9):
            raise BlockError("OTA2's sweeps with and without the input step do not match")
        for columns in (still, stepped):
            if np.any(np.abs(columns["ihold"]) > 1e-5):
                raise BlockError(f"false operating point in OTA2's {side} sweep")
        transconductance = (stepped["ihold"] - still["ihold"]) / OTA2_STEP
        conductance = -np.diff(still["ihold"]) / np.diff(still["v2d"])
        if np.any(conductance <= 0):
            raise BlockError(f"OTA2's output conductance is not positive in its {side} sweep")
        position.append(0.5 * (still["v2d"][1:] + still["v2d"][:-1]))
        gain.append(0.5 * (transconductance[1:] + transconductance[:-1]) / conductance)
    return np.concatenate(position), np.concatenate(gain)


def read_sweep(path, required):
    """Columns of a wrdata sweep in rising order of its scale, which may have been swept down."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} is not a table of samples under its header")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if data[-1, 0] < data[0, 0]:
        data = data[::-1]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale is not monotonic")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return columns


def comparator_threshold(folder, vdd, values):
    columns = read_wrdata(folder / "cmp.dat", ["clk", "q"])
    time = next(iter(columns.values()))
    return decision_threshold(values, sampled_decisions(time, columns["clk"], columns["q"], vdd, len(values)))


def comparator_delays(folder, vdd, values):
    """CLK to Q and Q to the DAC current, at whichever of a falling and a rising Q is slower.

    The SR latch moves QB first when Q falls, so there the DAC current turns early and the two
    delays are taken from one edge, to keep their sum the delay from CLK to the DAC current.
    """
    columns = read_wrdata(folder / "cmp.dat", ["clk", "q", "idac"])
    time = next(iter(columns.values()))
    clk, q, idac = columns["clk"], columns["q"], columns["idac"]
    expected = np.array(CMP_OVERDRIVES) > 0
    if np.any(sampled_decisions(time, clk, q, vdd, len(values))[1:] != expected[1:]):
        raise BlockError("the comparator decided wrongly at 1 mV from its threshold")

    # edges 2 and 3 take Q down and up from a known state
    delays = []
    for index, rising in ((1, False), (2, True)):
        edge_after = (CMP_START_NS + index * CMP_PERIOD_NS - 10) * 1e-9
        delays.append(edge_delays(time, clk, q, idac, vdd, edge_after, rising))
    return max(delays, key=sum)


def comparator_figures(run, vdd):
    """Threshold from two ramps, then the delays at 1 mV either side of it.

    run(name, values) simulates the comparator deck on those inputs in a folder of that name.
    """
    threshold = 0.0
    for index, (step, points) in enumerate(CMP_RAMPS):
        values = ramp_inputs(threshold, step, points)
        threshold = comparator_threshold(run(f"cmp_ramp{index + 1}", values), vdd, values)
    values = [threshold + overdrive for overdrive in CMP_OVERDRIVES]
    t_cmp, t_dac = comparator_delays(run("cmp_delay", values), vdd, values)
    return {"vos_cmp": threshold, "t_cmp": t_cmp, "t_dac": t_dac}


def simulate(folder, header, netlist, vdd):
    """Every parameter of the loop model at this corner, SI units."""
    folder = Path(folder)

    def start(name, deck):
        text = include_lines(header, netlist, f"{name.replace('_', ' ')} for the loop model") + deck
        return run_ngspice(folder / name, text)

    def currents():
        dac, trim_current = simulated_currents(folder / "currents", header, netlist, vdd, "DAC and trim currents for the loop model")
        return dac, trim_current, output_resistances(folder / "currents", vdd)

    def comparator(name, values):
        start(name, comparator_deck(values))
        return folder / name

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = {
            "cmp": pool.submit(comparator_figures, comparator, vdd),
            "ota1_swing": pool.submit(start, "ota1_swing", ota1_swing_deck()),
            "ota1_ac": pool.submit(start, "ota1_ac", ota1_ac_deck()),
            "ota2": pool.submit(start, "ota2", ota2_deck()),
            "ota2_swing": pool.submit(start, "ota2_swing", ota2_swing_deck()),
            "currents": pool.submit(currents),
        }
        done = {name: job.result() for name, job in jobs.items()}

    dac, trim_current, (r_dac, r_trim) = done["currents"]
    parameters = {"idac_1": float(dac[1]), "idac_0": float(dac[0]), "r_dac": r_dac, "r_trim": r_trim}
    parameters.update(ota1_swing_figures(folder / "ota1_swing"))
    parameters.update(ota1_ac_figures(done["ota1_ac"]))
    parameters.update(ota2_figures(done["ota2"], folder / "ota2_swing", vdd))
    parameters.update(done["cmp"])
    parameters["itrim"] = [float(value) for value in trim_current]
    return parameters


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"blocks: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        lines = figure_lines(simulate(folder, header, netlist, vdd))
    except (BlockError, WaveformError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def figure_lines(parameters):
    """Every scalar parameter and the trim span as "name = value", once all are checked."""
    figures = {name: parameters.get(name) for name in SCALARS}
    codes = parameters.get("itrim")
    if codes is None or len(codes) != 1 << trim.BITS:
        raise BlockError("the trim currents are not one a code")
    figures["itrim_span_a"] = codes[-1] - codes[0]
    bad = [name for name, value in figures.items() if not isinstance(value, float) or not math.isfinite(value)]
    if bad:
        raise BlockError(f"no number for {', '.join(bad)}")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


if __name__ == "__main__":
    sys.exit(main())
