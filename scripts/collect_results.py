#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# collect_results.py  copies a whole sign-off run into runs/results
# ------------------------------------------------------------------------------------------

import argparse
import csv
import datetime
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOISE_TERMS = ("pixel_ktc", "sampling_ktc", "phir_ktc", "chain")
PLACEMENTS = ("row_reset", "phi2_end", "phi2_mid", "phir_open")
INL_POINTS = 7
FLOW_NAMES = ("setup_slack_ns", "hold_slack_ns", "violations", "routed_failures",
              "routed_cycles_checked", "routed_unknowns")
DRAWN_CHECKS = ("drc", "lvs", "pex")
COMMAND_SOURCES = {"model": "model", "seq": "RTL in Icarus", "flow": "routed netlist"}
RECORDED = {"crossings": "crossings_values.csv", "overrange": "overrange_values.csv"}

_SAMPLE = re.compile(r"^sample\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
_OUT = re.compile(r"--out\s+build/runs/([\w.-]+)")
_TARGET = re.compile(r"^([\w.-]+):")
_EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.M)


class ResultError(ValueError):
    """A result that is missing or can't be read."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultError(f"{what}: {text!r} is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    return path.read_text(errors="replace")


# ---- readers ------------------------------------------------------------------------------
def read_values(path, empty=False):
    """Rows of a values.csv as (row, where, value, unit, netlist), values checked."""
    text = read_text(path)
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != VALUES_HEADER:
        raise ResultError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(rows) < 2 and not empty:
        raise ResultError(f"{path}: no values")
    found = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER) or not row[0] or not row[1]:
            raise ResultError(f"{path}, line {line}: expected {len(VALUES_HEADER)} fields")
        found.append((row[0], row[1], number(row[2], f"{path}, line {line}"), row[3], row[4]))
    return found


def read_model(path, corner):
    text = read_text(path)
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ResultError(f"{path}: not a JSON object")
    if params.get("corner") != corner:
        raise ResultError(f"{path}: corner is {params.get('corner')!r}, expected {corner!r}")
    for key in ("model_noise_e", "dynamic_range_db", "temp_c"):
        number(str(params.get(key)), f"{path}: {key}")
    for key, names in (("noise_terms_e", NOISE_TERMS), ("supply_differential", PLACEMENTS),
                       ("supply_single_ended", PLACEMENTS)):
        group = params.get(key)
        if not isinstance(group, dict) or set(group) != set(names):
            raise ResultError(f"{path}: {key} must hold exactly {', '.join(names)}")
        for name in names:
            number(str(group[name]), f"{path}: {key}.{name}")
    return params


def read_inl_log(path):
    """(charge, output) of each 'sample K CHARGE OUTPUT' line, in sample order."""
    text = read_text(path)
    points = {}
    for match in _SAMPLE.finditer(text):
        index = int(match[1])
        if index in points:
            raise ResultError(f"{path}: sample {index} printed twice")
        points[index] = (number(match[2], f"{path}: charge of sample {index}"),
                         number(match[3], f"{path}: output of sample {index}"))
    if sorted(points) != list(range(INL_POINTS)):
        raise ResultError(f"{path}: expected samples 0 to {INL_POINTS - 1}, "
                          f"found {sorted(points)}")
    return [points[index] for index in range(INL_POINTS)]


def read_flow_log(path):
    text = read_text(path)
    found = {}
    for name, value in _FIGURE.findall(text):
        if name in FLOW_NAMES:
            if name in found:
                raise ResultError(f"{path}: {name} printed twice")
            found[name] = (value, number(value, f"{path}: {name}"))
    missing = [name for name in FLOW_NAMES if name not in found]
    if missing:
        raise ResultError(f"{path}: no {', '.join(missing)}")
    return [(name, found[name][0]) for name in FLOW_NAMES]


def read_report(path):
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: not JSON ({error})") from None
    if not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise ResultError(f"{path}: no verdict or checks")
    return report


def limits_corners(path):
    corners = [corner["name"] for corner in tomllib.loads(read_text(path)).get("corner", [])]
    if not corners:
        raise ResultError(f"{path}: no corners")
    return corners


def recorded_targets(path):
    """{folder under build/runs: make target} from the recipes of mk/runs.mk."""
    targets, target = {}, None
    for line in read_text(path).splitlines():
        match = _TARGET.match(line)
        if match and not line.startswith("."):
            target = match[1]
        for folder in _OUT.findall(line):
            targets[folder] = target
    return targets


def one_folder(parent, what):
    folders = sorted(path for path in Path(parent).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise ResultError(f"{parent}: expected one run folder of {what}, found "
                          f"{len(folders)}")
    return folders[0]


def cells_source(cells):
    """'schematic', 'extracted amplifier' (sc_amp alone) or 'extracted NAME, NAME, ...' from
    the cell headers of a run's cells.spice."""
    extracted = sorted(set(_EXTRACTED.findall(cells)))
    if not extracted:
        return "schematic"
    if extracted == ["sc_amp"]:
        return "extracted amplifier"
    return "extracted " + ", ".join(extracted)


