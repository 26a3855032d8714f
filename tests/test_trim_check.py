import numpy as np
import pytest

from panbrix import trim_check


def ideal_currents(vdd, arm=3500.0):
    """Feedback DAC of R^2/40 and trim ladders of R^2/32 per side, ideal."""
    dac_resistor = arm**2 / 40
    ladder = arm**2 / 32
    dac = np.array([vdd / dac_resistor, -vdd / dac_resistor])
    codes = np.arange(128)
    trim_current = vdd * (codes - 64) / 64 / ladder
    return dac, trim_current


def test_bridge_current_known_answer():
    assert trim_check.bridge_current(1.8, 1.0) == pytest.approx(293.9e-9, rel=1e-3)
    assert trim_check.bridge_current(1.8, -1.0) == pytest.approx(-293.9e-9, rel=1e-3)


@pytest.mark.parametrize("vdd", [1.7, 1.9])
def test_codes_on_ideal_currents(vdd):
    dac, trim_current = ideal_currents(vdd)
    results = trim_check.find_codes(vdd, dac, trim_current)
    codes = {offset: code for offset, code, _ in results}
    assert codes == {-12.0: 112, -7.5: 94, 0.0: 64, 7.5: 34, 12.0: 16}
    for _, _, residual in results:
        assert abs(residual) <= 0.13


def test_dac_sign_is_checked():
    dac, trim_current = ideal_currents(1.8)
    with pytest.raises(trim_check.CheckError):
        trim_check.find_codes(1.8, dac[::-1], trim_current)


def test_dac_mismatch_is_trimmed_out():
    dac, trim_current = ideal_currents(1.8)
    skewed = dac + 0.02 * dac[0]
    results = trim_check.find_codes(1.8, skewed, trim_current)
    assert dict((offset, code) for offset, code, _ in results)[0.0] < 64


def test_macro_deck_sets_case_last(tmp_path):
    text = trim_check.macro_deck("/h.spice", "/n.spice", -7.5, 94)
    assert text.index(".include /h.spice") < text.index("pbx_top")
    tail = text[text.rindex(".endc"):]
    assert ".param dr=-7.5 code=94" in tail
    assert text.rstrip().endswith(".end")


def test_macro_deck_looks_up_fingers_in_its_own_netlist():
    text = trim_check.macro_deck("/h.spice", "/n.spice", 0.0, 64)
    assert "fingers.py /n.spice pbx_ota1 g1 d1" in text
    assert "cells.spice" not in text


def test_case_names():
    assert [trim_check.case_name(offset) for offset in trim_check.OFFSETS_OHM] == ["m12", "m7p5", "p0", "p7p5", "p12"]


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_check.main() == 2


def test_workers_share_the_cores_among_four_corners():
    assert trim_check.workers(5, cores=8) == 2
    assert trim_check.workers(5, cores=32) == 5
    assert trim_check.workers(5, cores=2) == 1
    assert trim_check.workers(3, cores=16) == 3
