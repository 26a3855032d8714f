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
