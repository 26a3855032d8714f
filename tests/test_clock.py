from pathlib import Path

import pytest

from panbrix import clock

DECK = Path(__file__).resolve().parent.parent / "benches" / "density.spice"


def test_corners_known_answer():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=2, rise_hold=(0.6, 0), fall_hold=(0.85, 0))
    assert points == [(0, 0), (100, 0), (100.5, 1), (600, 1), (600.5, 0),
                      (1100, 0), (1100.5, 1), (1600, 1), (1600.5, 0)]


def test_held_corners_after_each_edge():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=1, rise_hold=(0.4, 2), fall_hold=(0.85, 1))
    assert points == [(0, 0), (100, 0), (100.5, 1), (100.9, 1), (101.3, 1),
                      (600, 1), (600.5, 0), (601.35, 0)]
    # the rising and falling holds are not swapped
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=1, rise_hold=(0.85, 1), fall_hold=(0.4, 2))
    assert points == [(0, 0), (100, 0), (100.5, 1), (101.35, 1),
                      (600, 1), (600.5, 0), (600.9, 0), (601.3, 0)]


def test_held_corners_cover_the_edge_window():
    # the measurement checks the steps for 2 ns after the clock's mid-level crossing
    for spacing, count in ((clock.RISE_HOLD_NS, clock.RISE_HOLD_POINTS), (clock.FALL_HOLD_NS, clock.FALL_HOLD_POINTS)):
        assert clock.EDGE_NS + spacing * count >= clock.EDGE_NS / 2 + 2 - 0.1
        # the longest step between corners, 0.55 of their spacing, stays under the 0.5 ns limit
        assert 0.55 * spacing < 0.5


def test_held_corners_past_a_quarter_period_fail():
    with pytest.raises(clock.ClockError):
        clock.corners(start_ns=100, period_ns=10, edge_ns=0.5, periods=1, rise_hold=(0.4, 5))
    with pytest.raises(clock.ClockError):
        clock.corners(start_ns=100, period_ns=10, edge_ns=0.5, periods=1, fall_hold=(0.4, 5))
    with pytest.raises(clock.ClockError):
        clock.corners(fall_hold=(0, 2))


def test_times_keep_their_half_nanosecond():
    lines = clock.source_lines(clock.corners())
    text = " ".join(lines)
    assert "278502.2n 0)" in text
    assert "11000.5n {vdd} 11001.1n {vdd}" in text
    assert "11501.35n 0 11502.2n 0 12000n 0" in text
    assert lines[0] == clock.BEGIN and lines[-1] == clock.END


def test_clock_covers_the_run():
    points = clock.corners()
    assert len(points) == 1 + (4 + clock.RISE_HOLD_POINTS + clock.FALL_HOLD_POINTS) * clock.PERIODS
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the transient stops at 278 us, after the last rising edge the count needs (276 us)
    assert times[-1] > 278000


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
