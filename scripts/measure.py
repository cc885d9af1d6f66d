#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# measure.py  figures of the kreadcolumn benches from ngspice logs
# ------------------------------------------------------------------------------------------
"""Reads the lines that a bench deck echoes into its log and prints the bench's figures.
Every kind first checks that the operating point converged; `op` does only that.

A deck writes one line per reading, for example `sample 3 40000 0.3521`
(index, injected electrons, differential output in volts),
`step 2 -1.2e-4 3.1e-3` (placement, differential and single-ended change in volts) or
`rail vdda 3.3 -5.1e-4` (supply, its voltage and the average current of its source).
`frame-cells` is the frame with the transistor-level sequencer, which has no known flag, and
`compare` gives the largest output difference between two frame logs. `startup` also fails
when the node that the bench holds is not a net of the bias cell that the run simulated.
Every post-processing step fails loudly on a missing, short or garbled log.
"""

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_E = 60000
GAIN_WINDOW_UV = (6.0, 12.0)
NULL_LIMIT_MV = 0.03
# supply deck steps: placements by name, and the null reads on columns 0 and 3; placement 5
# is the mid-PHI2 edge of column 0's transfer, judged on column 3, whose top plates float
SUPPLY_PLACEMENTS = {0: "row_reset", 1: "phi2_end", 2: "phi2_mid", 3: "phir_open",
                     5: "other_transfer"}
SUPPLY_NULLS = (4, 6)
RAILS = ("vdda", "vddd")
# settling cases of each phase: the channel's two reads of one and of four stepping columns
# (four twin pairs in PHI1, column 0 in PHI2), and the amplifier's eight capacitors and output
SETTLE_CASES = {1: 16, 2: 4}
AMP_CASES = {1: 8, 2: 1}
# column sink cases: a rising (1) and a falling (2) full-scale step
COLUMN_CASES = (1, 2)
# the start-up bench holds the bias core through this inner net
HOLD_CELL, HOLD_NET = "bias", "pg"
# an unknown shorter than this share of a tick is taken as integration noise
SPAN_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


