import math
import re
from pathlib import Path

import numpy as np
import pytest

from panbrix import blocks, runs
from panbrix.waveform import WaveformError


# figures printed by a deck

def test_figures_read_by_name():
    text = "op_in = -4.1E-04\nnoise  =  3.02219E-08\ngain_re = 5442.97\nother = 1\n"
    figures = blocks.read_figures(text, ["op_in", "noise", "gain_re"])
    assert figures == {"op_in": -4.1e-4, "noise": 3.02219e-08, "gain_re": 5442.97}


def test_figures_take_the_last_value():
    assert blocks.read_figures("c1p = 1\nc1p = 2\n", ["c1p"]) == {"c1p": 2.0}


def test_figure_missing_or_empty_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c1p = 7e-11\n", ["c1p", "c1n"])
    # a failed measure in ngspice echoes the name with nothing after it
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c1p = \n", ["c1p"])


def test_figure_garbled_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c1p = 7e-11pF\n", ["c1p"])
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c1p = nan\n", ["c1p"])


# slopes and gain limits

def test_slope_known_answer():
    x = np.linspace(-0.01, 0.01, 5)
    assert blocks.slope_at(x, 1.45e-3 * x + 2e-6) == pytest.approx(1.45e-3)
    assert blocks.slope_at(x, -3.0 * x) == pytest.approx(-3.0)
    x = np.array([0.895, 0.9, 0.905])
    assert -1 / blocks.slope_at(x, -(x - 0.9) / 306e3, 0.9) == pytest.approx(306e3)


def test_slope_outside_or_short_fails():
    with pytest.raises(blocks.BlockError):
        blocks.slope_at([0.0, 1.0], [0.0, 1.0], at=2.0)
    with pytest.raises(blocks.BlockError):
        blocks.slope_at([0.0], [0.0])
    with pytest.raises(blocks.BlockError):
        blocks.slope_at([1.0, 0.0, -1.0], [0.0, 1.0, 2.0])


def test_falloff_known_answer():
    position = np.linspace(-1, 1, 201)
    gain = 50 * (1 - position**2)
    # the gain is 90% at |position| = sqrt(0.1)
    assert blocks.falloff(position, gain) == pytest.approx(math.sqrt(0.1), abs=1e-3)


def test_falloff_takes_the_nearer_side_in_both_orders():
    position = np.linspace(-1, 1, 401)
    early_high = np.where(position > 0, 1 - (position / 0.5) ** 2 * 0.2, 1 - position**2 * 0.2)
    early_low = early_high[::-1]
    # falls to 0.9 at +0.354 on one curve and at -0.354 on the other, and at 0.707 on the far side
    assert blocks.falloff(position, early_high) == pytest.approx(0.5 * math.sqrt(0.5), abs=2e-3)
    assert blocks.falloff(position, early_low) == pytest.approx(0.5 * math.sqrt(0.5), abs=2e-3)


def test_falloff_of_a_negative_gain():
    position = np.linspace(-1, 1, 201)
    assert blocks.falloff(position, -2 * (1 - position**2)) == pytest.approx(math.sqrt(0.1), abs=1e-3)


def test_falloff_that_never_falls_fails():
    position = np.linspace(-1, 1, 21)
    with pytest.raises(blocks.BlockError):
        blocks.falloff(position, np.ones_like(position))
    with pytest.raises(blocks.BlockError):
        blocks.falloff(np.linspace(0.1, 1, 10), np.linspace(1, 0, 10))


# noise

def test_flicker_fit_known_answer():
    white, corner = 6e-9, 2e4

    def density(frequency):
        return white * math.sqrt(1 + corner / frequency)

    fitted = blocks.flicker_fit(1e3, density(1e3), 1e5, density(1e5))
    assert fitted == pytest.approx((white, corner), rel=1e-9)


def test_flicker_fit_swapped_points_fail():
    with pytest.raises(blocks.BlockError):
        blocks.flicker_fit(1e5, 6e-9, 1e3, 30e-9)
    with pytest.raises(blocks.BlockError):
        blocks.flicker_fit(1e3, 6e-9, 1e5, 30e-9)


