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


def test_transistor_gain_known_answer_and_sign():
    assert datasheet.transistor_gain(0.425, 0.575) == pytest.approx(1.0)
    assert datasheet.transistor_gain(0.4141, 0.5859) == pytest.approx(1.1453, abs=1e-4)
    assert datasheet.transistor_gain(0.575, 0.425) == pytest.approx(-1.0)


def write_density_runs(spec_dir, corner, low, high):
    for offset, value in (("-3", low), ("3", high)):
        folder = spec_dir / "density" / f"{corner}_dr_{offset}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"density = {value}\nerror = 0\n")


def test_gain_table(tmp_path):
    for corner in datasheet.CORNERS:
        write_density_runs(tmp_path, corner, 0.425, 0.575)
    figures = {corner: {"gain": 1.15 if corner.startswith("ss") else 1.0} for corner in datasheet.CORNERS}
    text = datasheet.gain_table(tmp_path, figures)
    assert "     - 1.150" in text and "     - +/-17.4 Ohm" in text
    assert text.splitlines().count("     - 1.00") == 4


def test_gain_table_fails_without_a_run_or_a_model_gain(tmp_path):
    write_density_runs(tmp_path, "tt", 0.425, 0.575)
    with pytest.raises(datasheet.TableError):
        datasheet.gain_table(tmp_path, {corner: {"gain": 1.0} for corner in datasheet.CORNERS})
    for corner in datasheet.CORNERS[1:]:
        write_density_runs(tmp_path, corner, 0.425, 0.575)
    with pytest.raises(datasheet.TableError):
        datasheet.gain_table(tmp_path, {"tt": {"gain": 1.0}})
    (tmp_path / "density" / "tt_dr_3" / "post.log").write_text("density = high\n")
    with pytest.raises(datasheet.TableError):
        datasheet.gain_table(tmp_path, {corner: {"gain": 1.0} for corner in datasheet.CORNERS})
