from panbrix import trim_bench, trim_check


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


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_check.main() == 2


def test_workers_share_the_cores_among_four_corners():
    assert trim_bench.workers(5, cores=8) == 2
    assert trim_bench.workers(5, cores=32) == 5
    assert trim_bench.workers(5, cores=2) == 1
    assert trim_bench.workers(3, cores=16) == 3
