import dataclasses
from pathlib import Path

import numpy as np
import pytest

from panbrix import model, spectrum
from panbrix.loop import IdealLoop

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

# The model's grid step only sets how the tone, the white noise, a clip and the peaks are sampled,
# so the steps_per_clock it runs at must give the same density within 1 count in 1000 and the same
# peak swings within 1% as twice as many steps.
DENSITY_TOLERANCE = 1e-3
PEAK_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.build(folder)
    return folder


def density(folder, params=None, **settings):
    return float(model.run(params or model.Parameters(), folder, **settings).mean())


def offset_shift(params, duty):
    """Density shift of the chopped offset at a clock duty other than 50%."""
    fraction = params.current_fraction()
    current = (2 * duty - 1) * fraction * params.vos1 / params.source_resistance()
    return current / (fraction * (params.idac_0 - params.idac_1))


def test_parameter_names():
    names = [field.name for field in dataclasses.fields(model.Parameters)]
    assert names == ["vdd", "r_arm", "gm1", "a1_dc", "v1_max", "vos1", "vn1_white", "vn1_corner_hz", "c1",
                     "gm2", "c2", "rz2", "v2_max", "vos_cmp", "t_cmp", "t_dac", "idac_1", "idac_0", "r_dac",
                     "itrim", "r_trim", "residual_ohm", "reference_pole_tau", "reference_zero_tau",
                     "reference_droop", "reference_table"]
    params = model.Parameters()
    assert len(params.itrim) == 128
    assert params.itrim[64] == 0.0
    assert params.itrim[65] == pytest.approx(1.8 / (64 * 383e3))
    assert params.source_resistance() == pytest.approx(1732, abs=1)
    assert params.current_fraction() == pytest.approx(0.7152, abs=1e-3)


@pytest.mark.parametrize("dr", [-6.0, 0.0, 6.0])
def test_density_follows_bridge(folder, dr):
    assert density(folder, clocks=4096, dr_ohm=dr) == pytest.approx(0.5 + dr / 40, abs=0.005)


def test_chopped_offset_cancels_at_half_duty(folder):
    settings = dict(clocks=8192, dr_ohm=1.3, circuit_noise=False)
    clean = density(folder, **settings)
    offset = density(folder, model.Parameters(vos1=2e-3), **settings)
    assert abs(offset - clean) <= 1e-3


def test_duty_leaves_chopped_offset(folder):
    params = model.Parameters(vos1=2e-3)
    settings = dict(clocks=8192, dr_ohm=1.3, circuit_noise=False, duty=0.45)
    shift = density(folder, params, **settings) - density(folder, **settings)
    expected = offset_shift(params, 0.45)
    assert expected == pytest.approx(-0.0098, abs=2e-4)
    assert shift == pytest.approx(expected, rel=0.2)


def test_trim_table_direction(folder):
    settings = dict(clocks=4096, dr_ohm=1.3, circuit_noise=False)
    for sign in (1.0, -1.0):
        params = model.Parameters(itrim=[sign * current for current in model.nominal_trim()])
        middle = density(folder, params, code=64, **settings)
        up = density(folder, params, code=72, **settings) - middle
        down = density(folder, params, code=56, **settings) - middle
        assert up == pytest.approx(sign * 0.05, abs=0.003)
        assert down == pytest.approx(-sign * 0.05, abs=0.003)
        assert abs(up + down) <= 0.002


@pytest.mark.parametrize("dr", [5.0, -5.0])
def test_matches_ideal_loop(folder, dr):
    # without delays, leak and noise the model is the ideal loop scaled by K1 = f I T/C1
    params = model.Parameters(a1_dc=1e9, t_cmp=1e-12, t_dac=1e-12)
    clocks, settle = 2000, 4
    bits = model.run(params, folder, clocks, dr_ohm=dr, circuit_noise=False, settle_clocks=settle)

    half_scale = (params.idac_0 - params.idac_1) / 2
    loop = IdealLoop(a1=params.rz2 * params.c2 / 1e-6)
    expected, states = [], []
    for _ in range(settle + clocks):
        expected.append(loop.run(2 * params.vdd * dr / (params.r_arm ** 2 - dr ** 2) / half_scale, 1)[0])
        states.append(loop.x1)
    expected = np.array(expected[settle:])
    k1 = params.current_fraction() * half_scale * 1e-6 / params.c1

    assert np.mean(np.asarray(bits) != expected) < 0.01
    assert bits.peak_v1 == pytest.approx(k1 * np.max(np.abs(states[settle:])), rel=0.005)