# ---- parsing --------------------------------------------------------------------------------
def records(text, keyword, fields):
    """Rows of floats from lines that start with keyword; any such line that does not parse fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != fields + 1:
            raise MeasureError(f"line {number}: expected {fields} numbers after '{keyword}': {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: value is not finite in {line!r}")
        found.append(values)
    if not found:
        raise MeasureError(f"no '{keyword}' line in the log")
    return found


def samples(text, expected):
    rows = records(text, "sample", 3)
    indices = [int(row[0]) for row in rows]
    if sorted(indices) != list(range(expected)):
        raise MeasureError(f"expected samples 0 to {expected - 1}, found {sorted(indices)}")
    rows.sort(key=lambda row: row[0])
    return [row[1] for row in rows], [row[2] for row in rows]


def printed(text, name):
    """the one value that ngspice printed as `name = value`"""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"expected one '{name} = value' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"'{name}' is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' is not finite")
    return value


def operating_point(text):
    """ngspice falls back to a transient 'operating point' when Newton, gmin and source
    stepping all fail, which can leave latches and floating nodes anywhere, so it fails here"""
    if "Transient op started" in text or "Transient op failed" in text:
        raise MeasureError("the operating point failed and ngspice fell back to a transient one")


# ---- line fits ------------------------------------------------------------------------------
def least_squares(x, y):
    count = len(x)
    if count < 2 or len(set(x)) < 2:
        raise MeasureError("a line needs two distinct charges")
    mean_x, mean_y = sum(x) / count, sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def end_points(x, y):
    low, high = x.index(min(x)), x.index(max(x))
    slope = (y[high] - y[low]) / (x[high] - x[low])
    return slope, y[low] - slope * x[low]


def deviations(x, y, slope, offset):
    return [b - (slope * a + offset) for a, b in zip(x, y)]


# ---- figures --------------------------------------------------------------------------------
def frame_figures(x, y, full_scale=FULL_SCALE_E, window=GAIN_WINDOW_UV):
    """pixels within 1 % FS of the fitted line, counted only while the fitted gain is in window"""
    slope, offset = least_squares(x, y)
    span = abs(slope) * full_scale
    if span == 0:
        raise MeasureError("the fitted line is flat")
    errors = [abs(value) / span * 100 for value in deviations(x, y, slope, offset)]
    gain_uv = slope * 1e6
    inside = window[0] <= gain_uv <= window[1]
    return {
        "pixels_ok": sum(error <= 1.0 for error in errors) if inside else 0,
        "cg_fit_uv": gain_uv,
        "inl_fit_pct": max(errors),
    }


def unknown_ticks(span):
    """ticks with an unknown control, from the low time of the known flag in ticks"""
    if span < -SPAN_TOLERANCE:
        raise MeasureError(f"the known flag is high for longer than the run ({span:.4g} ticks short)")
    return max(0, math.ceil(span - SPAN_TOLERANCE))


def inl_figures(x, y):
    slope, offset = end_points(x, y)
    span = abs(slope) * (max(x) - min(x))
    if span == 0:
        raise MeasureError("the end points are equal")
    errors = [abs(value) / span * 100 for value in deviations(x, y, slope, offset)]
    return {"inl_pct": max(errors), "cg_endpoint_uv": slope * 1e6}


def worst_magnitude(values):
    if not values:
        raise MeasureError("no value to judge")
    return max(abs(value) for value in values)


def supply_figures(text):
    """Steps 0 to 3 and 5 are the placements, each against the reference read; steps 4 and 6
    are read 1 against the reference on columns 0 and 3, the null case."""
    rows = records(text, "step", 3)
    steps = {int(row[0]): row for row in rows}
    expected = sorted(SUPPLY_PLACEMENTS) + list(SUPPLY_NULLS)
    if sorted(steps) != sorted(expected) or len(rows) != len(expected):
        raise MeasureError(f"expected steps {', '.join(map(str, sorted(expected)))}, found "
                           f"{', '.join(str(int(row[0])) for row in rows)}")
    null_mv = worst_magnitude([steps[k][1] for k in SUPPLY_NULLS]) * 1e3
    if null_mv >= NULL_LIMIT_MV:
        raise MeasureError(f"null case reads {null_mv:.4f} mV, at least {NULL_LIMIT_MV} mV")
    figures = {
        "step_mv": worst_magnitude([steps[k][1] for k in SUPPLY_PLACEMENTS]) * 1e3,
        "single_ended_mv": worst_magnitude([steps[k][2] for k in SUPPLY_PLACEMENTS]) * 1e3,
        "null_mv": null_mv,
    }
    for number, name in SUPPLY_PLACEMENTS.items():
        figures[f"{name}_mv"] = steps[number][1] * 1e3
    return figures


def power_figures(text):
    """power drawn from each rail; a source that delivers power shows a negative current"""
    rails = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "rail":
            continue
        if len(words) != 4 or words[1] not in RAILS:
            raise MeasureError(f"line {number}: expected 'rail vdda|vddd VOLTS AMPS': {line!r}")
        if words[1] in rails:
            raise MeasureError(f"line {number}: rail {words[1]} given twice")
        try:
            volts, amps = float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line!r}") from None
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise MeasureError(f"line {number}: value is not finite in {line!r}")
        if volts <= 0 or amps > 0:
            raise MeasureError(f"line {number}: rail {words[1]} takes power instead of giving it: {line!r}")
        rails[words[1]] = -volts * amps
    if sorted(rails) != sorted(RAILS):
        raise MeasureError(f"expected rails {', '.join(RAILS)}, found {', '.join(sorted(rails)) or 'none'}")
    return {"power_mw": sum(rails.values()) * 1e3}


def largest_difference(first, second):
    """largest output difference between two reads of the same frame, and its pixel"""
    charges_a, outputs_a = first
    charges_b, outputs_b = second
    if charges_a != charges_b:
        raise MeasureError("the two frames carry different charges")
    differences = [abs(a - b) for a, b in zip(outputs_a, outputs_b)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return {"largest_difference_mv": differences[worst] * 1e3, "worst_pixel": worst}


def settle_error_pct(start, early, final, span=None):
    """error at the early instant against the final value, as a share of span (the step)"""
    span = abs(final - start) if span is None else span
    if span == 0:
        raise MeasureError("the phase has no step to settle")
    return abs(early - final) / span * 100


def settle_figures(text, expected=SETTLE_CASES):
    """Each line is `settle PHASE CASE start early final`. A phase's error is the worst of its
    cases, each taken as a share of the largest step of that phase, so a case in which the
    phase barely moves (a zero row, a dark capacitor) is held to the same full-scale span."""
    rows = records(text, "settle", 5)
    phases = {}
    for phase, case, start, early, final in rows:
        if int(phase) not in expected:
            raise MeasureError(f"unknown phase {phase:g}")
        cases = phases.setdefault(int(phase), {})
        if int(case) in cases:
            raise MeasureError(f"phase {int(phase)} case {int(case)} given twice")
        cases[int(case)] = (start, early, final)
    for phase, count in expected.items():
        found = len(phases.get(phase, {}))
        if found != count:
            raise MeasureError(f"phase {phase}: expected {count} cases, found {found}")
    figures = {}
    for phase, cases in sorted(phases.items()):
        span = max(abs(final - start) for start, _, final in cases.values())
        figures[f"phi{phase}_pct"] = max(settle_error_pct(start, early, final, span)
                                         for start, early, final in cases.values())
    return figures


def column_figures(text):
    """Each line is `column CASE LINE step error`: the step to the value 500 ns after it and
    the value 80 ns after it less that one. Each error is a share of its own step, and the
    worst over both cases and every line is the figure."""
    cases = {}
    for case, line, step, error in records(text, "column", 4):
        if int(case) not in COLUMN_CASES:
            raise MeasureError(f"unknown column case {case:g}")
        lines = cases.setdefault(int(case), {})
        if int(line) in lines:
            raise MeasureError(f"column case {int(case)} line {int(line)} given twice")
        if step == 0 or (step > 0) != (int(case) == 1):
            raise MeasureError(f"column case {int(case)} line {int(line)}: case 1 must rise "
                               "and case 2 must fall")
        lines[int(line)] = abs(error / step) * 100
    if sorted(cases) != list(COLUMN_CASES) or sorted(cases[1]) != sorted(cases[2]):
        raise MeasureError("both cases must be given on the same lines")
    return {"settle_pct": max(max(lines.values()) for lines in cases.values())}


def subcircuit_nets(netlist, cell):
    """Nets of one subcircuit in a SPICE netlist: its ports and every node of its elements
    (an element's words after its name, up to the first parameter; X lines end in a model or
    subcircuit name and other elements may too, which is harmless for a lookup of one net)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            nets = {word.lower() for word in words[2:] if "=" not in word}
        elif nets is not None and head.startswith(".ends"):
            return nets
        elif nets is not None and not head.startswith(("*", ".")):
            for word in words[1:]:
                if "=" in word:
                    break
                nets.add(word.lower())
    if nets is None:
        raise MeasureError(f"no subcircuit {cell} in the run's netlist")
    raise MeasureError(f"subcircuit {cell} has no .ends")