# comparator decisions and edges

def test_threshold_known_answer():
    inputs = (np.arange(20) - 9.5) * 2e-3
    assert blocks.decision_threshold(inputs, inputs > 3.2e-3) == pytest.approx(4e-3)
    assert blocks.decision_threshold(inputs, inputs > -6.5e-3) == pytest.approx(-6e-3)


def test_threshold_outside_ramp_or_unsorted_fails():
    inputs = (np.arange(20) - 9.5) * 2e-3
    with pytest.raises(blocks.BlockError):
        blocks.decision_threshold(inputs, np.zeros(20, dtype=bool))
    with pytest.raises(blocks.BlockError):
        blocks.decision_threshold(inputs, np.ones(20, dtype=bool))
    flipped = inputs > 0
    flipped[15] = False
    with pytest.raises(blocks.BlockError):
        blocks.decision_threshold(inputs, flipped)
    with pytest.raises(blocks.BlockError):
        blocks.decision_threshold(inputs[::-1], inputs[::-1] > 0)


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def test_edge_delays_known_answer():
    time = np.arange(0, 3e-6, 0.05e-9)
    clk = ramp(time, 1e-6, 0.5e-9, 0, 1.8)
    # CLK 50% at 0.25 ns, Q 50% at 1.45 ns and the DAC current's midpoint at 1.75 ns after 1 us
    q = ramp(time, 1e-6 + 1.4e-9, 0.1e-9, 0, 1.8)
    idac = ramp(time, 1e-6 + 1.65e-9, 0.2e-9, 5.9e-6, -5.9e-6)
    t_cmp, t_dac = blocks.edge_delays(time, clk, q, idac, 1.8, 0.9e-6, q_rising=True)
    assert t_cmp == pytest.approx(1.2e-9, abs=0.02e-9)
    assert t_dac == pytest.approx(0.3e-9, abs=0.02e-9)


def test_edge_delays_wrong_direction_or_dead_dac_fails():
    time = np.arange(0, 3e-6, 0.05e-9)
    clk = ramp(time, 1e-6, 0.5e-9, 0, 1.8)
    q = ramp(time, 1e-6 + 1.4e-9, 0.1e-9, 0, 1.8)
    idac = ramp(time, 1e-6 + 1.85e-9, 0.2e-9, 5.9e-6, -5.9e-6)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(time, clk, q, idac, 1.8, 0.9e-6, q_rising=False)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(time, clk, q, np.full_like(time, 5.9e-6), 1.8, 0.9e-6, q_rising=True)


def test_sampled_decisions_and_edge_count():
    time = np.arange(0, 3e-6, 1e-9)
    clk = 1.8 * ((time % 1e-6) >= 0.5e-6)
    q = 1.8 * (time > 2.7e-6)
    decisions = blocks.sampled_decisions(time, clk, q, 1.8, 3)
    assert list(decisions) == [False, False, True]
    with pytest.raises(blocks.BlockError):
        blocks.sampled_decisions(time, clk, q, 1.8, 4)


def test_ramp_inputs_straddle_the_centre():
    values = blocks.ramp_inputs(3e-3, 0.25e-3, 18)
    assert len(values) == 18
    assert np.allclose(np.diff(values), 0.25e-3)
    assert values[0] == pytest.approx(3e-3 - 2.125e-3)
    assert 3e-3 not in values