@pytest.mark.parametrize("dr, tone", [(3.0, 3.8), (-3.0, 0.0)])
def test_steps_per_clock_converged(folder, dr, tone):
    params = model.Parameters(vos1=2e-3)
    steps = model.STEPS_PER_CLOCK
    runs = [model.run(params, folder, 4096, dr_ohm=dr, tone_ohm=tone, circuit_noise=False, steps_per_clock=n)
            for n in (steps, 2 * steps)]
    assert abs(runs[0].mean() - runs[1].mean()) <= DENSITY_TOLERANCE
    assert runs[0].peak_v1 == pytest.approx(runs[1].peak_v1, rel=PEAK_TOLERANCE)
    assert runs[0].peak_v2 == pytest.approx(runs[1].peak_v2, rel=PEAK_TOLERANCE)
    assert 0.05 < runs[0].peak_v1 < 0.4


def band_psd(bits, clock=1e6, segment=4096, low=400.0, high=2000.0):
    """One-sided PSD of the +/-1 bitstream between low and high, Hann-windowed Welch."""
    signal = 2.0 * np.asarray(bits, dtype=float) - 1.0
    window = np.hanning(segment)
    starts = range(0, len(signal) - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft((signal[start:start + segment] - signal[start:start + segment].mean())
                                  * window)) ** 2 for start in starts]
    psd = 2 * np.mean(spectra, axis=0) / (clock * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(segment, 1 / clock)
    band = (frequency >= low) & (frequency <= high)
    return frequency[band], psd[band]


def bitstream_psd(params, current_psd):
    """In band the bitstream is 2 i/(idac_0 - idac_1), so its PSD is 4 S_i/(idac_0 - idac_1)^2."""
    return 4 * current_psd / (params.idac_0 - params.idac_1) ** 2


@pytest.mark.parametrize("source", ["circuit", "bridge"])
def test_white_noise_level(folder, source):
    if source == "circuit":
        params = model.Parameters(vn1_white=1e-6, vn1_corner_hz=0.0)
        current_psd = (params.vn1_white / params.source_resistance()) ** 2
        settings = dict(circuit_noise=True, bridge_noise=False)
    else:
        params = model.Parameters()
        current_psd = 16 * BOLTZMANN * (70 + 273.15) / params.r_arm
        settings = dict(circuit_noise=False, bridge_noise=True, temp=70.0)
    bits = model.run(params, folder, 16384, dr_ohm=1.3, seed=3, **settings)
    assert band_psd(bits)[1].mean() == pytest.approx(bitstream_psd(params, current_psd), rel=0.3)


def test_flicker_removed_by_chopping(folder):
    params = model.Parameters(vn1_white=1e-6)
    white = bitstream_psd(params, (params.vn1_white / params.source_resistance()) ** 2)
    chopped = model.run(params, folder, 16384, dr_ohm=1.3, seed=3)
    held = model.run(params, folder, 16384, dr_ohm=1.3, seed=3, chop_en=False)
    frequency, psd = band_psd(held)
    assert psd.mean() == pytest.approx(white * np.mean(1 + params.vn1_corner_hz / frequency), rel=0.3)
    assert band_psd(chopped)[1].mean() == pytest.approx(white, rel=0.3)


@pytest.mark.parametrize("case, message", [
    ("model_unknown_name.params", "unknown name gm_1"),
    ("model_missing_value.params", "expected one number after gm1"),
    ("model_text_value.params", "expected one number after c1"),
    ("no_such_file.params", "cannot read the parameter file"),
])
def test_garbled_parameter_file_fails(folder, case, message):
    with pytest.raises(model.ModelError, match=message):
        model.simulate(folder, CASES / case, 64)


def test_good_parameter_file_runs(folder):
    bits = model.simulate(folder, CASES / "model_good.params", 64)
    assert len(bits) == 64
    assert bits.peak_v1 > 0 and bits.peak_v2 > 0
    assert isinstance(bits.mean(), float)
    assert set(np.unique(bits)) <= {0, 1}


def test_missing_trim_entry_fails(folder, tmp_path):
    path = tmp_path / "run.params"
    model.write_parameters(path, model.Parameters(), clocks=64)
    lines = [line for line in path.read_text().splitlines() if line != "itrim 93 " + repr(model.nominal_trim()[93])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="code 93 is missing"):
        model.simulate(folder, path, 64)


def test_failed_build_raises(tmp_path):
    with pytest.raises(model.ModelError, match="missing model sources"):
        model.build(tmp_path / "a", sources=[tmp_path / "none.sv"])
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial x = ; endmodule\n")
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.build(tmp_path / "b", sources=[broken])


def test_written_file_refuses_bad_settings(tmp_path):
    with pytest.raises(ValueError, match="unknown run settings"):
        model.write_parameters(tmp_path / "a.params", model.Parameters(), clock=64)
    with pytest.raises(ValueError, match="itrim has 127"):
        model.write_parameters(tmp_path / "b.params", model.Parameters(itrim=[0.0] * 127))
    with pytest.raises(ValueError, match="finite"):
        model.write_parameters(tmp_path / "c.params", model.Parameters(gm1=float("nan")))


@pytest.mark.parametrize("text", ["0101\n", "010110\n", "01x01\n", "01201\n", "0 1 0 1 2", ""])
def test_bad_bits_file_fails(tmp_path, text):
    path = tmp_path / "run.bits"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_bits(path, 5)


def test_bits_file_reads(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("01101\n")
    assert list(model.read_bits(path, 5)) == [0, 1, 1, 0, 1]
    with pytest.raises(model.ModelError):
        model.read_bits(tmp_path / "missing.bits", 5)


def test_log_checks():
    log = "peak_v1 = 1.5e-01\npeak_v2 = 9.0e-02\ncount_start = 1.15e-05\n"
    assert model.check_log(log) == {"peak_v1": 0.15, "peak_v2": 0.09, "count_start": 1.15e-5}
    with pytest.raises(model.ModelError, match="count_start"):
        model.check_log("peak_v1 = 1.5e-01\npeak_v2 = 9.0e-02\n")
    with pytest.raises(model.ModelError, match="peak_v2"):
        model.check_log("peak_v1 = 1.5e-01\n")
    with pytest.raises(model.ModelError, match="reported"):
        model.check_log("ERROR: pbx_model.sv:12: something\n" + log)
    for garbled in ("peak_v1 = 0.1x\n", "peak_v1 = nan\n", "peak_v1 = -0.1\n"):
        with pytest.raises(model.ModelError, match="peak_v1"):
            model.check_log(garbled + "peak_v2 = 9.0e-02\ncount_start = 1.15e-05\n")


def test_parameters_read_back(tmp_path):
    params = model.Parameters(gm1=1.2e-3, itrim=[1e-9 * code for code in range(128)])
    model.write_parameters(tmp_path / "params.txt", params)
    assert model.read_parameters(tmp_path / "params.txt") == params


@pytest.mark.parametrize("change", [lambda text: text.replace("gm1 ", "gm_one "),
                                    lambda text: text.replace("itrim 5 ", "itrim five "),
                                    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("itrim 127 ")),
                                    lambda text: text + "dr 3.0\n"])
def test_garbled_parameters_fail(tmp_path, change):
    model.write_parameters(tmp_path / "params.txt", model.Parameters())
    (tmp_path / "params.txt").write_text(change((tmp_path / "params.txt").read_text()))
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "params.txt")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "missing.txt")


