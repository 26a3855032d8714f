from pathlib import Path

import pytest

from panbrix.merge import MergeError, main, merge_netlist, number

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "merge.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def sizes(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def test_swapped_fingers_become_one_device():
    merged = devices(merge_netlist(CASE))
    assert "X1" not in merged
    assert merged["X0"][1:6] == ["d1", "g1", "tail", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert sizes(merged["X0"]) == {"ad": 2.0, "as": 4.0, "pd": 6.0, "ps": 8.0, "w": 16.0, "l": 0.5, "nf": 2.0}


def test_other_length_or_drain_stays_apart():
    merged = devices(merge_netlist(CASE))
    assert sizes(merged["X2"])["w"] == 8.0
    assert sizes(merged["X3"])["w"] == 8.0


def test_continued_line_and_scale_suffix():
    merged = devices(merge_netlist(CASE))
    assert "X5" not in merged
    assert sizes(merged["X4"])["ad"] == pytest.approx(3e-6)
    assert sizes(merged["X4"])["nf"] == 2.0


def test_resistors_and_capacitors_are_kept():
    merged = devices(merge_netlist(CASE))
    assert merged["X6"][-1] == "l=175"
    assert merged["Cw0"] == ["Cw0", "d1", "g1", "5.5e-14"]


def test_units_with_whole_diffusions_stay_apart():
    merged = devices(merge_netlist(CASE))
    assert sizes(merged["X7"]) == {"ad": 0.58, "pd": 4.58, "as": 0.58, "ps": 4.58, "w": 2.0, "l": 2.0}
    assert sizes(merged["X8"])["w"] == 2.0


def test_fingers_on_a_shared_diffusion_merge():
    merged = devices(merge_netlist(CASE))
    assert "X10" not in merged
    assert sizes(merged["X9"]) == {"ad": 0.58, "as": 1.16, "pd": 4.58, "ps": 9.16, "w": 4.0, "l": 1.0, "nf": 2.0}


def test_devices_on_one_net_are_left_out():
    merged = devices(merge_netlist(CASE))
    assert "X11" not in merged
    assert "X12" not in merged
    # its bulk is another net, so its junctions still conduct
    assert merged["X13"][1:5] == ["VDD", "VDD", "VDD", "VSS"]
    assert merged["X6"][1:4] == ["pbf", "IB", "VSS"]


SERIES = (ROOT / "tests" / "cases" / "merge_series.spice").read_text()


def capacitances(text):
    return {tuple(sorted(words[1:3])): number(words[3]) for words in devices(text).values() if words[0][0] == "C"}


def test_series_bars_become_one_resistor():
    merged = devices(merge_netlist(SERIES))
    assert merged["X1"][1:5] == ["A", "B", "VSS", "sky130_fd_pr__res_xhigh_po_1p41"]
    assert sizes(merged["X1"])["l"] == 30.0
    assert merged["X4"][1:3] == ["C", "D"] and sizes(merged["X4"])["l"] == 25.0
    assert not {"X2", "X3", "X5"} & set(merged)


def test_joint_capacitance_goes_to_the_ends_by_position():
    # n1 sits a third of the way from A, n2 two thirds, and m1 four fifths of the way from C
    found = capacitances(merge_netlist(SERIES))
    expected = {("A", "VSS"): 2e-15, ("B", "VSS"): 1e-15, ("A", "C"): 8e-15 / 3 * 0.2, ("A", "D"): 8e-15 / 3 * 0.8,
                ("B", "C"): 16e-15 / 3 * 0.2, ("B", "D"): 16e-15 / 3 * 0.8}
    assert found.keys() == expected.keys()
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-5)
    assert sum(found.values()) == pytest.approx(11e-15)


def test_series_merge_does_not_depend_on_the_order_of_the_bars():
    lines = SERIES.splitlines()
    bars = [line for line in lines if line.split()[:1] in (["X1"], ["X2"], ["X3"])]
    reordered = "\n".join([line for line in lines if line not in bars][:2] + bars[::-1] +
                          [line for line in lines if line not in bars][2:]) + "\n"
    assert capacitances(merge_netlist(reordered)) == pytest.approx(capacitances(merge_netlist(SERIES)))
    merged = devices(merge_netlist(reordered))
    assert {merged_name for merged_name in merged if merged_name in ("X1", "X2", "X3")} and \
        sum(sizes(words)["l"] for name, words in merged.items() if name in ("X1", "X2", "X3")) == 30.0


def test_parallel_capacitors_are_summed_in_either_order():
    text = CASE.replace("Cw0 d1 g1 5.5e-14", "Cw0 d1 g1 5.5e-14\nCw1 g1 d1 1.5e-14\nCw2 d1 VSS 2e-15")
    merged = devices(merge_netlist(text))
    assert "Cw1" not in merged
    assert number(merged["Cw0"][3]) == pytest.approx(7e-14)
    assert number(merged["Cw2"][3]) == pytest.approx(2e-15)


def test_ports_other_devices_and_other_models_stop_a_chain():
    merged = devices(merge_netlist(SERIES))
    for name in ("X6", "X7", "X8", "X9", "X11", "X12", "X13", "X14"):
        assert name in merged


def test_numbers():
    assert number("3.33412k") == pytest.approx(3334.12)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1.5M") == pytest.approx(1.5e-3)
    with pytest.raises(MergeError):
        number("1.5x")


def test_garbled_parameter_fails():
    with pytest.raises(MergeError):
        merge_netlist(CASE.replace("w=8 l=1", "w=eight l=1"))


def test_cut_off_netlist_fails():
    with pytest.raises(MergeError):
        merge_netlist(CASE.split(".ends")[0])


def test_missing_file_fails(tmp_path):
    assert main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
