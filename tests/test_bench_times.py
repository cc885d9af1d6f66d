# ------------------------------------------------------------------------------------------
# test_bench_times.py  tests of the bench run-time report
# ------------------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end - 1), ("post.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def make_out(tmp_path):
    make_run(tmp_path / "spec" / "gain" / "tt", 1000, 1042)
    make_run(tmp_path / "spec" / "gain" / "fast_hot", 2000, 2030)
    make_run(tmp_path / "spec" / "supply" / "tt_sample_1", 3000, 3100)
    (tmp_path / "report.json").write_text(json.dumps(
        {"checks": {"lvs": {"seconds": 2.5}, "spec": {"seconds": 80.0}}}))
    return tmp_path


def test_known_times(tmp_path):
    times = bench_times.bench_seconds(make_out(tmp_path))
    assert times["gain"] == (2, pytest.approx(72.0))
    assert times["supply"] == (1, pytest.approx(100.0))


def test_command_run(tmp_path):
    folder = tmp_path / "seq"
    folder.mkdir()
    for name, stamp in (("command.log.cmd", 500), ("command.log", 503)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    assert bench_times.run_seconds(folder) == pytest.approx(3.0)


def test_end_is_newest_file(tmp_path):
    # run.log older than post.log: the later one ends the run
    make_run(tmp_path / "one", 10, 50)
    assert bench_times.run_seconds(tmp_path / "one") == pytest.approx(40.0)


def test_check_seconds(tmp_path):
    seconds = bench_times.check_seconds(make_out(tmp_path))
    assert seconds == {"lvs": 2.5, "spec": 80.0}


def test_report_prints(tmp_path, capsys):
    assert bench_times.main([str(make_out(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "gain" in text and "1.20 min in 2 runs" in text


def test_missing_log_fails(tmp_path):
    out = make_out(tmp_path)
    (out / "spec" / "gain" / "tt" / "run.log").unlink()
    assert bench_times.main([str(out)]) == 1


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none")]) == 1


def test_garbled_report_fails(tmp_path):
    out = make_out(tmp_path)
    (out / "report.json").write_text("{not json")
    assert bench_times.main([str(out)]) == 1
