"""Bench time tests."""

import os

import pytest

from haclna.budget import BudgetError, collect, main


def make_run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / command, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1012.0)
    make_run(tmp_path / "spec" / "ac" / "ss", 2000.0, 2030.0)
    make_run(tmp_path / "spec" / "p1db" / "tt", 3000.0, 3100.0)
    table = collect(tmp_path)
    assert sorted(table["spec/ac"]) == pytest.approx([12.0, 30.0])
    assert table["spec/p1db"] == pytest.approx([100.0])


def test_recorded_cpu_seconds_win_over_file_times(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    make_run(run, 1000.0, 1100.0, command="command.log.cmd")
    for name, seconds in (("transistors_ac", "20.5"), ("transistors_tone", "70.25")):
        (run / name).mkdir()
        (run / name / "run.log.cmd").write_text("ngspice\n")
        (run / name / "cpu_seconds.txt").write_text(seconds + "\n")
    assert collect(tmp_path) == {"spec/model": pytest.approx([90.75])}


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    with pytest.raises(BudgetError):
        collect(tmp_path / "none")
    with pytest.raises(BudgetError):
        collect(tmp_path)
    run = tmp_path / "spec" / "model" / "tt"
    make_run(run, 1000.0, 1100.0, command="command.log.cmd")
    (run / "deck").mkdir()
    (run / "deck" / "cpu_seconds.txt").write_text("12.0 s\n")
    with pytest.raises(BudgetError):
        collect(tmp_path)
    assert main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
