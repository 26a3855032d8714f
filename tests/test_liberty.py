from pathlib import Path

import pytest

from panbrix.liberty import LibertyError, parse, read

ROOT = Path(__file__).resolve().parent.parent
EXCERPT = (ROOT / "tests" / "cases" / "liberty_excerpt.lib").read_text()
NS, FF = 1e-9, 1e-15


def arc(library, cell, pin, related, kind=None):
    found = [timing for timing in library.arcs(cell, pin) if timing.attributes["related_pin"] == related
             and (kind is None or timing.attributes["timing_type"] == kind)]
    assert len(found) == 1
    return found[0]


def test_units_and_thresholds():
    library = read(EXCERPT)
    assert library.time == pytest.approx(1e-9)
    assert library.capacitance == pytest.approx(1e-12)
    assert (library.slew_low, library.slew_high) == (pytest.approx(0.2), pytest.approx(0.8))


def test_pin_capacitance_and_function():
    library = read(EXCERPT)
    assert library.capacitance_of("ex__and2_1", "A") == pytest.approx(1.5 * FF)
    assert library.capacitance_of("ex__dfrtp_1", "RESET_B") == pytest.approx(3.5 * FF)
    assert library.pin("ex__and2_1", "X").attributes["function"] == "(A&B)"
    flop = library.cell("ex__dfrtp_1").children("ff")[0]
    assert flop.attributes == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}


def test_table_corners_middle_and_extrapolation():
    library = read(EXCERPT)
    rise = library.table(arc(library, "ex__and2_1", "X", "A"), "cell_rise")
    assert rise.lookup(0.01 * NS, 1 * FF) == pytest.approx(0.15 * NS)
    assert rise.lookup(0.5 * NS, 11 * FF) == pytest.approx(0.45 * NS)
    assert rise.lookup(0.255 * NS, 6 * FF) == pytest.approx(0.30 * NS)
    # outside the loads, along the last segment
    assert rise.lookup(0.01 * NS, 21 * FF) == pytest.approx(0.35 * NS)
    fall = library.table(arc(library, "ex__and2_1", "X", "A"), "fall_transition")
    assert fall.lookup(0.3 * NS, 6 * FF) == pytest.approx(0.07 * NS)


def test_table_without_indices_takes_the_template():
    library = read(EXCERPT)
    clock = library.table(arc(library, "ex__dfrtp_1", "Q", "CLK", "rising_edge"), "cell_rise")
    assert clock.transitions == [pytest.approx(1 * NS), pytest.approx(2 * NS)]
    assert clock.loads == [pytest.approx(1e-12), pytest.approx(2e-12)]
    assert clock.lookup(1.5 * NS, 1.5e-12) == pytest.approx(0.43 * NS)
    clear = library.table(arc(library, "ex__dfrtp_1", "Q", "RESET_B", "clear"), "cell_fall")
    assert clear.lookup(1 * NS, 1e-12) == pytest.approx(0.2 * NS)


def test_missing_cell_and_table_fail():
    library = read(EXCERPT)
    with pytest.raises(LibertyError):
        library.cell("ex__nand2_1")
    with pytest.raises(LibertyError):
        library.table(arc(library, "ex__dfrtp_1", "Q", "RESET_B"), "cell_rise")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace('values("0.1000000000, 0.2000000000", \\', 'values("0.1000000000", \\', 1),
    lambda text: text.replace('"0.3000000000, 0.4000000000");', '"0.3000000000, 0.4x00000000");', 1),
    lambda text: text.replace('index_2("0.0010000000, 0.0110000000");', 'index_2("0.0110000000, 0.0010000000");', 1),
])
def test_garbled_table_fails(garble):
    library = read(garble(EXCERPT))
    with pytest.raises(LibertyError):
        for name in ("cell_fall", "cell_rise"):
            library.table(arc(library, "ex__and2_1", "X", "A"), name)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1 furlong";'),
    lambda text: text.replace('time_unit : "1ns";', 'time_unit "1ns";'),
    lambda text: text.replace("slew_upper_threshold_pct_fall :  80.00000000;", "slew_upper_threshold_pct_fall :  70.00000000;"),
    lambda text: text.replace('capacitive_load_unit(1.0000000000, "pf");', ""),
    lambda text: text.replace("library (", "libary (", 1),
])
def test_garbled_header_fails(garble):
    with pytest.raises(LibertyError):
        read(garble(EXCERPT))


@pytest.mark.parametrize("garble", [
    lambda text: text.rsplit("}", 1)[0],
    lambda text: text + "}\n",
    lambda text: text.replace('area : 6.25;', 'area : 6.25'),
    lambda text: text.replace('direction : "input";', 'direction : ;', 1),
    lambda text: text.replace('related_pin : "A";', 'related_pin : "A;'),
])
def test_garbled_syntax_fails(garble):
    with pytest.raises(LibertyError):
        parse(garble(EXCERPT))


def test_cell_not_closed_fails():
    library = read(EXCERPT.replace("        pin (\"RESET_B\") {", "        pin (\"RESET_B\") {{"))
    with pytest.raises(LibertyError):
        library.cell("ex__dfrtp_1")
