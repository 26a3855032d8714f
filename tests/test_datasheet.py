import pytest

from panbrix import datasheet

MAX_ROW = {"name": "noise_white", "figure": "noise.white_nv", "max": 14, "unit": "nV/rtHz"}
MIN_ROW = {"name": "sndr", "figure": "model.sndr_db", "min": 66, "unit": "dB"}


@pytest.mark.parametrize("entries", [[("tt", 6.6), ("ss_hot", 8.0)], [("ss_hot", 8.0), ("tt", 6.6)]])
def test_worst_of_a_max_row(entries):
    assert datasheet.worst(entries, MAX_ROW) == ("ss_hot", 8.0)


@pytest.mark.parametrize("entries", [[("tt", 75.0), ("ss_hot", 70.0)], [("ss_hot", 70.0), ("tt", 75.0)]])
def test_worst_of_a_min_row(entries):
    assert datasheet.worst(entries, MIN_ROW) == ("ss_hot", 70.0)


def test_limit_text_and_source():
    assert datasheet.limit_text(MAX_ROW) == "at most 14 nV/rtHz"
    assert datasheet.limit_text(MIN_ROW) == "at least 66 dB"
    assert datasheet.source_of(MIN_ROW).startswith("model")
    assert datasheet.source_of({"figure": "density.error"}) == datasheet.TRANSISTORS


def test_values_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,71.5,dB,schematic\nsndr,ff_hot,69.0,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values["sndr"] == [("tt", 71.5), ("ff_hot", 69.0)]


@pytest.mark.parametrize("text", ["row,where\nsndr,tt\n", "row,where,value\nsndr,tt,high\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(path)


def test_bench_figures_and_missing_figure(tmp_path):
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("sndr_db = 71.2\nnot a figure\n")
    figures = datasheet.bench_figures(tmp_path, "model")
    assert figures == {"tt": {"sndr_db": 71.2}}
    assert "71.2" in datasheet.figure_table(figures, ["sndr_db"], [".4g"])
    with pytest.raises(datasheet.TableError):
        datasheet.figure_table(figures, ["agreement"], [".4g"])
    (run / "command.log").write_text("sndr_db = high\n")
    with pytest.raises(datasheet.TableError):
        datasheet.bench_figures(tmp_path, "model")
