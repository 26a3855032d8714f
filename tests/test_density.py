import re

import numpy as np
import pytest

from panbrix import density
from panbrix.waveform import WaveformError, crossings, peak_abs, read_wrdata

PERIOD = 1e-6
VDD = 1.8


def synthetic(bits, dr=0.0, release=5.5e-6, swing1=0.1, swing2=0.05, step=10e-9, edge_step=0.1e-9):
    """A clean run: clock, reset release, and bs updated at each falling edge.

    The time points crowd around every clock edge, as ngspice's do.
    """
    clocks = int(release / PERIOD) + len(bits) + 3
    time = np.arange(0, clocks * PERIOD, step)
    edges = np.arange(0, clocks * PERIOD, PERIOD / 2)
    crowd = (edges[:, None] + np.arange(-1e-9, 3e-9, edge_step)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([time, crowd[crowd > 0]]), 15))
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    int_rst = np.where(time < release, VDD, 0.0)
    bs = np.zeros_like(time)
    first = int(np.ceil(release / PERIOD))
    for index, bit in enumerate(bits):
        # bit index k is read at rising edge first + k, so it lands at the falling edge before
        edge = (first + index) * PERIOD - 0.5 * PERIOD + 20e-9
        bs[time >= edge] = VDD * bit
    v1 = swing1 * np.sin(2 * np.pi * time / (7 * PERIOD))
    v2 = swing2 * np.cos(2 * np.pi * time / (5 * PERIOD))
    return {
        "time": time, "clk": clk, "bs": bs, "int_rst": int_rst,
        "v1p": 0.9 + v1 / 2, "v1n": 0.9 - v1 / 2, "v2p": 0.9 + v2 / 2, "v2n": 0.9 - v2 / 2,
        "dr": np.full_like(time, dr),
    }


def test_known_density_and_error():
    pattern = [1, 1, 0, 1] * 68  # 0.75 over the counted 256 after the settling clocks
    figures = density.measure(synthetic(pattern, dr=10.0))
    assert figures["density"] == pytest.approx(0.75, abs=1e-9)
    assert figures["error"] == pytest.approx(0.0, abs=1e-9)
    figures = density.measure(synthetic(pattern, dr=-10.0))
    assert figures["error"] == pytest.approx(0.5, abs=1e-9)


def test_settling_clocks_are_skipped():
    settle = density.SETTLE_CLOCKS
    pattern = [1] * settle + [0] * 256
    assert density.measure(synthetic(pattern))["density"] == 0.0
    pattern = [0] * settle + [1] * 256
    assert density.measure(synthetic(pattern))["density"] == 1.0


def test_bits_read_at_rising_edges_not_falling():
    # bs holds each bit from one falling edge to the next, so reading at the falling
    # edge (the wrong one) would see the bit in transition and shift the pattern
    settle = density.SETTLE_CLOCKS
    pattern = ([1] * 16 + [0] * 16) * 8 + [0] * settle
    columns = synthetic(pattern)
    window, bits = density.count_window(columns)
    assert list(bits.astype(int)) == pattern[settle:settle + 256]
    level = VDD / 2
    assert np.all(np.isin(np.round(window / PERIOD, 6), np.round(crossings(columns["time"], columns["clk"], level) / PERIOD, 6)))


def test_swings_pick_largest_magnitude_in_both_orders():
    pattern = [1, 0] * 136
    first = density.measure(synthetic(pattern, swing1=0.3, swing2=0.1))
    second = density.measure(synthetic(pattern, swing1=0.1, swing2=0.3))
    assert first["int1_mv"] == pytest.approx(300, rel=0.01)
    assert first["int2_mv"] == pytest.approx(100, rel=0.01)
    assert second["int1_mv"] == pytest.approx(100, rel=0.01)
    assert second["int2_mv"] == pytest.approx(300, rel=0.01)


