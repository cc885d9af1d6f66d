#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# datasheet.py  generates doc/datasheet.md and its pictures from runs/results
# ------------------------------------------------------------------------------------------

import argparse
import csv
import io
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import collect_results as results              # noqa: E402
import measure                                 # noqa: E402
from sweep_ripple import RIPPLE_SCOPE          # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_MV = 20.0
TICK_NS = 15.625
ROW_TICKS = 64
FIGURE_SIZE = (6.0, 3.6)
FIGURE_DPI = 100

LABELS = {
    "conv_gain": "Conversion gain",
    "inl": "Integral nonlinearity",
    "supply_step": "Supply-step error, 20 mV VDDA step",
    "supply_step_stretch": "Supply-step error, 20 mV VDDA step",
    "read_noise": "Read noise",
    "settle_phi1": "PHI1 settling error at 80 ns",
    "settle_phi2": "PHI2 settling error at 80 ns",
    "power": "Power over one row of READ",
    "model_cg": "Model against transistors, conversion gain",
    "read_frame_tt": "Pixels read from a frame",
    "read_frame": "Pixels read from a frame",
    "pm_dm": "Phase margin, differential loop",
    "pm_cm": "Phase margin, common-mode loop",
    "bias_startup": "Bias start-up time",
    "seq_bench": "Sequencer bench failures",
    "seq_checked": "Sequencer bench cycles checked",
    "seq_reset": "Sequencer unknown outputs after reset",
    "slack_setup": "Setup slack of the routed sequencer",
    "slack_hold": "Hold slack of the routed sequencer",
    "route_clean": "Routing DRC and antenna violations",
    "amp_settle": "sc_amp alone, worse phase settling error at 80 ns",
    "overrange_recovery": "Over-range error against the reference read",
}

PLACEMENT_LABELS = {
    "row_reset": "during the row reset",
    "phi2_end": "5 ns before PHI2 ends",
    "phi2_mid": "mid-PHI2",
    "phir_open": "just after PHIR opens",
}

NOISE_LABELS = {
    "pixel_ktc": "pixel kT/C",
    "sampling_ktc": "sampling kT/C",
    "phir_ktc": "PHIR kT/C",
    "chain": "signal chain",
}

ROW_SIGNALS = ("rst", "sel", "cs", "phi1", "phi2", "phir", "valid")

SCHEDULE_ROLES = {
    "RST": "hard reset of the row's pixels",
    "SEL": "row select, overlapping the previous row's at tick 0",
    "PHI1": "samples every column and its dark twin",
    "CS": "column switch, CS[c] closes for column c's transfer",
    "PHI2": "transfer of one column into Cf",
    "PHIR": "reset of Cf and of the CMFB",
    "VALID": "output of one pixel is valid",
}


class DatasheetError(ValueError):
    """A result that is missing or can't be read."""


# ==========================================================================================
# Reading results
# ==========================================================================================

def parse_where(where):
    """(corner, conditions, sample) of a values.csv 'where', e.g. 'tt temp=70 sample 3'."""
    words = where.split()
    if not words:
        raise DatasheetError("empty 'where'")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise DatasheetError(f"where {where!r}: sample is not a number")
        sample, words = int(words[-1]), words[:-2]
    conditions = tuple(words[1:])
    if any("=" not in word for word in conditions):
        raise DatasheetError(f"where {where!r}: not understood")
    return words[0], conditions, sample


def worst(values, row):
    """The value nearest to failing the row: largest for a max, smallest for a min."""
    if not values:
        raise DatasheetError(f"{row['name']}: no values")
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is None:
        raise DatasheetError(f"{row['name']}: the row has no limit")
    return min(values, key=lambda value: min(value - low, high - value))


def spread(by_corner, typical="tt"):
    """(min, typ, max) over the corners; typ is the typical corner's value, or None."""
    if not by_corner:
        raise DatasheetError("no corner")
    numbers = list(by_corner.values())
    return min(numbers), by_corner.get(typical), max(numbers)


def row_figures(row, values):
    """{conditions: {corner: worst value}} of one row, samples reduced to their worst."""
    grouped = {}
    for name, where, value, _unit, _netlist in values:
        if name != row["name"]:
            continue
        corner, conditions, _sample = parse_where(where)
        grouped.setdefault(conditions, {}).setdefault(corner, []).append(value)
    return {conditions: {corner: worst(numbers, row) for corner, numbers in corners.items()}
            for conditions, corners in grouped.items()}


