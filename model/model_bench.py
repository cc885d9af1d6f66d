#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_bench.py  model parameters from block runs, against the transistors
# ------------------------------------------------------------------------------------------
"""Command of the model bench.

Runs the block decks at the corner that sign-off sets, builds the model from their figures
and the extracted sc_amp's capacitors, and compares its conversion gain with a transistor
gain run. Writes model_params.json to $SIGNOFF_DIR and prints 'name = value' lines.
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import block_runs as runs                      # noqa: E402
import channel_model as model                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_V = 0.02
UNIT_SIZE = 5.71e-6
# the supply bench's own bound on its null reads
NULL_LIMIT_V = runs.measure.NULL_LIMIT_MV * 1e-3


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise runs.BlockRunError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def amplifier_capacitors(netlist_text, unit_f):
    """Cs and Cf of column 0 on each side, MIM units and wiring, from the extraction."""
    lines = runs.subckt_lines(netlist_text, "sc_amp")
    sides = {"p": ({"tp0", "sp"}, {"col0"}, {"outn"}),
             "n": ({"tn0", "sn"}, {"cold0"}, {"outp"})}
    result = {}
    for side, (island, column, output) in sides.items():
        cs, cs_units = runs.capacitance_between(lines, island, column, unit_f, UNIT_SIZE)
        cf, cf_units = runs.capacitance_between(lines, island, output, unit_f, UNIT_SIZE)
        if cs_units == 0 or cf_units == 0:
            raise runs.BlockRunError(f"side {side}: no MIM unit found for Cs or Cf")
        result[side] = (cs, cf)
    return result


def build(figures, capacitors, temp_c):
    """Model parameters and figures from the block runs."""
    pixel, ota, noise, gain = (figures[name] for name in ("pixel", "ota", "noise", "gain"))
    ratio = 0.5 * sum(cs / cf for cs, cf in capacitors.values())
    cf = 0.5 * sum(pair[1] for pair in capacitors.values())
    cs = ratio * cf
    island = noise["island_ff"] * 1e-15
    c_sum = island - cf
    c_pix = pixel["c_pix_ff"] * 1e-15
    a_sf = pixel["a_sf"]
    a0 = ota["a0"]

    gain_v = model.conversion_gain(c_pix, a_sf, cs, cf, c_sum, a0)
    chain_v = noise["chain_uv"] * 1e-6
    terms = model.noise_terms(temp_c, c_pix, cs, cf, c_sum, chain_v, gain_v)
    noise_e = model.noise_total(terms)
    transistor_uv = gain["cg_uv"]
    model_uv = gain_v * 1e6
    return {
        "c_pix": c_pix, "a_sf": a_sf, "cs": cs, "cf": cf, "c_sum": c_sum, "a0": a0,
        "cs_cf": ratio, "chain_v": chain_v, "temp_c": temp_c,
        "model_cg_uv": model_uv, "transistor_cg_uv": transistor_uv,
        "cg_error_pct": 100.0 * abs(model_uv - transistor_uv) / transistor_uv,
        "noise_terms_e": terms, "model_noise_e": noise_e,
        "dynamic_range_db": model.dynamic_range_db(noise_e),
    }


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temp_c = float(env["SIGNOFF_TEMP"])

    decks = [
        ("pixel", ROOT / "model/decks/pixel.sp", ["c_pix_ff", "a_sf"]),
        ("ota", ROOT / "model/decks/ota.sp", ["a0", "c_unit_ff", "cm_error_mv"]),
        ("noise", ROOT / "benches/noise.sp", ["island_ff", "chain_uv", "noise_cg_uv"]),
        ("gain", ROOT / "benches/gain.sp", ["cg_uv"]),
        ("supply", ROOT / "benches/supply.sp", []),
    ]
    figures, logs = {}, {}
    for name, deck, names in decks:
        logs[name], figures[name] = runs.run_deck(name, deck, folder, header, netlist, names)

    steps = runs.read_steps(logs["supply"])
    for null in runs.measure.SUPPLY_NULLS:
        if abs(steps[null][0]) >= NULL_LIMIT_V:
            raise runs.BlockRunError(f"supply null read {null}: {steps[null][0] * 1e3:.4f} mV, "
                                     f"at least {NULL_LIMIT_V * 1e3} mV")
    differential, single = model.step_coupling(steps, STEP_V)
    capacitors = amplifier_capacitors(Path(netlist).read_text(),
                                      figures["ota"]["c_unit_ff"] * 1e-15)
    params = build(figures, capacitors, temp_c)
    params["corner"] = env["SIGNOFF_CORNER"]
    params["supply_differential"] = differential
    params["supply_single_ended"] = single
    params["supply_null_v"] = steps[4][0]
    (folder / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")

    printed = [
        ("cg_error_pct", params["cg_error_pct"]),
        ("model_cg_uv", params["model_cg_uv"]),
        ("transistor_cg_uv", params["transistor_cg_uv"]),
        ("c_pix_ff", params["c_pix"] * 1e15),
        ("a_sf", params["a_sf"]),
        ("cs_cf", params["cs_cf"]),
        ("c_sum_ff", params["c_sum"] * 1e15),
        ("a0", params["a0"]),
        ("model_noise_e", params["model_noise_e"]),
        ("dynamic_range_db", params["dynamic_range_db"]),
    ]
    for name in model.PLACEMENTS:
        printed.append((f"supply_{name}_mv", differential[name] * STEP_V * 1e3))
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except runs.BlockRunError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
