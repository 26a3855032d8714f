import pytest

from panbrix import blocks, model, trim_bench


def test_offset_of_a_known_density():
    params = model.Parameters()
    # nominal: full scale 11.8 uA, 2 vdd/R^2 per Ohm, so one Ohm is 0.02494 of density
    per_ohm = trim_bench.density_per_ohm(params)
    assert per_ohm == pytest.approx(2 * 1.8 / 3500**2 / 11.8e-6)
    assert trim_bench.offset_ohm(0.5 + 2 * per_ohm, params) == pytest.approx(2.0)
    assert trim_bench.offset_ohm(0.5 - 2 * per_ohm, params) == pytest.approx(-2.0)


def test_wrong_dac_sign_fails():
    params = model.Parameters(idac_1=5.9e-6, idac_0=-5.9e-6)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.density_per_ohm(params)


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.15], [0.15, -0.2, 0.1], [-0.2, 0.15, 0.1]])
def test_worst_keeps_sign(values):
    assert trim_bench.worst(values) == -0.2


def test_worst_of_nothing_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.worst([])


def test_case_names():
    assert [trim_bench.case_name(offset) for offset in trim_bench.OFFSETS_OHM] == ["m12", "m7p5", "p0", "p7p5", "p12"]


def test_search_on_the_model(tmp_path):
    # +5.3 Ohm needs code 64 - 21 = 43 with the nominal trim table
    params = model.Parameters()
    cases = trim_bench.search_all(params, 27.0, tmp_path, at_once=1, offsets=(5.3,))
    assert cases[0]["code"] == 43
    assert abs(cases[0]["residual"]) < 0.15
    assert cases[0]["before"] == pytest.approx(5.3, abs=0.1)


def test_dac_mismatch_is_trimmed_out(tmp_path):
    # a DAC that pushes 2% of full scale more into BRP reads as a positive offset
    skew = 0.02 * 5.9e-6
    params = model.Parameters(idac_1=-5.9e-6 + skew, idac_0=5.9e-6 + skew)
    cases = trim_bench.search_all(params, 27.0, tmp_path, at_once=1, offsets=(0.0,))
    assert cases[0]["code"] < 64
    assert cases[0]["before"] > 0.3
    assert abs(cases[0]["residual"]) < 0.15


def test_corner_parameters_take_the_corner_supply(monkeypatch, tmp_path):
    measured = {name: value for name, value in vars(model.Parameters()).items() if name != "vdd"}
    monkeypatch.setattr(blocks, "simulate", lambda *args: dict(measured))
    params = blocks.corner_parameters(tmp_path, "header", "netlist", 1.7)
    assert params.vdd == 1.7
    assert params.vos1 == pytest.approx(2e-3)
