#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# sweep_ripple.py  frame error under sinusoidal VDDA ripple
# ------------------------------------------------------------------------------------------
"""Drives the model's supply part with sinusoidal VDDA ripple over long frames.

Usage: sweep_ripple.py --run NAME --out doc/sweep_ripple.md --png doc/img/sweep_ripple.png
       PARAMS.json [PARAMS.json ...]

Each PARAMS.json is a model bench's model_params.json at one corner. This script wrote
doc/sweep_ripple.md; its table is regenerated with `make sweep-ripple`.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel_model as model                  # noqa: E402

AMPLITUDE_V = 0.02
LIMIT_MV = 1.0
FREQUENCIES = np.logspace(3, 7, 17)
# What the kernel leaves out; the datasheet's supply section prints the same words.
RIPPLE_SCOPE = ("The kernel counts VDDA movement from the end of the signal sample onwards. "
                "Movement before the signal sample shifts a lit pixel's read in proportion to "
                "its charge and is not in it, so these figures understate the error of a lit "
                "frame.")


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"sweep_ripple: no model parameters at {path}")
    try:
        params = json.loads(path.read_text())
        coupling = {name: float(params["supply_differential"][name])
                    for name in model.PLACEMENTS}
        single = {name: float(params["supply_single_ended"][name])
                  for name in model.PLACEMENTS}
        corner = str(params["corner"])
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise SystemExit(f"sweep_ripple: unreadable model parameters {path}: {error}")
    return corner, coupling, single


def sweep(coupling, single, frames):
    """rms and worst pixel error in mV for each frequency, differential and one side."""
    rows = []
    for frequency in FREQUENCIES:
        errors = model.ripple_errors(frequency, AMPLITUDE_V, coupling, frames) * 1e3
        side = model.ripple_errors(frequency, AMPLITUDE_V, single, frames) * 1e3
        rows.append({
            "frequency": frequency,
            "rms_mv": float(np.sqrt(np.mean(errors**2))),
            "worst_mv": float(np.max(np.abs(errors))),
            "single_rms_mv": float(np.sqrt(np.mean(side**2))),
            "single_worst_mv": float(np.max(np.abs(side))),
        })
    return rows


def frequency_label(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:.3g} MHz"
    return f"{frequency / 1e3:.3g} kHz"


def write_table(results, frames, run, path):
    lines = [
        "# Supply ripple over long frames",
        "",
        "<!-- written by model/sweep_ripple.py (make sweep-ripple); do not edit by hand -->",
        "",
        f"The model drives VDDA with a {AMPLITUDE_V * 1e3:.0f} mV peak sine and reads "
        f"{frames} consecutive frames of 16 pixels at each frequency. The coupling of each "
        "placement comes from the model bench's supply run at that corner, on the extracted "
        f"amplifier with nominal devices (run {run}), so mismatch, which the supply row's "
        "samples include, is not in these figures. A point fails when its worst pixel error passes "
        f"{LIMIT_MV:g} mV, the specification's limit for a 20 mV step. The single-ended "
        "columns give the error of OUTP alone, before the twin subtraction.",
        "",
        RIPPLE_SCOPE,
        "",
    ]
    for corner, rows in results.items():
        failures = sum(row["worst_mv"] > LIMIT_MV for row in rows)
        lines += [
            f"## {corner}",
            "",
            f"The table below gives the error at {corner}; {failures} of {len(rows)} "
            "frequencies fail.",
            "",
            "| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |",
            "|-----------|---------|-----------|----------------------|------------------------|--------|",
        ]
        for row in rows:
            result = "fail" if row["worst_mv"] > LIMIT_MV else "pass"
            lines.append(
                f"| {frequency_label(row['frequency'])} | {row['rms_mv']:.4f} | "
                f"{row['worst_mv']:.4f} | {row['single_rms_mv']:.3f} | "
                f"{row['single_worst_mv']:.3f} | {result} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def write_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner, rows in results.items():
        frequency = [row["frequency"] for row in rows]
        line, = axis.loglog(frequency, [row["worst_mv"] for row in rows], marker="o",
                            markersize=3, label=f"{corner} worst")
        axis.loglog(frequency, [row["rms_mv"] for row in rows], linestyle="--",
                    color=line.get_color(), label=f"{corner} rms")
    axis.axhline(LIMIT_MV, color="black", linewidth=0.8)
    axis.set_xlabel("Ripple frequency, Hz")
    axis.set_ylabel("Differential output error, mV")
    axis.set_title("VDDA ripple, 20 mV peak (model)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, format="png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--png")
    parser.add_argument("--frames", type=int, default=1000)
    args = parser.parse_args(argv)
    if args.frames < 1000:
        raise SystemExit("sweep_ripple: at least 1,000 frames a point")

    results = {}
    for path in args.params:
        corner, coupling, single = load_params(path)
        results[corner] = sweep(coupling, single, args.frames)

    # The table and the plot replace the old ones only once both are written.
    outputs = [Path(args.out)] + ([Path(args.png)] if args.png else [])
    partial = [path.with_name(path.name + ".partial") for path in outputs]
    try:
        write_table(results, args.frames, args.run, partial[0])
        if args.png:
            write_plot(results, partial[1])
        for done, path in zip(partial, outputs):
            done.replace(path)
    finally:
        for done in partial:
            done.unlink(missing_ok=True)
    for corner, rows in results.items():
        worst = max(rows, key=lambda row: row["worst_mv"])
        print(f"{corner}: worst {worst['worst_mv']:.4f} mV at "
              f"{frequency_label(worst['frequency'])}")


if __name__ == "__main__":
    main()