def density_per_ohm(params):
    return params.bridge_current_per_ohm() / (params.idac_0 - params.idac_1)


@pytest.mark.parametrize("ohm", [2.5, -2.5])
def test_residual_reads_as_an_arm_change(folder, ohm):
    settings = dict(clocks=8192, circuit_noise=False)
    residual = density(folder, model.Parameters(residual_ohm=ohm), **settings)
    bridge = density(folder, dr_ohm=ohm, **settings)
    assert residual == pytest.approx(bridge, abs=1e-3)
    assert residual - 0.5 == pytest.approx(ohm * density_per_ohm(model.Parameters()), abs=1e-3)


def test_residual_is_not_chopped(folder):
    # a chopped offset would cancel at 50% duty and leave the density at 0.5
    assert density(folder, model.Parameters(residual_ohm=4.0), clocks=8192, circuit_noise=False) > 0.58


def test_slow_ripple_is_ratiometric(folder):
    settings = dict(clocks=8192, dr_ohm=3.0, circuit_noise=False)
    assert density(folder, ripple_v=0.05, ripple_hz=1e3, **settings) == pytest.approx(density(folder, **settings), abs=1e-3)


def test_ripple_scales_the_supply_currents_only(folder):
    # The supply held 10% high by a ripple far slower than the run raises the bridge and DAC
    # currents alike but not the residual offset, which then reads 1/1.1 of its size.
    params = model.Parameters(residual_ohm=4.0)
    settings = dict(clocks=8192, circuit_noise=False)
    high = density(folder, params, ripple_v=0.18, ripple_hz=1e-3, ripple_origin=-250.0, **settings)
    shift = high - density(folder, params, **settings)
    assert shift == pytest.approx(4.0 * density_per_ohm(params) * (1 / 1.1 - 1), abs=1.5e-3)