def write_comparator_run(folder, values, threshold, rise=(1.2e-9, 0.3e-9), fall=(1.2e-9, 0.3e-9), vdd=1.8):
    """A comparator that decides value > threshold, and a DAC that follows Q.

    rise and fall give Q's 50% point after CLK's and the DAC current's midpoint after Q's, for a
    rising and a falling Q.
    """
    folder.mkdir(parents=True, exist_ok=True)
    edges = (blocks.CMP_START_NS + np.arange(len(values)) * blocks.CMP_PERIOD_NS) * 1e-9
    stop = edges[-1] + blocks.CMP_PERIOD_NS * 1e-9
    dense = [edge + np.arange(-1e-9, 5e-9, 0.01e-9) for edge in np.concatenate([edges, edges + 500e-9])]
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, 10e-9)] + dense), 14))
    clk = np.zeros_like(time)
    for edge in edges:
        clk += ramp(time, edge, 0.5e-9, 0, vdd) - ramp(time, edge + 500e-9, 0.5e-9, 0, vdd)
    levels = np.concatenate([[0.0], vdd * (np.array(values) > threshold)])
    q = np.zeros_like(time)
    idac = np.full_like(time, 5.9e-6)
    for index, edge in enumerate(edges):
        inside = (time >= edge) & (time < edge + blocks.CMP_PERIOD_NS * 1e-9)
        before, after = levels[index], levels[index + 1]
        delay, dac_delay = rise if after > before else fall
        q_start = edge + 0.25e-9 + delay - 0.05e-9
        q[inside] = ramp(time[inside], q_start, 0.1e-9, before, after)
        dac_before = -5.9e-6 if before else 5.9e-6
        dac_after = -5.9e-6 if after else 5.9e-6
        idac[inside] = ramp(time[inside], q_start + dac_delay, 0.1e-9, dac_before, dac_after)
    rows = "\n".join(f"{a:.15g} {b:.12g} {c:.12g} {d:.12g}" for a, b, c, d in zip(time, clk, q, idac))
    (folder / "cmp.dat").write_text("time clk q idac\n" + rows + "\n")


@pytest.mark.parametrize("threshold", [3.3e-3, -17.6e-3])
def test_comparator_figures_known_answer(tmp_path, threshold):
    def run(name, values):
        write_comparator_run(tmp_path / name, values, threshold)
        return tmp_path / name

    figures = blocks.comparator_figures(run, 1.8)
    assert figures["vos_cmp"] == pytest.approx(threshold, abs=0.13e-3)
    assert figures["t_cmp"] == pytest.approx(1.2e-9, abs=0.03e-9)
    assert figures["t_dac"] == pytest.approx(0.3e-9, abs=0.03e-9)


@pytest.mark.parametrize("rise, fall", [((1.0e-9, 0.2e-9), (1.15e-9, 0.02e-9)), ((1.15e-9, 0.02e-9), (1.0e-9, 0.2e-9))])
def test_comparator_delays_from_the_slower_edge(tmp_path, rise, fall):
    def run(name, values):
        write_comparator_run(tmp_path / name, values, 1e-3, rise=rise, fall=fall)
        return tmp_path / name

    figures = blocks.comparator_figures(run, 1.8)
    # 1.2 ns from CLK to the DAC current against 1.17 ns, whichever Q it belongs to
    slower = rise if sum(rise) > sum(fall) else fall
    assert figures["t_cmp"] == pytest.approx(slower[0], abs=0.02e-9)
    assert figures["t_dac"] == pytest.approx(slower[1], abs=0.02e-9)


def test_comparator_beyond_the_coarse_ramp_fails(tmp_path):
    def run(name, values):
        write_comparator_run(tmp_path / name, values, 40e-3)
        return tmp_path / name

    with pytest.raises(blocks.BlockError):
        blocks.comparator_figures(run, 1.8)


def test_input_source_changes_before_each_edge():
    text = blocks.input_source([1e-3, -1e-3, 2e-3])
    assert "1600n 0.001 1610n -0.001" in text
    assert "2600n -0.001 2610n 0.002" in text


# sweeps written by wrdata

