from pathlib import Path

import pytest

from panbrix import clock

DECK = Path(__file__).resolve().parent.parent / "benches" / "density.spice"


def test_corners_known_answer():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=2, rise_holds=(), fall_holds=())
    assert points == [(0, 0), (100, 0), (100.5, 1), (600, 1), (600.5, 0),
                      (1100, 0), (1100.5, 1), (1600, 1), (1600.5, 0)]


def test_held_corners_after_each_edge():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=1, rise_holds=(0.4, 0.8), fall_holds=(0.85,))
    assert points == [(0, 0), (100, 0), (100.5, 1), (100.9, 1), (101.3, 1),
                      (600, 1), (600.5, 0), (601.35, 0)]
    # the rising and falling holds are not swapped
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=1, rise_holds=(0.85,), fall_holds=(0.4, 0.8))
    assert points == [(0, 0), (100, 0), (100.5, 1), (101.35, 1),
                      (600, 1), (600.5, 0), (600.9, 0), (601.3, 0)]


def test_held_corners_cover_the_edge_window():
    # the measurement checks the steps for 2 ns after the clock's mid-level crossing, and a step
    # between corners h apart (the ramp's end among them) can reach 0.55 h
    for holds in (clock.HOLDS_NS, clock.XSPICE_RISE_HOLDS_NS, clock.XSPICE_FALL_HOLDS_NS):
        assert clock.EDGE_NS + holds[-1] >= clock.EDGE_NS / 2 + 2 - 0.1
        gaps = [later - earlier for earlier, later in zip((0,) + holds, holds)]
        assert 0.55 * max(gaps) < 0.5
    assert max(later - earlier for earlier, later in zip((0,) + clock.XSPICE_RISE_HOLDS_NS, clock.XSPICE_RISE_HOLDS_NS)) <= 0.5


def test_held_corners_past_a_quarter_period_fail():
    with pytest.raises(clock.ClockError):
        clock.corners(start_ns=100, period_ns=10, edge_ns=0.5, periods=1, rise_holds=(0.4, 0.8, 1.2, 1.6, 2.0))
    with pytest.raises(clock.ClockError):
        clock.corners(start_ns=100, period_ns=10, edge_ns=0.5, periods=1, fall_holds=(0.4, 0.8, 1.2, 1.6, 2.0))


def test_held_corners_out_of_order_fail():
    for holds in ((0.8, 0.4), (0.4, 0.4), (0, 0.4), (-0.4,)):
        with pytest.raises(clock.ClockError):
            clock.corners(rise_holds=holds)
        with pytest.raises(clock.ClockError):
            clock.corners(fall_holds=holds)


def test_times_keep_their_half_nanosecond():
    lines = clock.source_lines(clock.corners())
    text = " ".join(lines)
    assert "278502.5n 0)" in text
    assert "11000.5n {vdd} 11000.9n {vdd}" in text
    assert "11502.5n 0 12000n 0" in text
    assert lines[0] == clock.BEGIN and lines[-1] == clock.END


def test_clock_covers_the_run():
    points = clock.corners()
    assert len(points) == 1 + 2 * (2 + len(clock.HOLDS_NS)) * clock.PERIODS
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the transient stops at 278 us, after the last rising edge the count needs (276 us)
    assert times[-1] > 278000


def test_density_block_picks_the_corners_by_logic_view():
    block = clock.density_block()
    assert block[0] == clock.BEGIN and block[-1] == clock.END
    assert block[1] == ".if (1==transistor_logic)" and block.count(".else") == 1 and block[-2] == ".endif"
    middle = block.index(".else")
    transistor, xspice = (" ".join(line.removeprefix("+ ") for line in lines) for lines in (block[2:middle], block[middle + 1:-2]))
    assert "11000.5n {vdd} 11000.9n {vdd} 11001.3n {vdd}" in transistor
    assert "11500.5n 0 11500.9n 0 11501.3n 0" in transistor
    assert "11000.5n {vdd} 11001n {vdd} 11001.4n {vdd} 11001.8n {vdd} 11002.3n {vdd} 11500n {vdd}" in xspice
    assert "11500.5n 0 11501.35n 0 11502.2n 0 12000n 0" in xspice
    assert transistor.startswith("Vclk clk_src 0 pwl(") and xspice.startswith("Vclk clk_src 0 pwl(")


def test_committed_deck_holds_the_generated_clock():
    deck = DECK.read_text()
    assert clock.with_clock(deck) == deck


def test_deck_without_markers_fails():
    deck = DECK.read_text()
    with pytest.raises(clock.ClockError):
        clock.with_clock(deck.replace(clock.END, ""))
    with pytest.raises(clock.ClockError):
        clock.with_clock(deck + "\n" + clock.BEGIN)


def test_impossible_clock_fails():
    with pytest.raises(clock.ClockError):
        clock.corners(edge_ns=300)
    with pytest.raises(clock.ClockError):
        clock.corners(periods=0)