def cm_step(columns, start, size, tau, release=5.5e-6):
    """V2's common mode start + size before the release, relaxing to start after it."""
    time = columns["time"]
    cm = start + size * np.where(time < release, 1.0, np.exp(-(time - release) / tau))
    v2d = columns["v2p"] - columns["v2n"]
    columns["v2p"], columns["v2n"] = cm + v2d / 2, cm - v2d / 2
    return columns


def test_cm_settle_known_step_in_both_signs():
    # The clock from 5 to 6 us holds the release at 5.5 us: half a clock 200 mV off, then
    # 200 mV decaying with 0.2 us, a mean of 100 + 200 * 0.2 * (1 - exp(-2.5)) = 136.7 mV.
    expected = 100 + 200 * 0.2 * (1 - np.exp(-2.5))
    for size in (-0.2, 0.2):
        columns = cm_step(synthetic([1, 0] * 136), 0.9, size, 0.2e-6)
        assert density.measure(columns)["v2_cm_settle_mv"] == pytest.approx(expected, rel=0.01)


def test_cm_settle_of_a_settled_run_is_zero():
    assert density.measure(synthetic([1, 0] * 136))["v2_cm_settle_mv"] == pytest.approx(0, abs=1e-6)


def test_cm_settle_picks_the_larger_deviation_in_both_orders():
    # a 30 mV bump in one clock and a -50 mV one in another, in both orders
    for first, second in ((0.03, -0.05), (-0.05, 0.03)):
        columns = synthetic([1, 0] * 136)
        time = columns["time"]
        bump = first * ((time > 40e-6) & (time < 41e-6)) + second * ((time > 80e-6) & (time < 81e-6))
        columns["v2p"] = columns["v2p"] + bump
        columns["v2n"] = columns["v2n"] + bump
        assert density.measure(columns)["v2_cm_settle_mv"] == pytest.approx(50, rel=0.02)


def test_cm_settle_needs_a_clock_before_the_release():
    columns = synthetic([1, 0] * 136)
    columns["clk"] = np.where(columns["time"] < 6e-6, 0.0, columns["clk"])
    with pytest.raises(WaveformError, match="before the release"):
        density.cm_settle(columns)


def test_peak_abs_sees_negative_peak():
    time = np.linspace(0, 1, 101)
    value = np.where(time < 0.5, 0.2, -0.4)
    assert peak_abs(time, value, 0.1, 0.9) == pytest.approx(0.4)
    assert peak_abs(time, -value, 0.1, 0.9) == pytest.approx(0.4)


def test_second_reset_fails():
    columns = synthetic([1, 0] * 136)
    time = columns["time"]
    columns["int_rst"] = np.where((time > 100e-6) & (time < 102e-6), VDD, columns["int_rst"])
    with pytest.raises(WaveformError, match="leave reset 2 times"):
        density.measure(columns)


def test_bitstream_moving_at_rising_edge_fails():
    columns = synthetic([1, 0, 0, 1] * 68)
    time = columns["time"]
    # a glitch that follows the rising edge at 100 us
    glitch = (time >= 100e-6) & (time < 100.3e-6)
    columns["bs"] = np.where(glitch, VDD - columns["bs"], columns["bs"])
    with pytest.raises(WaveformError, match="away from a falling clock edge"):
        density.measure(columns)


def test_bitstream_sampled_with_the_clock_passes():
    # bs and clk both jump between the same two samples, and bs is seen first
    columns = synthetic([1, 0, 0, 1] * 68, step=10e-9)
    columns["bs"] = np.roll(columns["bs"], -1)
    assert density.measure(columns)["density"] == 0.5


def test_too_short_run_fails():
    with pytest.raises(WaveformError):
        density.measure(synthetic([1, 0] * 100))


def test_no_reset_release_fails():
    columns = synthetic([1, 0] * 136)
    columns["int_rst"] = np.full_like(columns["time"], VDD)
    with pytest.raises(WaveformError):
        density.measure(columns)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_file_round_trip_and_main(tmp_path, capsys):
    path = tmp_path / "density.dat"
    write(path, synthetic([1, 1, 0, 1] * 68, dr=10.0, step=50e-9))
    assert density.main(["density", str(path)]) == 0
    out = capsys.readouterr().out
    assert "density = 0.75" in out
    assert "error = 0" in out