def write_sweep(path, rows, header="v-sweep v2d ihold"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def test_sweep_read_in_rising_order(tmp_path):
    write_sweep(tmp_path / "down.dat", [(0, 0, 0), (-0.02, -0.02, 4e-11), (-0.04, -0.04, 8e-11)])
    columns = blocks.read_sweep(tmp_path / "down.dat", ["v2d", "ihold"])
    assert list(columns["v2d"]) == [-0.04, -0.02, 0]
    assert list(columns["ihold"]) == [8e-11, 4e-11, 0]


def test_sweep_garbled_or_missing_fails(tmp_path):
    with pytest.raises(WaveformError):
        blocks.read_sweep(tmp_path / "absent.dat", ["v2d"])
    (tmp_path / "bad.dat").write_text("v-sweep v2d ihold\n0 0 0\n0.02 x 1\n")
    with pytest.raises(WaveformError):
        blocks.read_sweep(tmp_path / "bad.dat", ["v2d"])
    write_sweep(tmp_path / "zigzag.dat", [(0, 0, 0), (0.02, 0.02, 1), (0.01, 0.01, 2)])
    with pytest.raises(WaveformError):
        blocks.read_sweep(tmp_path / "zigzag.dat", ["v2d"])
    write_sweep(tmp_path / "short.dat", [(0, 0, 0), (0.02, 0.02, 1)], header="v-sweep v2d")
    with pytest.raises(WaveformError):
        blocks.read_sweep(tmp_path / "short.dat", ["v2d"])


OTA2_STEP = 0.01


def write_ota2_sweeps(folder, transconductance, conductance):
    """Held-output sweeps of an OTA2 whose output conductance rises with the output."""
    for side, sign in (("up", 1), ("down", -1)):
        held = sign * np.arange(0, 0.8 + 1e-9, 0.02)
        for state, step in (("still", 0), ("stepped", OTA2_STEP)):
            current = transconductance * step - np.array([conductance(value) for value in held])
            write_sweep(folder / f"swing_{side}_{state}.dat", list(zip(held, held, current)))


def test_ota2_dc_gain_known_answer(tmp_path):
    # i = gm v1 - g0 (v2 + v2^3/0.3), so the open-loop gain is gm / (g0 (1 + 10 v2^2))
    gm, g0 = 1.5e-6, 1.8e-9
    write_ota2_sweeps(tmp_path, gm, lambda v: g0 * (v + v**3 / 0.3))
    position, gain = blocks.ota2_dc_gain(tmp_path, OTA2_STEP)
    assert np.interp(0.0, position, gain) == pytest.approx(gm / g0, rel=3e-3)
    # 1 / (1 + 10 v^2) = 0.9 at v = 1/30^0.5
    assert blocks.falloff(position, gain) == pytest.approx(1 / math.sqrt(90), abs=2e-3)


def test_ota2_false_point_fails(tmp_path):
    write_ota2_sweeps(tmp_path, 1.5e-6, lambda v: 1.8e-9 * v)
    write_sweep(tmp_path / "swing_up_still.dat", [(0, 0, 0), (0.02, 0.02, 3e-3)])
    with pytest.raises(blocks.BlockError):
        blocks.ota2_dc_gain(tmp_path, OTA2_STEP)


# figures of the OTA decks

OTA1_LOG = """op_in = 0.0004
op_outp = 0.9010
op_outn = 0.9010
op_vcm = 0.9020
gain_re = 4000
gain_im = -40
gm_re = 0.00145
gm_im = -3e-08
noise_low = {low}
noise_high = {high}
gain_hz = 1000
noise_low_hz = 1000
noise_high_hz = 100000
"""


def ota1_log(**changes):
    white, corner = 6e-9, 2e4
    values = {"low": white * math.sqrt(1 + corner / 1e3), "high": white * math.sqrt(1 + corner / 1e5)}
    text = OTA1_LOG.format(**values)
    for name, value in changes.items():
        text = text.replace(f"{name} = ", f"{name} = {value}\n{name}_old = ")
    return text


def test_ota1_figures_known_answer():
    figures = blocks.ota1_ac_figures(ota1_log())
    assert figures["gm1"] == pytest.approx(1.45e-3)
    assert figures["a1_dc"] == pytest.approx(4000.2, rel=1e-4)
    # the inputs hold the offset with the gain's small correction
    assert figures["vos1"] == pytest.approx(0.4e-3 * (1 + 1 / 4000.2), rel=1e-6)
    assert figures["vn1_white"] == pytest.approx(6e-9, rel=1e-6)
    assert figures["vn1_corner_hz"] == pytest.approx(2e4, rel=1e-6)


def test_ota1_offset_sign_follows_the_inputs():
    swapped = ota1_log().replace("op_in = 0.0004", "op_in = -0.0004")
    assert blocks.ota1_ac_figures(swapped)["vos1"] == pytest.approx(-0.4e-3, rel=1e-3)


def test_ota1_railed_or_inverted_fails():
    railed = ota1_log().replace("op_outp = 0.9010", "op_outp = 1.6")
    with pytest.raises(blocks.BlockError):
        blocks.ota1_ac_figures(railed)
    inverted = ota1_log().replace("gain_re = 4000", "gain_re = -4000")
    with pytest.raises(blocks.BlockError):
        blocks.ota1_ac_figures(inverted)
    with pytest.raises(blocks.BlockError):
        blocks.ota1_ac_figures(ota1_log().replace("noise_high", "noise_hi"))


def test_ota2_figures_known_answer(tmp_path):
    gm2, c2, rz2 = 3e-6, 10e-12, 160e3
    low = 2 * math.pi * 10e3
    high = 2 * math.pi * 1e6
    h_low = gm2 * complex(rz2, -1 / (low * c2))
    h_high = gm2 * complex(rz2, -1 / (high * c2))
    z_low = complex(rz2, -1 / (low * c2))
    text = (f"h_low_re = {h_low.real}\nh_low_im = {h_low.imag}\nh_high_re = {h_high.real}\n"
            f"h_high_im = {h_high.imag}\nz_low_re = {z_low.real}\nz_low_im = {z_low.imag}\n"
            f"c1p = 70.1e-12\nc1n = 70.3e-12\ntransfer_low_hz = 10000\ntransfer_high_hz = 1e+06\n")
    swing = f"input_step = {OTA2_STEP}\n"
    write_ota2_sweeps(tmp_path, 1.5e-6, lambda v: 1.8e-9 * (v + v**3 / 0.3))
    figures = blocks.ota2_figures(text, swing, tmp_path)
    assert figures["gm2"] == pytest.approx(gm2, rel=1e-9)
    assert figures["c2"] == pytest.approx(c2, rel=1e-9)
    assert figures["rz2"] == pytest.approx(rz2, rel=1e-9)
    assert figures["c1"] == pytest.approx(70.2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.ota2_figures(text.replace("z_low_im = -", "z_low_im = "), swing, tmp_path)


# the bench's output

def model_parameters():
    parameters = {name: 1.0 for name in blocks.SCALARS}
    parameters.update(gm1=1.6561e-3, idac_1=-5.8776e-6, idac_0=5.8776e-6)
    parameters["itrim"] = [float(value) for value in np.linspace(-4.66e-6, 4.67e-6, 128)]
    return parameters


def test_figure_lines_print_every_scalar_and_the_span():
    lines = blocks.figure_lines(model_parameters())
    assert len(lines) == len(blocks.SCALARS) + 1
    assert "gm1 = 0.0016561" in lines
    assert "idac_1 = -5.8776e-06" in lines
    assert lines[-1] == "itrim_span_a = 9.33e-06"


def test_figure_lines_missing_or_not_a_number_fail():
    for broken in ({"vos_cmp": None}, {"t_dac": float("nan")}, {"itrim": [0.0] * 127}):
        parameters = model_parameters()
        parameters.update(broken)
        with pytest.raises(blocks.BlockError):
            blocks.figure_lines(parameters)
    parameters = model_parameters()
    del parameters["c1"]
    with pytest.raises(blocks.BlockError):
        blocks.figure_lines(parameters)


def test_main_fails_without_environment_or_on_a_failed_simulation(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main() == 2
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def failed(*arguments):
        raise blocks.BlockError("ngspice failed")

    monkeypatch.setattr(blocks, "simulate", failed)
    assert blocks.main() == 1
    assert capsys.readouterr().out == ""
    monkeypatch.setattr(blocks, "simulate", lambda *arguments: model_parameters())
    assert blocks.main() == 0
    assert "gm1 = 0.0016561" in capsys.readouterr().out


# decks

def test_comparator_deck_holds_the_stimulus_that_blocks_writes():
    text = (runs.BENCHES / "model_cmp.spice").read_text()
    begin, end = text.index(blocks.STIMULUS_BEGIN), text.index(blocks.STIMULUS_END) + len(blocks.STIMULUS_END)
    assert text[begin:end] == blocks.comparator_stimulus(list(blocks.CMP_OVERDRIVES))


def test_comparator_deck_takes_each_run_stimulus():
    values = blocks.ramp_inputs(0.0, 4e-3, 14)
    text = blocks.comparator_deck("/h.spice", "/n.spice", values)
    assert text.count(blocks.STIMULUS_BEGIN) == 1
    assert ".csparam stop_time=1.5e-05" in text
    assert "+ 13600n -0.022 13610n -0.026" not in text
    assert "+ 13600n 0.022 13610n 0.026)" in text
    assert text.index(".endc") < text.index("vvd vd 0 pwl(") < text.rindex(".end")


def test_comparator_deck_without_markers_fails(monkeypatch, tmp_path):
    (tmp_path / "model_cmp.spice").write_text("comparator\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(runs, "BENCHES", tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_deck("/h.spice", "/n.spice", [1e-3])


@pytest.mark.parametrize("name", ["model_currents", "model_ota1_swing", "model_ota1_ac", "model_ota2",
                                  "model_ota2_swing", "model_cmp", "model_dac_reference"])
def test_block_decks_are_plain_decks(name):
    text = (runs.BENCHES / f"{name}.spice").read_text()
    assert not text.startswith(("*", "."))
    assert not re.search(r"^\.include", text, re.MULTILINE | re.IGNORECASE)
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("name", ["model_currents", "model_ota1_ac", "model_ota2", "model_ota2_swing", "model_cmp",
                                  "model_dac_reference"])
def test_analyses_read_only_defined_constants(name):
    text = (runs.BENCHES / f"{name}.spice").read_text()
    defined = set(re.findall(r"^\.csparam (\w+)=", text, re.MULTILINE))
    analyses = re.findall(r"^(?:dc|ac|tran|noise|alter) .*$", text, re.MULTILINE)
    used = {name for line in analyses for name in re.findall(r"\$&(\w+)", line)}
    assert used
    assert used <= defined


# DAC reference

def reference_sweep(pole, zero, scale=3.3e-6, points=51):
    frequency = np.logspace(2, 7, points)
    s = 2j * np.pi * frequency
    response = scale * (1 + s * zero) / (1 + s * pole)
    return frequency, response.real, response.imag


def test_reference_response_known_answer():
    pole, zero = blocks.reference_response(*reference_sweep(7.5e-6, 9e-8))
    assert pole == pytest.approx(7.5e-6, rel=1e-3)
    assert zero == pytest.approx(9e-8, rel=1e-2)


def test_reference_response_without_a_zero():
    pole, zero = blocks.reference_response(*reference_sweep(2e-6, 0.0))
    assert pole == pytest.approx(2e-6, rel=1e-3)
    assert zero == pytest.approx(0.0, abs=1e-10)


@pytest.mark.parametrize("pole, zero", [(9e-8, 7.5e-6), (-7.5e-6, 0.0)])
def test_reference_response_that_rises_fails(pole, zero):
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(*reference_sweep(pole, zero))


def test_reference_response_inverted_or_second_order_fails():
    frequency, real, imag = reference_sweep(7.5e-6, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency, -real, -imag)
    s = 2j * np.pi * frequency
    second = 3.3e-6 / (1 + s * 7.5e-6) ** 2
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency, second.real, second.imag)


def test_reference_response_short_or_unsorted_fails():
    frequency, real, imag = reference_sweep(7.5e-6, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency[:3], real[:3], imag[:3])
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency[::-1], real[::-1], imag[::-1])


def test_reference_droop_known_answer():
    # 0.2% lower with an edge every 1 us and a 5 us pole is 4e-4 an edge
    assert blocks.reference_droop(0.9, 0.9 * 0.998, 1e-6, 5e-6) == pytest.approx(4e-4)
    assert blocks.reference_droop(0.9, 0.9 * 1.002, 1e-6, 5e-6) == pytest.approx(-4e-4)
    with pytest.raises(blocks.BlockError):
        blocks.reference_droop(0.9, 0.9, 1e-6, 0.0)


def write_reference_run(folder, static=0.904, toggled=0.9017, pole=7.5e-6):
    frequency, real, imag = reference_sweep(pole, 9e-8)
    rows = ["frequency dac_re dac_im"] + [f"{f:.10e} {r:.10e} {i:.10e}" for f, r, i in zip(frequency, real, imag)]
    (folder / "reference_ac.dat").write_text("\n".join(rows) + "\n")
    return f"toggle_period = 1e-06\nreference_static = {static}\nreference_toggle = {toggled}\n"


def test_reference_figures_known_answer(tmp_path):
    figures = blocks.reference_figures(write_reference_run(tmp_path), tmp_path)
    assert figures["reference_pole_tau"] == pytest.approx(7.5e-6, rel=1e-3)
    assert figures["reference_zero_tau"] == pytest.approx(9e-8, rel=1e-2)
    frequency, real, imag = zip(*figures["reference_table"])
    assert (real[0], imag[0]) == pytest.approx((1.0, -2 * np.pi * frequency[0] * (7.5e-6 - 9e-8)), abs=1e-4)
    assert frequency == pytest.approx(tuple(np.sort(frequency)))
    assert figures["reference_droop"] == pytest.approx((1 - 0.9017 / 0.904) / 7.5, rel=1e-3)


def test_reference_figures_rising_missing_or_garbled_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.reference_figures(write_reference_run(tmp_path, toggled=0.91), tmp_path)
    log = write_reference_run(tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.reference_figures(log.replace("reference_toggle", "reference_other"), tmp_path)
    (tmp_path / "reference_ac.dat").write_text("frequency dac_re dac_im\n1e2 3.3e-6\n")
    with pytest.raises(WaveformError):
        blocks.reference_figures(log, tmp_path)


def test_reference_fit_of_the_ss_cold_response(monkeypatch):
    # Above 1 MHz this response levels off more slowly than one zero does, and an unweighted fit
    # let those frequencies pull the pole 12% off.
    frequency, real, imag = np.loadtxt(Path(__file__).parent / "cases" / "dac_reference_ss_cold.txt").T
    pole, zero = blocks.reference_response(frequency, real, imag)
    assert pole == pytest.approx(9.85e-6, rel=0.01)
    assert zero / pole == pytest.approx(0.0216, rel=0.05)
    monkeypatch.setattr(blocks, "REFERENCE_FIT_PASSES", 1)
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency, real, imag)


def test_reference_fit_of_a_mismatch_sample_judged_up_to_ten_times_the_pole():
    frequency, real, imag = np.loadtxt(Path(__file__).parent / "cases" / "dac_reference_tt_sample_3.txt").T
    pole, zero = blocks.reference_response(frequency, real, imag)
    assert pole == pytest.approx(7.74e-6, rel=0.01)
    assert zero / pole == pytest.approx(0.0126, rel=0.05)


def test_reference_fit_fails_on_a_miss_inside_the_judged_band():
    # the pole of this sample lies near 20.6 kHz, so the fit is judged up to about 206 kHz
    frequency, real, imag = np.loadtxt(Path(__file__).parent / "cases" / "dac_reference_tt_sample_3.txt").T
    inside = np.flatnonzero((frequency > 5e4) & (frequency < 2e5))[0]
    real, imag = real.copy(), imag.copy()
    real[inside] *= 1.3
    imag[inside] *= 1.3
    with pytest.raises(blocks.BlockError):
        blocks.reference_response(frequency, real, imag)


def test_reference_fit_leaves_the_floor_to_the_table():
    # Above ten times the pole the model takes the simulated response itself, so a miss there is
    # not refused. The fit still uses every frequency, so the pole moves by under 2%.
    frequency, real, imag = np.loadtxt(Path(__file__).parent / "cases" / "dac_reference_tt_sample_3.txt").T
    above = np.flatnonzero(frequency > 1e6)[0]
    real, imag = real.copy(), imag.copy()
    real[above] *= 1.3
    imag[above] *= 1.3
    pole, _ = blocks.reference_response(frequency, real, imag)
    assert pole == pytest.approx(7.74e-6, rel=0.02)
