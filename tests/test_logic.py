import shutil
import subprocess
from pathlib import Path

import pytest

from panbrix import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def copy_of_logic(destination, fault=None):
    for folder in ("rtl", "tests/logic", "tests/faults"):
        shutil.copytree(ROOT / folder, destination / folder)
    if fault:
        with open(destination / "tests" / "faults" / fault) as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=destination, stdin=patch, check=True)
    return destination


def test_bench_figures_known_answer():
    text = (CASES / "logic_bench.log").read_text()
    assert logic.read_figures(text, ("failures", "checks")) == {"failures": 2, "checks": 1163}


def test_reset_figure_known_answer():
    text = (CASES / "logic_reset.log").read_text()
    assert logic.read_figures(text, ("reset_x",)) == {"reset_x": 1}


@pytest.mark.parametrize("text", [
    "checks = 10\n",
    "checks = 10\nfailures = two\n",
    "checks = 10\nfailures = -1\n",
    "checks = 10\nfailures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_figures(text, ("failures", "checks"))


def test_reset_test_passes_on_the_design(tmp_path):
    assert logic.run_reset_test(tmp_path / "run") == {"reset_x": 0}


def test_reset_test_counts_a_flop_left_without_reset(tmp_path):
    root = copy_of_logic(tmp_path / "copy", "ctrl_bs_no_reset.patch")
    assert logic.run_reset_test(tmp_path / "run", root=root) == {"reset_x": 1}


def test_missing_model_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run_bench(tmp_path / "run", model=Path("model/nothing_here.sv"))


def test_compile_error_fails(tmp_path):
    root = copy_of_logic(tmp_path / "copy")
    (root / "rtl" / "pbx_ctrl.sv").write_text("module pbx_ctrl (input logic clk\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_reset_test(tmp_path / "run", root=root)