def test_missing_file_fails(tmp_path):
    assert density.main(["density", str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "density.dat"
    columns = synthetic([1, 0] * 136, step=50e-9)
    del columns["bs"]
    write(path, columns)
    with pytest.raises(WaveformError):
        read_wrdata(path, density.COLUMNS)
    assert density.main(["density", str(path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "density.dat"
    write(path, synthetic([1, 0] * 136, step=50e-9))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert density.main(["density", str(path)]) == 1
    lines[40] = "1.0 2.0"
    path.write_text("\n".join(lines) + "\n")
    assert density.main(["density", str(path)]) == 1


def test_coarse_step_at_a_clock_edge_fails():
    columns = synthetic([1, 0] * 136)
    assert density.measure(columns)["density"] == 0.5
    time = columns["time"]
    for edge in (20.5e-6, 200e-6):
        # drop the points of one edge, so one step of a few ns spans it
        keep = (time < edge - 0.5e-9) | (time > edge + 1.5e-9)
        coarse = {name: values[keep] for name, values in columns.items()}
        with pytest.raises(WaveformError, match="time step at the clock edge") as caught:
            density.measure(coarse)
        where = float(re.search(r"edge at (\S+) us", str(caught.value)).group(1))
        assert where == pytest.approx(edge * 1e6, abs=0.02)


def test_edge_steps_pick_the_longest_of_each_edge():
    time = np.array([0, 1, 1.2, 1.4, 1.6, 1.8, 2, 2.2, 2.4, 5, 6, 6.2, 6.4, 6.6, 9]) * 1e-9
    clock = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0])
    edges, longest = density.edge_steps(time, clock, 0.5, window=1e-9)
    assert edges == pytest.approx([1.1e-9, 5.5e-9])
    # the step across an edge counts, one that starts after the window does not
    assert longest == pytest.approx([0.2e-9, 1e-9])


def test_late_coarse_step_after_an_edge_fails():
    # the flops settle up to about 2 ns after the edge at slow corners
    columns = synthetic([1, 0] * 136)
    time = columns["time"]
    edge = 100.5e-6
    for gap, fails in ((0.7e-9, True), (0.35e-9, False)):
        keep = (time < edge + 1.2e-9) | (time > edge + 1.2e-9 + gap - 0.05e-9)
        thinned = {name: values[keep] for name, values in columns.items()}
        if fails:
            with pytest.raises(WaveformError, match="time step at the clock edge"):
                density.measure(thinned)
        else:
            assert density.measure(thinned)["density"] == 0.5


def counted(ones):
    """A bit pattern whose counted window holds `ones` ones of 256."""
    return [0] * density.SETTLE_CLOCKS + [1] * ones + [0] * (256 - ones) + [0, 1] * 2


def run_pair(folder, case, parameter, zero, one):
    """Two run folders of one case as signoff names them, each with its density.dat."""
    paths = []
    for value, columns in ((0, zero), (1, one)):
        run = folder / f"{case}_{parameter}_{value}"
        run.mkdir()
        write(run / "density.dat", columns)
        paths.append(run / "density.dat")
    return tuple(paths)


def test_compare_one_bit_agrees_two_bits_do_not(tmp_path):
    pairs = {
        "tt dR=0": run_pair(tmp_path, "tt_dr_0.0", "tight", synthetic(counted(128), step=50e-9),
                            synthetic(counted(129), step=50e-9)),
        "tt dR=3": run_pair(tmp_path, "tt_dr_3.0", "tight", synthetic(counted(150), dr=3, step=50e-9),
                            synthetic(counted(148), dr=3, step=50e-9)),
    }
    rows, faults = density.compare(pairs)
    assert [row[0] for row in rows] == ["tt dR=0", "tt dR=3"]
    assert rows[0][1]["density"] == 0.5 and rows[0][2]["density"] == pytest.approx(129 / 256)
    assert faults == ["tt dR=3: ones-density 0.57812 against 0.58594"]


def test_compare_swing_limit_in_both_orders(tmp_path):
    for first, second in ((0.100, 0.1095), (0.1095, 0.100), (0.100, 0.111), (0.111, 0.100)):
        folder = tmp_path / f"{first}_{second}"
        folder.mkdir()
        pair = run_pair(folder, "tt_dr_0.0", "tight", synthetic(counted(128), swing2=first, step=50e-9),
                        synthetic(counted(128), swing2=second, step=50e-9))
        rows, faults = density.compare({"tt dR=0": pair})
        if abs(first - second) < 0.010:
            assert faults == []
        else:
            assert len(faults) == 1 and faults[0].startswith("tt dR=0: int2_mv")
        # a swing of twice the other is caught in either integrator
        pair = run_pair(folder, "ff_hot_dr_0.0", "tight", synthetic(counted(128), swing1=first, step=50e-9),
                        synthetic(counted(128), swing1=2 * second, step=50e-9))
        assert any("int1_mv" in fault for fault in density.compare({"ff_hot dR=0": pair})[1])


def test_compare_shift_of_one_sign_at_a_corner(tmp_path):
    def corner(name, shifts):
        pairs = {}
        for dr, shift in zip((-3, 0, 3), shifts):
            case = f"{name}_dr_{dr:.1f}"
            pairs[f"{name} dR={dr}"] = run_pair(
                tmp_path, case, "tight", synthetic(counted(128), dr=dr, step=50e-9),
                synthetic(counted(128 + shift), dr=dr, step=50e-9))
        return pairs

    for shifts, moves in (((1, 1, 1), True), ((-1, -1, -1), True), ((1, 0, 1), False),
                          ((-1, 1, -1), False), ((0, 0, 0), False)):
        for run in tmp_path.iterdir():
            for file in run.iterdir():
                file.unlink()
            run.rmdir()
        rows, faults = density.compare(corner("ss_cold", shifts))
        assert len(rows) == 3
        assert faults == (["ss_cold: the ones-density moves the same way in all 3 cases"] if moves else [])


def test_compare_main_pairs_folders_and_prints_verdict(tmp_path, capsys):
    run_pair(tmp_path, "tt_dr_0.0", "transistor_logic", synthetic(counted(128), step=50e-9),
             synthetic(counted(129), step=50e-9))
    assert density.main(["density", "compare", str(tmp_path), "transistor_logic"]) == 0
    out = capsys.readouterr().out
    assert "| tt dR=0.0 | 0.50000 against 0.50391 |" in out
    assert out.strip().endswith("agree")
    run_pair(tmp_path, "tt_dr_3.0", "transistor_logic", synthetic(counted(150), dr=3, step=50e-9),
             synthetic(counted(148), dr=3, step=50e-9))
    assert density.main(["density", "compare", str(tmp_path), "transistor_logic"]) == 1
    assert "1 disagreements" in capsys.readouterr().out


def test_compare_fails_on_missing_or_garbled_runs(tmp_path, capsys):
    assert density.main(["density", "compare", str(tmp_path), "tight"]) == 1
    zero, one = run_pair(tmp_path, "tt_dr_0.0", "tight", synthetic(counted(128), step=50e-9),
                         synthetic(counted(128), step=50e-9))
    assert density.main(["density", "compare", str(tmp_path), "tight"]) == 0
    lines = one.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    one.write_text("\n".join(lines) + "\n")
    assert density.main(["density", "compare", str(tmp_path), "tight"]) == 1
    one.unlink()
    assert density.main(["density", "compare", str(tmp_path), "tight"]) == 1
    (tmp_path / "tt_dr_3.0_tight_1").mkdir()
    zero.unlink()
    with pytest.raises(WaveformError, match="no run with tight = 0"):
        density.paired_cases(tmp_path, "tight")
    assert "density:" in capsys.readouterr().err
