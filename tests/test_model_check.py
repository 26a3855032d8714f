import pytest

from panbrix import model_bench, model_check, runs


def test_case_settings_read_the_arm_change_and_ripple():
    settings = model_check.case_settings({"SIGNOFF_DR": "16", "SIGNOFF_RIPPLE_MV": "10", "SIGNOFF_RIPPLE_HZ": "200.2e3"})
    assert settings == (16.0, 10.0, 200.2e3)


def test_case_settings_default_to_no_ripple_at_the_bench_frequency():
    assert model_check.case_settings({"SIGNOFF_DR": "-3"}) == (-3.0, 0.0, model_bench.RIPPLE_HZ)


@pytest.mark.parametrize("environ", [
    {},
    {"SIGNOFF_DR": "sixteen"},
    {"SIGNOFF_DR": "16", "SIGNOFF_RIPPLE_MV": "-10"},
    {"SIGNOFF_DR": "16", "SIGNOFF_RIPPLE_HZ": "0"},
])
def test_missing_or_garbled_settings_fail(environ):
    with pytest.raises(runs.RunError):
        model_check.case_settings(environ)


def test_macro_deck_sets_the_ripple_with_the_case():
    text = runs.macro_deck("/h.spice", "/n.spice", 3.0, 64, ripple_mv=10.0, ripple_hz=200200.0)
    tail = text[text.rindex(".endc"):]
    assert ".param dr=3.0 code=64 ripple_mv=10.0 ripple_hz=200200.0" in tail
