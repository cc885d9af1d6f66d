#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# flow_report.py  figures of the sequencer's stock OpenROAD flow, read from its reports
# ------------------------------------------------------------------------------------------
"""Read the routed sequencer's reports and print the flow bench's figures.

    flow_report.py figures --sta SLOW.rpt FAST.rpt --drc-report R --route-log L --antenna-log A
    flow_report.py routed --rtl RTL_FIGURES --routed ROUTED_LOG

Each corner report is written by flow/sta_corner.tcl in one openroad session with that
corner's Liberty alone. A report that is missing, cut off or not understood stops the run
with a message on stderr and exit 1; no figure is printed for it.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
BENCH_FIGURES = ("failures", "cycles_checked", "unknowns")

# ns in one unit of time as OpenSTA's report_units gives it
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3}

_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
_DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_DRC_ENTRY = re.compile(r"^violation type:", re.M)
_ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class ReportError(ValueError):
    """A report that is missing or can't be read."""


@dataclass
class CornerSlacks:
    corner: str
    setup_ns: float
    hold_ns: float


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text, source="report"):
    """{name: body} of the '== name' sections; the report must end with '== end'."""
    parts = re.split(r"^== (\w+)\n", text, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    if "end" not in found:
        raise ReportError(f"{source}: cut off (no '== end')")
    return found


def time_scale(units, source="report"):
    match = re.search(r"^\s*time\s+(\S+)\s*$", units, re.M)
    if not match or match.group(1) not in TIME_UNITS:
        raise ReportError(f"{source}: time unit not read as ns or ps")
    return TIME_UNITS[match.group(1)]


def check_annotation(body, source="report"):
    """Every driver with loads has parasitics; a driver without them must have no loads."""
    whole = re.search(r"^Found (\d+) unannotated drivers\.$", body, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", body, re.M)
    if not whole or not partial:
        raise ReportError(f"{source}: parasitic annotation not reported")
    if int(partial.group(1)):
        raise ReportError(f"{source}: {partial.group(1)} drivers only partly annotated")
    drivers = re.findall(r"^driver (\S+) loads (-?\d+)$", body, re.M)
    if len(drivers) != int(whole.group(1)):
        raise ReportError(f"{source}: {whole.group(1)} unannotated drivers, {len(drivers)} listed")
    loaded = [name for name, loads in drivers if int(loads) != 0]
    if loaded:
        raise ReportError(f"{source}: loaded nets without parasitics at {', '.join(loaded)}")


def worst_slack(body, scale, what, source="report"):
    """Worst slack in ns of one report_checks text, each path's sign checked against MET."""
    slacks = []
    for number, verdict in _SLACK.findall(body):
        value = float(number) * scale
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"{source}: {what} slack {number} marked {verdict}")
        slacks.append(value)
    paths = len(re.findall(r"^Startpoint: ", body, re.M))
    if not slacks or paths != len(slacks):
        raise ReportError(f"{source}: {what}: {paths} paths and {len(slacks)} slacks read")
    return min(slacks)


def corner_slacks(text, source="report"):
    head = re.match(r"corner (\w+)\n", text)
    if not head:
        raise ReportError(f"{source}: no corner line")
    found = sections(text, source)
    for name in ("units", "annotation", "setup", "hold"):
        if name not in found:
            raise ReportError(f"{source}: no '{name}' section")
    scale = time_scale(found["units"], source)
    check_annotation(found["annotation"], source)
    return CornerSlacks(head.group(1), worst_slack(found["setup"], scale, "setup", source),
                        worst_slack(found["hold"], scale, "hold", source))


def worst_of(corners):
    """(setup, hold) in ns, each the worse of the slow and the fast corner."""
    names = sorted(corner.corner for corner in corners)
    if names != sorted(CORNERS):
        raise ReportError(f"corners {names}, expected {list(CORNERS)} once each")
    return (min(corner.setup_ns for corner in corners), min(corner.hold_ns for corner in corners))


def drc_count(report, log, source="route"):
    """The detailed router's last violation count, which its DRC report must hold as entries."""
    counts = _DRC_COUNT.findall(log)
    if not counts:
        raise ReportError(f"{source}: no violation count in the detailed route log")
    entries = len(_DRC_ENTRY.findall(report))
    if entries != int(counts[-1]):
        raise ReportError(f"{source}: log counts {counts[-1]} violations, DRC report {entries}")
    return entries


def antenna_count(log, source="antennas"):
    """Nets that break the antenna rule, from check_antennas' own messages (one run)."""
    nets, pins = _ANTENNA_NETS.findall(log), _ANTENNA_PINS.findall(log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"{source}: expected one check_antennas result, read {len(nets)}")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise ReportError(f"{source}: {nets[0]} net and {pins[0]} pin violations")
    return int(nets[0])


def bench_figures(text, source="bench"):
    figures = {}
    for name in BENCH_FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise ReportError(f"{source}: '{name} = N' read {len(values)} times")
        figures[name] = int(values[0])
    return figures


def routed_verdict(rtl, routed):
    """Why the routed netlist's bench fails, or None when it passes."""
    problems = []
    if routed["failures"]:
        problems.append(f"{routed['failures']} failures")
    if routed["unknowns"]:
        problems.append(f"{routed['unknowns']} unknown output values")
    if routed["cycles_checked"] < rtl["cycles_checked"]:
        problems.append(f"{routed['cycles_checked']} cycles checked, "
                        f"the RTL bench checks {rtl['cycles_checked']}")
    return "; ".join(problems) or None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="slacks and violations of the routed design")
    figures.add_argument("--sta", nargs="+", required=True, help="one sta_corner.tcl report a corner")
    figures.add_argument("--drc-report", required=True)
    figures.add_argument("--route-log", required=True)
    figures.add_argument("--antenna-log", required=True)
    routed = commands.add_parser("routed", help="the sequencer bench on the routed netlist")
    routed.add_argument("--rtl", required=True, help="figures of make seq-bench")
    routed.add_argument("--routed", required=True, help="log of the bench on the routed netlist")
    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            setup, hold = worst_of([corner_slacks(read_report(path), path) for path in args.sta])
            violations = (drc_count(read_report(args.drc_report), read_report(args.route_log))
                          + antenna_count(read_report(args.antenna_log), args.antenna_log))
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"hold_slack_ns = {hold:.4f}")
            print(f"violations = {violations}")
            return 0
        rtl = bench_figures(read_report(args.rtl), args.rtl)
        result = bench_figures(read_report(args.routed), args.routed)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name in BENCH_FIGURES:
        print(f"routed_{name} = {result[name]}")
    problem = routed_verdict(rtl, result)
    if problem:
        print(f"flow_report: the routed netlist fails the sequencer bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
