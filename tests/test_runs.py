import pytest

from panbrix import runs


def test_macro_deck_sets_case_last():
    text = runs.macro_deck("/h.spice", "/n.spice", -7.5, 94)
    assert text.index(".include /h.spice") < text.index("pbx_top")
    tail = text[text.rindex(".endc"):]
    assert ".param dr=-7.5 code=94" in tail
    assert text.rstrip().endswith(".end")


def test_macro_deck_looks_up_fingers_in_its_own_netlist():
    text = runs.macro_deck("/h.spice", "/n.spice", 0.0, 64)
    assert "fingers_netlist = ( /n.spice )" in text
    assert "cells.spice" not in text
    assert "$ROOT" not in text


def test_deck_text_puts_the_includes_under_the_title():
    text = runs.deck_text("model_ota2", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[0] == "* OTA2's transfer and load, and C1, for the loop model"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert sum(line.startswith(".include") for line in lines) == 2


def test_missing_deck_fails():
    with pytest.raises(runs.RunError):
        runs.deck_text("nodeck", "/h.spice", "/n.spice")


def test_deck_without_title_fails(monkeypatch, tmp_path):
    (tmp_path / "untitled.spice").write_text("* a comment first\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(runs, "BENCHES", tmp_path)
    with pytest.raises(runs.RunError):
        runs.deck_text("untitled", "/h.spice", "/n.spice")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(runs.RunError):
        runs.environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(runs.RunError):
        runs.environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert runs.environment()[3:] == (1.8, 27.0)


def test_ngspice_run_and_its_failure(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    assert "half = 0.5" in runs.run_ngspice(tmp_path / "good", good)
    bad = "divider\nv1 a 0 1\nr1 a b 1k\n.control\ntran 1n 10n\nlet x = v(nonode)\n.endc\n.end\n"
    with pytest.raises(runs.RunError):
        runs.run_ngspice(tmp_path / "bad", bad)


def test_sweep_command_writes_a_table(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["sweep", "table", "logs", "run of commit x"])
    code = runs.sweep_command("sweep", "usage", lambda: 9, lambda logs, run: f"{logs} {run}\n", (OSError,))
    assert code == 0
    assert capsys.readouterr().out == "logs run of commit x\n"


def test_sweep_command_fails_on_a_table_error_and_on_stray_arguments(monkeypatch):
    def broken(logs, run):
        raise OSError("no tt.log")

    monkeypatch.setattr("sys.argv", ["sweep", "table", "logs", "run"])
    assert runs.sweep_command("sweep", "usage", lambda: 0, broken, (OSError,)) == 1
    monkeypatch.setattr("sys.argv", ["sweep", "tables"])
    assert runs.sweep_command("sweep", "usage", lambda: 0, broken, (OSError,)) == 2
    monkeypatch.setattr("sys.argv", ["sweep"])
    assert runs.sweep_command("sweep", "usage", lambda: 7, broken, (OSError,)) == 7