def test_ripple_converged_with_steps(folder):
    # The ripple's share is integrated exactly, so twice the steps give the same in-band noise,
    # which the ripple raises well above its own level. The folded noise scatters by about 1 dB
    # between runs of 2^17 clocks that differ only numerically.
    settings = dict(tone_ohm=3.8, tone_hz=503.0, circuit_noise=False, settle_clocks=256)

    def sndr(**extra):
        bits = model.run(model.Parameters(), folder, 1 << 17, **settings, **extra)
        return spectrum.sndr_db(spectrum.bipolar(bits), 1e6, 1e3, 503.0)

    coarse = sndr(ripple_v=20e-3, ripple_hz=1221.1e3)
    fine = sndr(ripple_v=20e-3, ripple_hz=1221.1e3, steps_per_clock=2 * model.STEPS_PER_CLOCK)
    assert coarse == pytest.approx(fine, abs=1.5)
    assert sndr() > coarse + 10


def test_reference_filters_the_dac_ripple(folder):
    # A reference whose pole leaves half of a 20 mV ripple in the DAC current folds as much noise
    # as 10 mV on an unfiltered reference, and 6 dB less than 20 mV.
    settings = dict(tone_ohm=3.8, tone_hz=503.0, circuit_noise=False, settle_clocks=256, ripple_hz=1221.1e3)
    pole = np.sqrt(3) / (2 * np.pi * 1221.1e3)

    def sndr(params, ripple_v):
        bits = model.run(params, folder, 1 << 17, ripple_v=ripple_v, **settings)
        return spectrum.sndr_db(spectrum.bipolar(bits), 1e6, 1e3, 503.0)

    filtered = sndr(model.Parameters(reference_pole_tau=pole), 20e-3)
    assert filtered == pytest.approx(sndr(model.Parameters(), 10e-3), abs=1.5)
    assert filtered > sndr(model.Parameters(), 20e-3) + 4


def test_reference_zero_passes_the_ripple(folder):
    # A zero at the pole cancels it, so the DAC follows the supply again.
    settings = dict(tone_ohm=3.8, tone_hz=503.0, circuit_noise=False, settle_clocks=256, ripple_hz=1221.1e3,
                    ripple_v=20e-3)

    def bits(params):
        return model.run(params, folder, 1 << 14, **settings)

    plain = bits(model.Parameters())
    cancelled = bits(model.Parameters(reference_pole_tau=1e-6, reference_zero_tau=1e-6))
    filtered = bits(model.Parameters(reference_pole_tau=1e-6))
    assert np.array_equal(plain, cancelled)
    assert not np.array_equal(plain, filtered)


def test_reference_table_replaces_the_pole_for_the_ripple(folder):
    # A flat table passes the ripple whole, as a cancelled pole does, whatever the pole says.
    settings = dict(tone_ohm=3.8, tone_hz=503.0, circuit_noise=False, settle_clocks=256, ripple_hz=1221.1e3,
                    ripple_v=20e-3)

    def bits(params):
        return model.run(params, folder, 1 << 14, **settings)

    flat = ((1e3, 1.0, 0.0), (1e7, 1.0, 0.0))
    plain = bits(model.Parameters())
    assert np.array_equal(plain, bits(model.Parameters(reference_pole_tau=1e-6, reference_table=flat)))
    assert not np.array_equal(plain, bits(model.Parameters(reference_pole_tau=1e-6)))


