from pathlib import Path

import pytest

from panbrix import clock

DECK = Path(__file__).resolve().parent.parent / "benches" / "density.spice"


def test_corners_known_answer():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=2, hold_points=0)
    assert points == [(0, 0), (100, 0), (100.5, 1), (600, 1), (600.5, 0),
                      (1100, 0), (1100.5, 1), (1600, 1), (1600.5, 0)]


def test_held_corners_after_each_edge():
    points = clock.corners(start_ns=100, period_ns=1000, edge_ns=0.5, periods=1, hold_ns=0.4, hold_points=2)
    assert points == [(0, 0), (100, 0), (100.5, 1), (100.9, 1), (101.3, 1),
                      (600, 1), (600.5, 0), (600.9, 0), (601.3, 0)]


def test_held_corners_past_a_quarter_period_fail():
    with pytest.raises(clock.ClockError):
        clock.corners(start_ns=100, period_ns=10, edge_ns=0.5, periods=1, hold_ns=0.4, hold_points=5)


def test_times_keep_their_half_nanosecond():
    lines = clock.source_lines(clock.corners())
    text = " ".join(lines)
    assert "278502.5n 0)" in text
    assert "11000.5n {vdd} 11000.9n {vdd}" in text
    assert "11502.5n 0 12000n 0" in text
    assert lines[0] == clock.BEGIN and lines[-1] == clock.END


def test_clock_covers_the_run():
    points = clock.corners()
    assert len(points) == 1 + 2 * (2 + clock.HOLD_POINTS) * clock.PERIODS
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