def hold_node(directory):
    path = Path(directory) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"no netlist at {path}")
    if HOLD_NET not in subcircuit_nets(path.read_text(errors="replace"), HOLD_CELL):
        raise MeasureError(f"{HOLD_NET.upper()} is not a net of {HOLD_CELL}, so the bench's hold "
                           "would be a new node that holds nothing")


def amp_figures(text):
    figures = settle_figures(text, AMP_CASES)
    figures["settle_pct"] = max(figures["phi1_pct"], figures["phi2_pct"])
    return figures


# ---- command line ---------------------------------------------------------------------------
def log_text(argument):
    path = Path(argument) if argument else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    return path.read_text(errors="replace")


def main(argv):
    kinds = ("frame", "frame-cells", "power", "inl", "supply", "settle", "amp", "column",
             "startup", "op", "compare")
    if len(argv) < 2 or argv[1] not in kinds or argv[1] == "compare" and len(argv) != 4:
        print("usage: measure.py frame|frame-cells|power|inl|supply|settle|amp|column|startup|op "
              "[LOG]\n"
              "       measure.py compare LOG LOG", file=sys.stderr)
        return 2
    failure = None
    try:
        text = log_text(argv[2] if len(argv) > 2 else None)
        operating_point(text)
        if argv[1] == "op":
            figures = {}
        elif argv[1] == "frame":
            figures = frame_figures(*samples(text, 16))
            figures["unknown_ticks"] = unknown_ticks(printed(text, "unknown_span"))
            if figures["unknown_ticks"]:
                failure = f"a control was unknown in {figures['unknown_ticks']} ticks after reset"
        elif argv[1] == "frame-cells":
            figures = frame_figures(*samples(text, 16))
        elif argv[1] == "compare":
            other = log_text(argv[3])
            operating_point(other)
            figures = largest_difference(samples(text, 16), samples(other, 16))
        elif argv[1] == "power":
            figures = power_figures(text)
        elif argv[1] == "inl":
            figures = inl_figures(*samples(text, 7))
        elif argv[1] == "supply":
            figures = supply_figures(text)
        elif argv[1] == "amp":
            figures = amp_figures(text)
        elif argv[1] == "column":
            figures = column_figures(text)
        elif argv[1] == "startup":
            hold_node(Path(argv[2]).parent if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
            figures = {}
        else:
            figures = settle_figures(text)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"measure.py {argv[1]}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