def pole_zero_table(pole, zero, points=81):
    frequency = np.logspace(2, 7, points)
    response = (1 + 2j * np.pi * frequency * zero) / (1 + 2j * np.pi * frequency * pole)
    return tuple(zip(frequency, response.real, response.imag))


@pytest.mark.parametrize("hz", [3.3e3, 21e3, 250e3, 2.9e6])
def test_reference_at_interpolates_the_table(hz):
    table = model.Parameters(reference_table=pole_zero_table(7.6e-6, 1e-7))
    exact = model.Parameters(reference_pole_tau=7.6e-6, reference_zero_tau=1e-7)
    gain, phase = table.reference_at(hz)
    assert gain == pytest.approx(exact.reference_at(hz)[0], rel=5e-3)
    assert phase == pytest.approx(exact.reference_at(hz)[1], abs=5e-3)
    # the pole lags, so the phase is negative
    assert phase < 0


def test_reference_at_known_answer_without_a_table():
    # at the pole's own frequency the gain is 1/sqrt(2) and the phase -45 degrees
    gain, phase = model.Parameters(reference_pole_tau=1e-6).reference_at(1 / (2 * np.pi * 1e-6))
    assert gain == pytest.approx(2 ** -0.5)
    assert phase == pytest.approx(-np.pi / 4)


def test_reference_at_refuses_frequencies_outside_or_a_bad_table():
    table = model.Parameters(reference_table=pole_zero_table(7.6e-6, 1e-7))
    with pytest.raises(model.ModelError, match="spans"):
        table.reference_at(20e6)
    with pytest.raises(model.ModelError, match="spans"):
        table.reference_at(50.0)
    backwards = model.Parameters(reference_table=tuple(reversed(pole_zero_table(7.6e-6, 1e-7))))
    with pytest.raises(model.ModelError, match="rising"):
        backwards.reference_at(1e3)


@pytest.mark.parametrize("dr", [3.0, -3.0])
def test_reference_droop_lowers_the_dac_current(folder, dr):
    # Each DAC edge takes k from the DAC current, and it recovers with the pole's time constant,
    # so t edges a clock lower the mean DAC current by k t tau/T and raise the gain by its inverse.
    params = model.Parameters(reference_pole_tau=5e-6, reference_droop=0.03)
    bits = model.run(params, folder, 8192, dr_ohm=dr, circuit_noise=False)
    edges = np.mean(bits[1:] != bits[:-1])
    droop = 0.03 * edges * 5e-6 / 1e-6
    assert bits.mean() == pytest.approx(0.5 + dr * density_per_ohm(params) / (1 - droop), abs=1.5e-3)
    assert abs(bits.mean() - 0.5) > abs(dr) * density_per_ohm(params) + 0.004


@pytest.mark.parametrize("settings", [dict(reference_pole_tau=-1e-6), dict(reference_droop=0.01),
                                      dict(reference_zero_tau=1e-7), dict(reference_pole_tau=1e-6, reference_droop=1.0)])
def test_reference_settings_refused(folder, settings):
    with pytest.raises(model.ModelError):
        model.run(model.Parameters(**settings), folder, 64)


def test_step_and_trace(folder):
    bits = model.run(model.Parameters(), folder, 2000, dr_ohm=6.0, step_ohm=-12.0, step_clock=1000,
                     circuit_noise=False, trace=True)
    assert bits[:1000].mean() == pytest.approx(0.5 + 6 / 40, abs=0.005)
    assert bits[1002:].mean() == pytest.approx(0.5 - 6 / 40, abs=0.005)
    assert bits.trace.shape == (1998, 2)
    assert bits.trace.max(axis=0) == pytest.approx([bits.peak_v1, bits.peak_v2])
    assert bits.count_start > 0


@pytest.mark.parametrize("rows", [["0.1 0.2"] * 3, ["0.1 0.2"] * 4 + ["0.1"], ["0.1 0.2"] * 3 + ["0.1 -0.2"],
                                  ["0.1 0.2"] * 3 + ["0.1 x"]])
def test_bad_trace_fails(tmp_path, rows):
    path = tmp_path / "run.trace"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path, 6)
