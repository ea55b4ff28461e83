import os

import pytest

from lbmeas import runtimes


def make_run(folder, name, seconds, start=1_000_000.0):
    """Write a command file and its log, the log `seconds` later."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_sums_runs_and_post_steps(tmp_path):
    print("checking two runs of one bench and a post step")
    make_run(tmp_path / "offset" / "tt_sample_1", "run", 30)
    make_run(tmp_path / "offset" / "tt_sample_2", "run", 90)
    make_run(tmp_path / "checkerboard" / "tt", "run", 600)
    make_run(tmp_path / "checkerboard" / "tt", "post", 60)
    benches = runtimes.bench_minutes(tmp_path)
    assert benches["offset"] == (2, pytest.approx(2.0))
    assert benches["checkerboard"] == (1, pytest.approx(11.0))


def test_missing_log_fails(tmp_path):
    print("checking that a run with no finished log fails")
    make_run(tmp_path / "access" / "ss", "run", 10)
    (tmp_path / "access" / "ss" / "run.log").unlink()
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_minutes(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    print("checking that a log older than its command fails")
    make_run(tmp_path / "access" / "ss", "run", -5)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_minutes(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    print("checking empty and missing folders")
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_minutes(tmp_path)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_minutes(tmp_path / "absent")
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(runtimes.RunTimeError):
        runtimes.bench_minutes(tmp_path)


def test_main_exit_codes(tmp_path, capsys):
    print("checking the command line")
    make_run(tmp_path / "bias" / "tt", "run", 6)
    assert runtimes.main(["runtimes", str(tmp_path)]) == 0
    assert "bias" in capsys.readouterr().out
    assert runtimes.main(["runtimes", str(tmp_path / "absent")]) == 1
    assert runtimes.main(["runtimes"]) == 2