def inl_residue(points):
    """Residue of each point against the line through the end points, in % of full scale."""
    if len(points) < 3:
        raise DatasheetError("INL needs at least three points")
    charges = [charge for charge, _ in points]
    outputs = [output for _, output in points]
    try:
        slope, offset = measure.end_points(charges, outputs)
    except ZeroDivisionError:
        raise DatasheetError("INL end points are equal") from None
    full_scale = abs(slope) * (max(charges) - min(charges))
    if full_scale == 0:
        raise DatasheetError("INL end points are equal")
    return [100.0 * deviation / full_scale
            for deviation in measure.deviations(charges, outputs, slope, offset)]


def read_inl_csv(path):
    text = results.read_text(path)
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != ["charge_e", "output_v"]:
        raise DatasheetError(f"{path}: header is not charge_e,output_v")
    points = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise DatasheetError(f"{path}, line {line}: expected two fields")
        points.append(tuple(results.number(field, f"{path}, line {line}") for field in row))
    if len(points) != results.INL_POINTS:
        raise DatasheetError(f"{path}: {len(points)} points, expected {results.INL_POINTS}")
    return points


def read_flow_txt(path):
    return dict(results.read_flow_log(path))


def limits(path):
    data = tomllib.loads(results.read_text(path))
    return data.get("corner", []), data.get("spec", [])


def load(folder, root=ROOT):
    """Every result the datasheet needs, checked; raises on the first gap."""
    folder = Path(folder)
    run = tomllib.loads(results.read_text(folder / "run.toml"))
    for key in ("name", "commit", "date"):
        if key not in run.get("run", {}):
            raise DatasheetError(f"{folder / 'run.toml'}: no run.{key}")
    corners, channel_rows = limits(root / "signoff/kreadcolumn.limits.toml")
    _, amp_rows = limits(root / "signoff/sc_amp.limits.toml")
    _, recorded_rows = limits(root / "runs/recorded.toml")
    names = [corner["name"] for corner in corners]
    data = {
        "run": run,
        "corners": corners,
        "rows": {"kreadcolumn": channel_rows, "sc_amp": amp_rows, "recorded": recorded_rows},
        "values": {config: results.read_values(folder / f"{config}_values.csv",
                                               empty=config in ("crossings", "overrange"))
                   for config in ("kreadcolumn", "sc_amp", "crossings", "overrange")},
        "models": {name: results.read_model(folder / f"model_{name}.json", name)
                   for name in names},
        "inl": {name: read_inl_csv(folder / f"inl_{name}.csv") for name in names},
        "flow": read_flow_txt(folder / "flow.txt"),
    }
    known = {"kreadcolumn": channel_rows, "sc_amp": amp_rows, "crossings": recorded_rows,
             "overrange": recorded_rows}
    for config, rows in known.items():
        row_names = {row["name"] for row in rows}
        for row, where, *_ in data["values"][config]:
            if row not in row_names:
                raise DatasheetError(f"{config}_values.csv: row {row} is in no limits file")
            parse_where(where)
    return data


# ==========================================================================================
# Sequencer row from Icarus
# ==========================================================================================

_TICK_LINE = re.compile(r"^tick (\d+) (.*)$", re.M)


