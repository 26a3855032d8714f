import re
from pathlib import Path

import pytest

from panbrix.coupling import AGGRESSORS, PAIRS, CouplingError, main, score, table, worst

ROOT = Path(__file__).resolve().parent.parent
CASE_PATH = ROOT / "tests" / "cases" / "coupling.spice"
CASE = CASE_PATH.read_text()
FF = 1e-15


def row(rows, aggressor, first):
    return next(r for r in rows if r[0] == aggressor and r[1] == first)


def swap(text, a, b):
    return re.sub(rf"\b({a}|{b})\b", lambda match: b if match.group(1) == a else a, text)


def test_known_couplings_and_scores():
    rows = table(CASE)
    assert len(rows) == len(AGGRESSORS) * len(PAIRS)
    _, _, a, _, b, ratio = row(rows, "chb", "g1")
    assert a == pytest.approx(20.5 * FF)
    assert b == pytest.approx(3.9 * FF)
    assert ratio == pytest.approx(16.6 / 2.05)
    assert row(rows, "cha", "g1")[5] == pytest.approx(0.2)
    assert row(rows, "IB", "INP")[2:5:2] == pytest.approx((0.05 * FF, 7.4 * FF))
    assert row(rows, "CHOP", "f1")[5] == pytest.approx(2.5)
    assert row(rows, "CHOP", "g1")[5] == 0


def test_floor_of_one_femtofarad():
    assert score(0.5 * FF, 0.0) == pytest.approx(0.5)
    assert score(0.0, 0.5 * FF) == pytest.approx(0.5)
    assert score(30 * FF, 27 * FF) == pytest.approx(1.0)
    assert score(3 * FF, 6 * FF) == pytest.approx(3 / 1)
    assert score(40 * FF, 20 * FF) == pytest.approx(20 / 4)


def test_parallel_capacitors_add_and_continuation_lines_join():
    _, _, a, _, b, ratio = row(table(CASE), "nb", "o1")
    assert a == pytest.approx(20 * FF)
    assert b == pytest.approx(0.3 * FF)
    assert ratio == pytest.approx(19.7 / 2.0)


def test_suffixed_values():
    _, _, a, _, b, _ = row(table(CASE), "pbf", "o1")
    assert (a, b) == pytest.approx((0.28 * FF, 20.6 * FF))


def test_worst_in_both_orders():
    rows = table(CASE)
    assert worst(rows)[:2] == ("pbf", "o1")
    assert worst(rows[::-1])[:2] == ("pbf", "o1")
    swapped = table(swap(CASE, "o1", "o2"))
    assert row(swapped, "pbf", "o1")[2:5:2] == pytest.approx((20.6 * FF, 0.28 * FF))
    assert worst(swapped)[5] == pytest.approx(worst(rows)[5])
    assert worst(rows)[5] == pytest.approx(20.32 / 2.06)


def test_pieces_of_a_net_count_as_the_net():
    text = CASE.replace("Cw0 cha g1", "Cw0 cha g1__3")
    assert row(table(text), "cha", "g1")[2] == pytest.approx(3.0 * FF)


def test_printed_figure(capsys):
    assert main(["coupling.py", str(CASE_PATH)]) == 0
    out = capsys.readouterr().out
    assert "worst: pbf on o1 and o2" in out
    assert re.search(r"^coupling_asymmetry = 9\.8641$", out, re.M)


def test_missing_net_fails():
    with pytest.raises(CouplingError, match="pbf"):
        table(re.sub(r"\bpbf\b", "pbx", CASE))


def test_schematic_without_capacitors_fails():
    with pytest.raises(CouplingError, match="no capacitor"):
        table((ROOT / "cells" / "pbx_ota1.spice").read_text())


def test_garbled_value_fails():
    with pytest.raises(CouplingError, match="Cw4"):
        table(CASE.replace("2.05e-14", "2.05x-14"))
    with pytest.raises(CouplingError, match="Cw4"):
        table(CASE.replace("Cw4 chb g1 2.05e-14", "Cw4 chb g1"))


def test_missing_or_cut_off_subcircuit_fails():
    with pytest.raises(CouplingError):
        table(CASE, "nokit_ota")
    with pytest.raises(CouplingError):
        table(CASE.split(".ends")[0])


def test_missing_file_prints_no_figure(tmp_path, capsys):
    assert main(["coupling.py", str(tmp_path / "none.spice")]) == 1
    assert "coupling_asymmetry" not in capsys.readouterr().out


def test_no_netlist_at_all(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["coupling.py"]) == 2
    assert "coupling_asymmetry" not in capsys.readouterr().out
