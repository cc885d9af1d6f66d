#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# bench_times.py  run time of each bench in a sign-off folder
# ------------------------------------------------------------------------------------------
"""Print the time of each bench of one or more signoff output folders.

A deck's run folder holds run.sp, written as the run starts, and run.log (and post.log),
written until it ends, so the run's time is the newest file's mtime less run.sp's. A command
bench's folder holds command.log.cmd and command.log in the same way. This is wall time;
ngspice runs on one thread, so it equals the deck's CPU time only while the deck has a
core to itself.
"""

# start file and log of the two kinds of run folder
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))

import argparse
import json
import sys
from pathlib import Path


def run_seconds(folder):
    for start_name, log_name in RUN_FILES:
        start = folder / start_name
        if start.is_file() and (folder / log_name).is_file():
            break
    else:
        raise ValueError(f"{folder}: neither run.sp with run.log nor command.log.cmd with command.log")
    newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return newest - start.stat().st_mtime


def bench_seconds(out_folder):
    spec = Path(out_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{out_folder}: no spec folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no runs")
        times[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not times:
        raise ValueError(f"{out_folder}: no bench runs")
    return times


def check_seconds(out_folder):
    report = Path(out_folder) / "report.json"
    checks = json.loads(report.read_text())["checks"]
    return {name: check.get("seconds", 0.0) for name, check in checks.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            print(f"{folder}")
            for name, seconds in check_seconds(folder).items():
                print(f"  check {name:<12} {seconds:9.1f} s wall")
            for name, (runs, seconds) in bench_seconds(folder).items():
                print(f"  bench {name:<12} {seconds / 60:9.2f} min in {runs} runs")
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