def bench_sources(spec):
    """Where each bench's figures come from, judged by the cells its runs simulated."""
    sources = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ResultError(f"{bench}: no run folders")
        found = set()
        for run in runs:
            if (run / "run.sp").is_file():
                found.add(cells_source(read_text(run / "cells.spice")))
            elif (run / "command.log").is_file():
                if bench.name not in COMMAND_SOURCES:
                    raise ResultError(f"{bench}: a command bench with no known source")
                found.add(COMMAND_SOURCES[bench.name])
            else:
                raise ResultError(f"{run}: neither run.sp nor command.log")
        if len(found) != 1:
            raise ResultError(f"{bench}: runs of more than one kind ({', '.join(sorted(found))})")
        sources[bench.name] = found.pop()
    return sources


# ---- writing ------------------------------------------------------------------------------
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(str(value))


def toml_table(name, entries):
    lines = [f"[{name}]"]
    keys = {key: key if re.fullmatch(r"[\w-]+", key) else json.dumps(key) for key in entries}
    width = max((len(key) for key in keys.values()), default=0)
    lines += [f"{keys[key]:<{width}} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def csv_text(header, rows):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return stream.getvalue()


def git_commit(folder):
    """The commit of the checkout that holds the sign-off folder, which made the run."""
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise ResultError(f"git rev-parse HEAD failed: {done.stderr.strip()}")
    return done.stdout.strip()


def collect(run, signoff, recorded, root=ROOT):
    """{file name: text} of the whole set; raises ResultError on the first gap."""
    signoff, recorded = Path(signoff), Path(recorded)
    files = {}
    corners = limits_corners(root / "signoff/kreadcolumn.limits.toml")

    # sign-off configurations
    reports = {}
    for config in ("kreadcolumn", "sc_amp"):
        folder = signoff / config
        reports[config] = read_report(folder / "report.json")
        read_values(folder / "spec/values.csv")
        files[f"{config}_values.csv"] = read_text(folder / "spec/values.csv")
    spec = signoff / "kreadcolumn/spec"

    # model, inl and flow benches
    for corner in corners:
        path = spec / "model" / corner / "model_params.json"
        read_model(path, corner)
        files[f"model_{corner}.json"] = read_text(path)
        points = read_inl_log(spec / "inl" / corner / "run.log")
        files[f"inl_{corner}.csv"] = csv_text(["charge_e", "output_v"], points)
    flow = read_flow_log(one_folder(spec / "flow", "the flow bench") / "command.log")
    files["flow.txt"] = "".join(f"{name} = {value}\n" for name, value in flow)

    # recorded runs outside CI
    targets = recorded_targets(root / "mk/runs.mk")
    made = {}
    for folder in sorted(path for path in recorded.iterdir() if path.is_dir()):
        if folder.name not in targets:
            raise ResultError(f"{folder}: no target of mk/runs.mk writes this folder")
        made[folder.name] = f"make {targets[folder.name]}"
    for name, copy in RECORDED.items():
        if name not in made:
            raise ResultError(f"{recorded / name}: missing (make {targets.get(name, '?')})")
        # a recorded run whose configuration has no row for its benches writes no values
        read_values(recorded / name / "spec/values.csv", empty=True)
        files[copy] = read_text(recorded / name / "spec/values.csv")

    # run record, dated by the channel's report, which the sign-off writes last
    report_time = (Path(signoff) / "kreadcolumn/report.json").stat().st_mtime
    date = datetime.datetime.fromtimestamp(report_time, datetime.timezone.utc)
    date = date.strftime("%Y-%m-%d %H:%M UTC")
    parts = [toml_table("run", {"name": run, "commit": git_commit(signoff), "date": date})]
    parts.append(toml_table("recorded", made))
    for config, report in reports.items():
        checks = report["checks"]
        entries = {"verdict": report["verdict"]}
        entries |= {check: checks[check]["status"] for check in DRAWN_CHECKS if check in checks}
        figures = report.get("figures", {})
        entries |= {name: figures[name] for name in sorted(figures)
                    if name.endswith(("area_um2", "wiring_fF"))}
        parts.append(toml_table(f"signoff.{config}", entries))
    for config in reports:
        parts.append(toml_table(f"sources.{config}", bench_sources(signoff / config / "spec")))
    for name in RECORDED:
        parts.append(toml_table(f"sources.{name}", bench_sources(recorded / name / "spec")))
    banner = ("# written by scripts/collect_results.py (make results); the other files here are\n"
              "# copies that it made from the same run\n")
    files["run.toml"] = banner + "\n".join(parts)
    return files


def write(files, out):
    """Writes the set through a sibling folder, so a failure leaves the old set whole."""
    out = Path(out)
    staging = out.with_name(out.name + ".new")
    staging.mkdir(parents=True, exist_ok=True)
    for stale in staging.iterdir():
        stale.unlink()
    for name, text in files.items():
        (staging / name).write_text(text)
    out.mkdir(parents=True, exist_ok=True)
    for pattern in ("run.toml", "*_values.csv", "model_*.json", "inl_*.csv", "flow.txt"):
        for stale in out.glob(pattern):
            stale.unlink()
    for name in files:
        (staging / name).replace(out / name)
    staging.rmdir()


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy a whole sign-off run into runs/results")
    parser.add_argument("--run", required=True, help="the run's name, for example ci8")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="runs/results")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[\w.-]+", args.run):
        parser.error(f"--run {args.run!r}: letters, digits, '.', '_' and '-' only")
    try:
        files = collect(args.run, args.signoff, args.runs)
    except (ResultError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"collect_results: {error}", file=sys.stderr)
        return 1
    write(files, args.out)
    print(f"collect_results: {len(files)} files in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
