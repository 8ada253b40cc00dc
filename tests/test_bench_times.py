import os

from liaison import bench_times


def make_run(folder, start, stop, deck=True):
    folder.mkdir(parents=True)
    first = folder / ("run.log.cmd" if deck else "command.log.cmd")
    last = folder / ("run.log" if deck else "command.log")
    for path, when in ((folder / "cells.spice", start - 5), (first, start), (last, stop)):
        path.write_text("x")
        os.utime(path, (when, when))


def test_minutes_per_bench_and_run_count(tmp_path, capsys):
    make_run(tmp_path / "spec" / "trim" / "tt", 1000, 1000 + 180)
    make_run(tmp_path / "spec" / "trim" / "fast_hot", 2000, 2000 + 60)
    make_run(tmp_path / "spec" / "carrier" / "tt", 1000, 1000 + 30)
    make_run(tmp_path / "spec" / "model" / "tt", 500, 500 + 600, deck=False)
    make_run(tmp_path / "faults" / "tail" / "run" / "spec" / "startup" / "tt", 3000, 3000 + 12)
    for name, when in (("run.log.cmd", 2990), ("run.log", 3020)):
        path = tmp_path / "faults" / "tail" / name
        path.write_text("x")
        os.utime(path, (when, when))

    runs = bench_times.bench_times(tmp_path)

    assert runs == {"spec/trim": [60, 180], "spec/carrier": [30], "spec/model": [600],
                    "faults/tail/run/spec/startup": [12]}
    assert bench_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| spec/model | 1 | 10.0 |"
    assert lines[3] == "| spec/trim | 2 | 4.0 |"
    assert lines[-1] == "| total | 5 | 14.7 |"


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()

    assert bench_times.main([str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert bench_times.main([str(tmp_path / "missing")]) == 1