def sequencer_ticks(build):
    """Every printed tick of the harness as {signal: bit string}."""
    build.mkdir(parents=True, exist_ok=True)
    program = build / "row.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "datasheet_row", "-o", str(program),
         str(ROOT / "scripts/datasheet_row.sv"), str(ROOT / "rtl/sequencer.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise DatasheetError(f"iverilog failed: {compile_run.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if simulation.returncode != 0:
        raise DatasheetError(f"vvp failed: {simulation.stderr.strip()}")
    ticks = []
    for match in _TICK_LINE.finditer(simulation.stdout):
        words = match[2].split()
        ticks.append(dict(zip(words[0::2], words[1::2])))
    if not ticks:
        raise DatasheetError("the sequencer harness printed no ticks")
    return ticks


def read_row(ticks, row=1):
    """The 64 ticks of one READ row, from the tick where pix[3:2] becomes row."""
    def row_of(tick):
        return int(tick["pix"][:2], 2) if tick["frame"] == "1" else None

    starts = [index for index, tick in enumerate(ticks)
              if row_of(tick) == row and (index == 0 or row_of(ticks[index - 1]) != row)]
    if not starts:
        raise DatasheetError(f"row {row} of READ never started")
    start = starts[0]
    window = ticks[start:start + ROW_TICKS]
    if len(window) < ROW_TICKS or any(row_of(tick) != row for tick in window):
        raise DatasheetError(f"row {row} of READ is not {ROW_TICKS} ticks long")
    if row_of(ticks[start + ROW_TICKS]) == row:
        raise DatasheetError(f"row {row} of READ is longer than {ROW_TICKS} ticks")
    traces = {}
    for name in ROW_SIGNALS:
        width = len(window[0][name])
        for bit in range(width):
            label = name.upper() if width == 1 else f"{name.upper()}{bit}"
            traces[label] = [int(tick[name][width - 1 - bit]) for tick in window]
    return traces


def high_spans(trace):
    spans, start = [], None
    for tick, level in enumerate(trace + [0]):
        if level and start is None:
            start = tick
        if not level and start is not None:
            spans.append((start, tick - 1))
            start = None
    return spans


def span_text(spans):
    if not spans:
        return "never"
    return ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in spans)


# ==========================================================================================
# Amplifier waveform
# ==========================================================================================

def amp_waveforms(build):
    """{point: (times, phases)} of the settle deck, rerun with its waveforms written."""
    out = build / "amp"
    command = ["signoff", "sim", "signoff/sc_amp.toml", "amp", "--corner", "tt", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    spiceinit = out / "spice/.spiceinit"
    results.read_text(spiceinit)
    points = sorted(path for path in (out / "spec/amp").iterdir() if path.is_dir())
    if not points:
        raise DatasheetError(f"{out / 'spec/amp'}: no run folders")
    waves = {}
    for point in points:
        deck = results.read_text(point / "run.sp")
        work = build / f"wave_{point.name}"
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, work / ".spiceinit")
        data = work / "wave.txt"
        deck, included = re.subn(r"(?m)^\.include cells\.spice$",
                                 f".include {(point / 'cells.spice').resolve()}", deck)
        anchor = re.search(r"(?m)^let held = .*$", deck)
        if included != 1 or not anchor:
            raise DatasheetError(f"{point / 'run.sp'}: no '.include cells.spice' or 'let held'")
        added = (f"\nwrdata {data.resolve()} held vdiff\n"
                 "echo \"phases $&start1 $&final1 $&start2 $&final2\"")
        deck = deck[:anchor.end()] + added + deck[anchor.end():]
        (work / "run.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                             text=True)
        (work / "run.log").write_text(run.stdout + run.stderr)
        phases = re.search(r"^phases (\S+) (\S+) (\S+) (\S+)\s*$", run.stdout, re.M)
        if run.returncode != 0 or not phases:
            raise DatasheetError(f"ngspice rerun in {work} failed; see {work / 'run.log'}")
        columns = [line.split() for line in results.read_text(data).splitlines()
                   if line.strip()]
        if not columns or any(len(line) != 4 for line in columns):
            raise DatasheetError(f"{data}: expected four columns")
        times = [float(line[0]) for line in columns]
        held = [float(line[1]) for line in columns]
        vdiff = [float(line[3]) for line in columns]
        waves[point.name] = (times, held, vdiff, [float(value) for value in phases.groups()])
    return waves


def settling_error(times, trace, start, final):
    """Error against the value at final, in % of the step from start, after start."""
    def at(instant):
        index = min(range(len(times)), key=lambda i: abs(times[i] - instant))
        return trace[index]

    first, last = at(start), at(final)
    step = abs(last - first)
    if step == 0:
        raise DatasheetError("a settling phase does not move")
    picked = [(time - start, 100.0 * abs(value - last) / step)
              for time, value in zip(times, trace) if start < time <= final]
    return [time for time, _ in picked], [error for _, error in picked]


# ==========================================================================================
# Pictures
# ==========================================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    pyplot().close(figure)


def plot_inl(data, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for corner, points in data["inl"].items():
        charges = [charge / 1e3 for charge, _ in points]
        top.plot(charges, [output * 1e3 for _, output in points], marker="o", label=corner)
        bottom.plot(charges, inl_residue(points), marker="o", label=corner)
    top.set_ylabel("output, mV")
    bottom.set_ylabel("residue, % FS")
    bottom.set_xlabel("charge, ke-")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    save(figure, path)


def plot_settling(waves, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for point, (times, held, vdiff, (start1, final1, start2, final2)) in waves.items():
        label = point.replace("tt_temp_", "") + " C"
        for name, trace, start, final in (("PHI1", held, start1, final1),
                                          ("PHI2", vdiff, start2, final2)):
            ticks, errors = settling_error(times, trace, start, final)
            axis.semilogy([tick * 1e9 for tick in ticks], [max(e, 1e-5) for e in errors],
                          label=f"{name}, {label}")
    axis.axvline(80, color="grey", linestyle=":")
    axis.axhline(0.1, color="grey", linestyle="--")
    axis.set_xlabel("time from the start of the phase, ns")
    axis.set_ylabel("error, % of step")
    axis.set_ylim(1e-5, 200)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, path)


def plot_noise(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    corners = list(data["models"])
    width = 0.8 / (len(NOISE_LABELS) + 1)
    for index, (key, label) in enumerate(NOISE_LABELS.items()):
        axis.bar([place + index * width for place in range(len(corners))],
                 [data["models"][corner]["noise_terms_e"][key] for corner in corners],
                 width, label=label)
    axis.bar([place + len(NOISE_LABELS) * width for place in range(len(corners))],
             [data["models"][corner]["model_noise_e"] for corner in corners], width,
             label="total", color="black")
    axis.set_xticks([place + 0.4 - width / 2 for place in range(len(corners))], corners)
    axis.set_ylabel("e- rms")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    save(figure, path)


def plot_supply(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    corners = list(data["models"])
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        coupling = data["models"][corner]["supply_differential"]
        axis.bar([place + index * width for place in range(len(PLACEMENT_LABELS))],
                 [coupling[name] * STEP_MV for name in PLACEMENT_LABELS], width, label=corner)
    axis.set_xticks([place + 0.4 - width / 2 for place in range(len(PLACEMENT_LABELS))],
                    list(PLACEMENT_LABELS.values()), fontsize=8)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_ylabel("differential error, mV")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    save(figure, path)


def plot_row(traces, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    names = list(traces)
    for index, name in enumerate(names):
        level = len(names) - 1 - index
        axis.step(range(ROW_TICKS + 1), [level + 0.7 * bit for bit in traces[name] +
                                         traces[name][-1:]], where="post", linewidth=1.2)
    axis.set_yticks([len(names) - 1 - index + 0.35 for index in range(len(names))], names,
                    fontsize=7)
    axis.set_xlim(0, ROW_TICKS)
    axis.set_xticks(range(0, ROW_TICKS + 1, 8))
    axis.set_xlabel(f"tick of the row ({TICK_NS} ns)")
    axis.grid(alpha=0.3, axis="x")
    save(figure, path)


# ==========================================================================================
# Text
# ==========================================================================================

def figure_text(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.3g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def conditions_text(conditions, row):
    words = []
    for condition in conditions:
        name, value = condition.split("=", 1)
        words.append(f"{value} C" if name == "temp" else f"{name} {value}")
    if row.get("samples"):
        words.append(f"worst of {row['samples']} mismatch samples")
    if row.get("corners") and len(row["corners"]) == 1:
        words.append(f"{row['corners'][0]} only")
    return ", ".join(words)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def source_of(data, config, row):
    bench = row["figure"].split(".", 1)[0]
    sources = data["run"].get("sources", {}).get(config, {})
    if bench not in sources:
        return "not recorded"
    return f"{sources[bench]}, run {data['run']['run']['name']}"


def electrical_rows(data):
    lines = []
    for config in ("kreadcolumn", "sc_amp"):
        for row in data["rows"][config]:
            label = LABELS.get(row["name"], row["name"]) + " (stretch)" * bool(row.get("stretch"))
            figures = row_figures(row, data["values"][config])
            if not figures:
                lines.append([label, conditions_text((), row), "",
                              f"not measured in run {data['run']['run']['name']}", "",
                              limit_text(row), row.get("unit", ""), ""])
                continue
            for conditions, by_corner in sorted(figures.items()):
                low, typical, high = spread(by_corner)
                single = len(by_corner) == 1
                lines.append([label, conditions_text(conditions, row),
                              "" if single else figure_text(low),
                              "not measured" if typical is None else figure_text(typical),
                              "" if single else figure_text(high), limit_text(row),
                              row.get("unit", ""), source_of(data, config, row)])
    return lines


def pivot(data, config, rows):
    """One line per row and condition, one column per corner of the values."""
    corners = []
    for _name, where, *_ in data["values"][config]:
        corner = parse_where(where)[0]
        if corner not in corners:
            corners.append(corner)
    lines = []
    for row in rows:
        for conditions, by_corner in sorted(row_figures(row, data["values"][config]).items()):
            label = LABELS.get(row["name"], row["name"])
            if conditions:
                label += f" ({conditions_text(conditions, {})})"
            lines.append([label, *[figure_text(by_corner.get(corner)) for corner in corners],
                          limit_text(row), row.get("unit", "")])
    return corners, lines


def pins():
    group = [
        ("E0 to E15", "input", "VDDA", "a-Se pixel electrodes of the 4x4 array"),
        ("ED0 to ED3", "input", "VDDA", "electrodes of the shielded dark pixels, one a row"),
        ("OUTP, OUTN", "output", "VDDA", "differential output of the switched-capacitor amplifier"),
        ("clk", "input", "VDDD", "64 MHz sequencer clock, one tick a period"),
        ("rst_n", "input", "VDDD", "asynchronous reset, active low"),
        ("expose", "input", "VDDD", "exposure request, holds the sequencer in EXPOSE while high"),
        ("valid", "output", "VDDD", "high in the last tick of each pixel's transfer"),
        ("pix[3:0]", "output", "VDDD", "row (pix[3:2]) and column (pix[1:0]) of the pixel being read"),
        ("exp", "output", "VDDD", "high during EXPOSE"),
        ("frame", "output", "VDDD", "high during READ"),
        ("VDDA", "supply", "", "3.3 V analog supply"),
        ("VDDD", "supply", "", "1.2 V logic supply"),
        ("VSS", "supply", "", "ground"),
    ]
    return group


def check_ports(root=ROOT):
    """The pin table's names against the ports of spice/kreadcolumn.spice."""
    text = results.read_text(root / "spice/kreadcolumn.spice")
    match = re.search(r"(?ims)^\.subckt kreadcolumn (.*?)\n(?!\+)", text)
    if not match:
        raise DatasheetError("spice/kreadcolumn.spice: no .subckt kreadcolumn")
    ports = match[1].replace("\n+", " ").split()
    expected = ([f"E{index}" for index in range(16)] + [f"ED{index}" for index in range(4)] +
                ["OUTP", "OUTN", "clk", "rst_n", "expose", "valid"] +
                [f"pix{index}" for index in range(4)] +
                ["exp", "frame", "VDDA", "VDDD", "VSS"])
    if ports != expected:
        raise DatasheetError(f"the top level's ports changed: {' '.join(ports)}")


def pending_lines(root=ROOT):
    lines = results.read_text(root / "signoff/pending").splitlines()
    return [line.rstrip() for line in lines if line.strip() and not line.startswith("#")]


def write_markdown(data, traces, images, path):
    run = data["run"]["run"]
    name = run["name"]
    signoff = data["run"].get("signoff", {})
    corners = data["corners"]
    models = data["models"]
    text = [
        "<!-- generated by scripts/datasheet.py (make datasheet) from runs/results; "
        "do not edit by hand -->",
        "",
        "# kreadcolumn datasheet",
        "",
        f"Figures come from sign-off run {name} (commit {run['commit'][:7]}, {run['date']}) "
        "unless a table says otherwise. Each figure names its source: the extracted "
        "amplifier (C-only extraction of the drawn sc_amp, the other cells as schematics), "
        "the schematic, or the Python error-and-noise model.",
        "",
    ]

    # 1. description
    text += [
        "## 1. Description",
        "",
        "kreadcolumn is a readout channel for a direct-conversion amorphous-selenium X-ray "
        "flat panel, built at transistor level on IHP SG13G2. A group of 4x4 "
        "three-transistor pixels is read at 4 Mpixel/s through one fully differential "
        "switched-capacitor amplifier. Every pixel is sampled against a shielded dark pixel "
        "of the same row, at the same instants and through a twin path. A supply step that "
        "falls between the signal and reset samples therefore reaches both amplifier inputs "
        "as common mode, and its rejection is the channel's headline figure.",
        "",
        "The block diagram below follows the signal from the electrodes to the differential "
        "output.",
        "",
        "```",
        " a-Se E[15:0] -> pixel array, 4 active columns -> COL[c] -> Cs_p[c] -CS[c]-> SP -+",
        " dark ED[3:0] -> pixel array, dark column      -> COLD   -> Cs_n[c] -CS[c]-> SN -+-> OTA -> OUTP, OUTN",
        "                 col_sink x5 (cascoded)                      Cf_p SP->OUTN, Cf_n SN->OUTP, PHIR resets",
        "                                                             switched-capacitor CMFB sets the output CM",
        " sequencer (sg13g2_stdcell, 64 MHz) -> row_driver -> RSTB[3:0], SEL[3:0]",
        "                               -> clk_driver -> CS/CSB[3:0], PHI1, PHI2, PHIR (3.3 V)",
        " bias: constant-gm core with start-up; rppd ladder across VDDA for VRST, VAB and VCM",
        "```",
        "",
    ]

    # 2. pins
    text += ["## 2. Pins", "",
             "The top level (kreadcolumn) has the pins below.", ""]
    text += table(["Pin", "Direction", "Domain", "Function"], pins())
    text += [""]

    # 3. operating conditions
    vdda = [corner["vdd"] for corner in corners]
    vddd = [corner["params"]["vddd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    text += [
        "## 3. Operating conditions",
        "",
        f"The channel is specified for VDDA from {min(vdda):g} to {max(vdda):g} V, VDDD from "
        f"{min(vddd):g} to {max(vddd):g} V and {min(temps):g} to {max(temps):g} C. Every row "
        "of the specification is judged at the three corners below.",
        "",
    ]
    text += table(["Corner", "Devices", "Resistors, capacitors, HBT", "VDDA, V", "VDDD, V",
                   "Temperature, C"],
                  [[corner["name"], corner["process"],
                    f"{corner['res']}, {corner['cap']}, {corner['hbt']}", f"{corner['vdd']:g}",
                    f"{corner['params']['vddd']:g}", f"{corner['temp']:g}"]
                   for corner in corners])
    text += [
        "",
        "OUTP and OUTN must each be loaded by the next stage's 1 pF sampler in every phase. "
        "Every figure is for that load, and with no load the differential loop's phase "
        "margin in the reset state falls below the specification's 60 deg.",
        "",
        "Every figure is for an integration of at most 3.6 us, the longest that the benches "
        "run. The sensor model's 1 pA dark current adds 6,240 e- a millisecond to every "
        "pixel, dark ones included, and a 30 ms exposure at that current saturates the "
        "pixels, so the channel then fails to read them.",
        "",
    ]

    # 4. electrical characteristics
    verdicts = ", ".join(f"{config} {entries.get('verdict', 'not recorded')}"
                         for config, entries in signoff.items())
    text += [
        "## 4. Electrical characteristics",
        "",
        "The table below gives every row of the specification. Min and max are taken over "
        "the three corners and typ is the tt figure. A row with mismatch samples gives the "
        "worst sample at each corner. Stretch rows gate nothing. "
        f"The verdicts of run {name} were: {verdicts}.",
        "",
    ]
    text += table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"],
                  electrical_rows(data))
    text += ["", f"![Output and INL residue against charge, run {name}]({images['inl']})", "",
             f"The picture above gives the inl bench's output and its residue against the line "
             f"through the end points, at each corner of run {name} (extracted amplifier).",
             "",
             f"![PHI1 and PHI2 settling at tt]({images['settle']})", "",
             "The settling picture comes from a rerun of the amp bench at tt (extracted sc_amp "
             "alone), made when this datasheet was generated, with its waveforms written out. "
             "The dotted line marks 80 ns and the dashed line the 0.1 % limit.", ""]

    # 5. timing
    schedule = []
    for label in ("RST", "SEL", "PHI1", "CS", "PHI2", "PHIR", "VALID"):
        for trace in [key for key in traces if re.fullmatch(rf"{label}\d?", key)]:
            schedule.append([trace, span_text(high_spans(traces[trace])),
                             SCHEDULE_ROLES[label]])
    text += [
        "## 5. Row timing",
        "",
        f"A row of READ lasts {ROW_TICKS} ticks of {TICK_NS} ns. The diagram is drawn from an "
        "Icarus simulation of the sequencer RTL over the second row of a frame (row 1), "
        "with tick 0 at the edge on which the row address changes.",
        "",
        f"![Row timing]({images['row']})",
        "",
        "The table below gives the ticks in which each control is high in that row.",
        "",
    ]
    text += table(["Signal", "High in ticks", "Function"], schedule)
    text += [""]

    # 6. noise
    noise_row = next(row for row in data["rows"]["kreadcolumn"] if row["name"] == "read_noise")
    measured = {}
    for by_corner in row_figures(noise_row, data["values"]["kreadcolumn"]).values():
        measured |= by_corner
    text += [
        "## 6. Noise",
        "",
        "The model adds four uncorrelated terms, referred to the input in electrons rms. "
        "Each model figure is at the corner's own temperature. The read-noise row of the "
        "specification is the transistor estimate at 70 C (noise bench), and the dynamic "
        "range is 60,000 e- full scale over the model's total. The table below gives the "
        f"terms at each corner of run {name}.",
        "",
    ]
    text += table(["Corner", "Temperature, C", *NOISE_LABELS.values(), "Model total",
                   "Read-noise row at 70 C", "Dynamic range, dB"],
                  [[corner, f"{params['temp_c']:g}",
                    *[figure_text(params["noise_terms_e"][key]) for key in NOISE_LABELS],
                    figure_text(params["model_noise_e"]),
                    figure_text(measured.get(corner)) or "not measured",
                    f"{params['dynamic_range_db']:.1f}"]
                   for corner, params in models.items()])
    text += ["", f"![Noise terms by corner]({images['noise']})", ""]

    # 7. supply
    step_row = next(row for row in data["rows"]["kreadcolumn"] if row["name"] == "supply_step")
    steps = {}
    for by_corner in row_figures(step_row, data["values"]["kreadcolumn"]).values():
        steps |= by_corner
    text += [
        "## 7. Supply rejection",
        "",
        f"A 20 mV VDDA step is placed once in a judged read. The supply-step row gives the "
        f"worst differential output change over its {step_row.get('samples', 0)} mismatch "
        f"samples at each corner of run {name} (extracted amplifier), against the "
        f"specification's {step_row['max']:g} mV.",
        "",
    ]
    text += table(["Corner", "Worst step error, mV"],
                  [[corner["name"], figure_text(steps.get(corner["name"])) or "not measured"]
                   for corner in corners])
    text += [
        "",
        "The model's nominal error for the same step at each placement is its coupling "
        "(from the model bench's supply run on nominal devices) times 20 mV. The "
        "single-ended figure is the change of OUTP alone, which the twin subtraction "
        "removes. The table below gives both.",
        "",
    ]
    header = ["Placement"] + [f"{corner}, differential, uV" for corner in models] + \
             [f"{corner}, OUTP alone, mV" for corner in models]
    lines = []
    for key, label in PLACEMENT_LABELS.items():
        lines.append([label] +
                     [f"{models[c]['supply_differential'][key] * STEP_MV * 1e3:.2f}" for c in models] +
                     [f"{models[c]['supply_single_ended'][key] * STEP_MV:.3f}" for c in models])
    text += table(header, lines)
    text += [
        "",
        f"![Model supply error by placement and corner]({images['supply']})",
        "",
        "The error under sinusoidal VDDA ripple against frequency is given in "
        "[Supply ripple over long frames](sweep_ripple.md), with its picture below. "
        + RIPPLE_SCOPE,
        "",
        "![Supply ripple against frequency](img/sweep_ripple.png)",
        "",
    ]

    # 8. crossings and over-range
    recorded = data["run"].get("recorded", {})
    text += ["## 8. Crossings and over-range", ""]
    for config, words in (("crossings", "at the process, supply and temperature crossings "
                           "that the three corners miss"),
                          ("overrange", "of the over-range reads at the three corners")):
        corner_names, lines = pivot(data, config, data["rows"]["recorded"])
        target = recorded.get(config, "a recorded run")
        scope = (" The figure is for the pixel transferred after the over-range pixel and "
                 "for the next read. A pixel of the same row transferred before it moves more "
                 "and is not covered." if config == "overrange" else "")
        text += [f"The table below gives the figures {words}, from `{target}` on the "
                 f"extracted amplifier, against the project's own rows.{scope}", ""]
        text += table(["Figure", *corner_names, "Limit", "Unit"], lines) if lines else \
            [f"The {config} run recorded no figure against a row of its own."]
        text += [""]

    # 9. layout
    amp = signoff.get("sc_amp", {})
    area = amp.get("sc_amp.area_um2")
    wiring = amp.get("sc_amp.wiring_fF")
    text += [
        "## 9. Layout",
        "",
        "The amplifier sc_amp is drawn by a Magic script: a common-centroid capacitor "
        "array with a dummy ring and a dummy column beside Cf, an ABBA input pair, twin "
        "switches mirrored about one axis and grounded shields between the switch lines.",
        "",
        "![sc_amp layout](img/sc_amp_layout.png)",
        "",
        f"The table below gives the drawn cell's sign-off in run {name}.",
        "",
    ]
    text += table(["Item", "Result"], [
        ["verdict of sc_amp", amp.get("verdict", "not recorded")],
        ["DRC", amp.get("drc", "not recorded")],
        ["LVS", amp.get("lvs", "not recorded")],
        ["extraction", amp.get("pex", "not recorded")],
        ["area, um2", f"{area:,.0f}" if area is not None else "not recorded"],
        ["extracted wiring, fF", f"{wiring:,.0f}" if wiring is not None else "not recorded"],
    ])
    text += [""]

    # 10. sequencer implementation
    flow = data["flow"]
    text += [
        "## 10. Sequencer implementation",
        "",
        "The sequencer is synthesised to sg13g2_stdcell and placed and routed by the kit's "
        "stock OpenROAD flow, timed at its slow and fast corners with a 5 % derate. The "
        "sequencer bench is then run on the routed netlist. The table below gives the flow "
        f"bench's figures in run {name}.",
        "",
    ]
    text += table(["Figure", "Value"], [
        ["worst setup slack, ns", flow["setup_slack_ns"]],
        ["worst hold slack, ns", flow["hold_slack_ns"]],
        ["routing DRC and antenna violations", flow["violations"]],
        ["routed netlist, bench failures", flow["routed_failures"]],
        ["routed netlist, cycles checked", flow["routed_cycles_checked"]],
        ["routed netlist, unknown outputs", flow["routed_unknowns"]],
    ])
    text += [""]

    # 11. open items
    text += [
        "## 11. Open items",
        "",
        "The open items of the project's pending list, as committed with this datasheet, "
        "are printed below.",
        "",
        "```",
        *pending_lines(),
        "```",
        "",
    ]
    Path(path).write_text("\n".join(text))


# ==========================================================================================
# Main
# ==========================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from runs/results")
    parser.add_argument("--results", default=str(ROOT / "runs/results"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--images", default=str(ROOT / "doc/img"))
    parser.add_argument("--build", default=str(ROOT / "build/datasheet"))
    args = parser.parse_args(argv)
    try:
        check_ports()
        data = load(args.results)
        build = Path(args.build)
        traces = read_row(sequencer_ticks(build))
        waves = amp_waveforms(build)
        images = Path(args.images)
        images.mkdir(parents=True, exist_ok=True)
        names = {"inl": "datasheet_inl.png", "settle": "datasheet_settling.png",
                 "noise": "datasheet_noise.png", "supply": "datasheet_supply.png",
                 "row": "datasheet_row.png"}

        # Pictures and text replace the old ones only once every one of them is written.
        with tempfile.TemporaryDirectory(dir=images, prefix=".partial") as partial:
            partial = Path(partial)
            plot_inl(data, partial / names["inl"])
            plot_settling(waves, partial / names["settle"])
            plot_noise(data, partial / names["noise"])
            plot_supply(data, partial / names["supply"])
            plot_row(traces, partial / names["row"])
            relative = {key: f"img/{value}" for key, value in names.items()}
            write_markdown(data, traces, relative, partial / "datasheet.md")
            for name in names.values():
                (partial / name).replace(images / name)
            (partial / "datasheet.md").replace(args.out)
    except (DatasheetError, results.ResultError, OSError, tomllib.TOMLDecodeError,
            KeyError, StopIteration) as error:
        print(f"datasheet: {error!r}" if isinstance(error, (KeyError, StopIteration))
              else f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out} and {len(names)} pictures in {args.images}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
