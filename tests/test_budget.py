# Simulation time by bench

import os

import pytest

from tac import budget


def make_run(folder, start, end, first="run.sp"):
    folder.mkdir(parents=True)
    deck = folder / first
    deck.write_text("* deck\n")
    os.utime(deck, (start, start))
    last = folder / "run.log"
    last.write_text("done\n")
    os.utime(last, (end, end))


def test_known_minutes(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "conv" / "tt", 1000, 1600)
    make_run(spec / "conv" / "tt_sample_1", 2000, 2300)
    make_run(spec / "model" / "tt", 0, 120, first="command.log.cmd")
    table = budget.bench_minutes(spec)
    assert table["conv"] == (2, pytest.approx(15.0))
    assert table["model"] == (1, pytest.approx(2.0))


def test_main_adds_folders(tmp_path, capsys):
    make_run(tmp_path / "a" / "tac" / "tt", 0, 60)
    make_run(tmp_path / "b" / "tac" / "ff_hot", 0, 180)
    assert budget.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["tac", "2", "4.0"]
    assert lines[-1].split() == ["total", "2", "4.0"]


def test_missing_folder_fails(tmp_path):
    assert budget.main([str(tmp_path / "none")]) == 1


def test_fault_runs_count_under_their_bench(tmp_path):
    make_run(tmp_path / "spec" / "tac" / "tt", 0, 60)
    make_run(tmp_path / "faults" / "doubled" / "spec" / "tac" / "tt", 0, 120)
    assert budget.bench_minutes(tmp_path) == {"tac": (2, pytest.approx(3.0))}


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec" / "tac" / "tt").mkdir(parents=True)
    with pytest.raises(budget.BudgetError, match="no run folders"):
        budget.bench_minutes(tmp_path / "spec")
