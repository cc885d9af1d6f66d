# ------------------------------------------------------------------------------------------
# test_model.py  known answers of the channel model and its block-run readers
# ------------------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import block_runs as runs                      # noqa: E402
import channel_model as model                  # noqa: E402
import model_bench                             # noqa: E402
import sweep_ripple                            # noqa: E402


# ---- conversion gain -----------------------------------------------------------------------
def test_gain_by_hand():
    # 1.602177e-19 / 30 fF = 5.34059 uV/e-, times 0.8 times 2 = 8.54495 uV/e-; the
    # finite-gain term is 1 + (200 + 100 + 100)/(100 * 2000) = 1.002, so 8.52789 uV/e-.
    gain = model.conversion_gain(c_pix=30e-15, a_sf=0.8, cs=200e-15, cf=100e-15,
                                 c_sum=100e-15, a0=2000)
    assert gain * 1e6 == pytest.approx(8.52789, rel=2e-5)


def test_gain_catches_a_swapped_ratio_and_a_lost_factor():
    right = model.conversion_gain(30e-15, 0.8, 200e-15, 100e-15, 100e-15, 2000)
    swapped = model.conversion_gain(30e-15, 0.8, 100e-15, 200e-15, 100e-15, 2000)
    assert swapped < 0.3 * right
    assert model.conversion_gain(15e-15, 0.8, 200e-15, 100e-15, 100e-15, 2000) == \
        pytest.approx(2 * right, rel=1e-12)


def test_finite_gain_lowers_the_gain():
    ideal = model.conversion_gain(30e-15, 0.8, 200e-15, 100e-15, 100e-15, 1e12)
    finite = model.conversion_gain(30e-15, 0.8, 200e-15, 100e-15, 100e-15, 100)
    assert finite == pytest.approx(ideal / 1.04, rel=1e-9)


# ---- noise ---------------------------------------------------------------------------------
def test_pixel_ktc_by_hand():
    # kT at 27 C is 4.1440e-21 J; four resets on 30 fF give sqrt(4 kT C)/q = 139.18 e-
    terms = model.noise_terms(27.0, 30e-15, 200e-15, 100e-15, 100e-15, 0.0, 8e-6)
    assert terms["pixel_ktc"] == pytest.approx(139.18, rel=1e-3)
    assert terms["chain"] == 0.0


def test_noise_sum_and_range():
    terms = {"a": 3.0, "b": 4.0}
    assert model.noise_total(terms) == pytest.approx(5.0)
    assert model.dynamic_range_db(60.0, full_scale_e=60000) == pytest.approx(60.0)


# ---- supply --------------------------------------------------------------------------------
COUPLING = {"row_reset": 1e-3, "phir_open": 2e-3, "phi2_mid": 4e-3, "phi2_end": 8e-3}


def step_at(tick):
    return lambda t: np.where(t >= tick * model.TICK, 0.02, 0.0)


def test_step_in_each_segment_of_column_0():
    edges = model.read_windows(0)[0] * model.TICK
    for tick, name in [(12.5, "row_reset"), (18.5, "phir_open"), (22.0, "phi2_mid"),
                       (24.8, "phi2_end")]:
        error = model.read_errors(step_at(tick), edges, COUPLING)
        assert error == pytest.approx(0.02 * COUPLING[name])


def test_step_outside_the_read_moves_nothing():
    edges = model.read_windows(0)[0] * model.TICK
    assert model.read_errors(step_at(5.0), edges, COUPLING) == 0.0
    assert model.read_errors(step_at(30.0), edges, COUPLING) == 0.0


def test_falling_step_gives_the_opposite_sign():
    edges = model.read_windows(0)[0] * model.TICK
    rise = model.read_errors(step_at(22.0), edges, COUPLING)

    def fall(t):
        return np.where(t >= 22.0 * model.TICK, -0.02, 0.0)

    assert model.read_errors(fall, edges, COUPLING) == pytest.approx(-rise)


def test_later_columns_hold_longer():
    # a step at tick 27 falls after the transfer of column 0 and in the hold of column 1
    edges = model.read_windows(0)[0] * model.TICK
    assert model.read_errors(step_at(27.0), edges, COUPLING) == 0.0
    edges = model.read_windows(1)[0] * model.TICK
    assert model.read_errors(step_at(27.0), edges, COUPLING) == pytest.approx(0.02 * 1e-3)


def test_step_coupling_reads_the_placements_in_order():
    # placement 4 is the null read and must not reach any coupling
    steps = {0: (1e-6, 1e-3), 1: (2e-6, 2e-3), 2: (3e-6, 3e-3), 3: (4e-6, 4e-3),
             4: (9e-6, 9e-3)}
    differential, single = model.step_coupling(steps, 0.02)
    assert differential["row_reset"] == pytest.approx(5e-5)
    assert differential["phi2_end"] == pytest.approx(1e-4)
    assert differential["phi2_mid"] == pytest.approx(1.5e-4)
    assert differential["phir_open"] == pytest.approx(2e-4)
    assert single["phir_open"] == pytest.approx(0.2)


def test_step_coupling_of_the_recorded_supply_run():
    steps = runs.read_steps((CASES / "supply_ok.log").read_text())
    differential, _ = model.step_coupling(steps, 0.02)
    assert differential["row_reset"] == pytest.approx(steps[0][0] / 0.02)
    assert differential["phir_open"] == pytest.approx(steps[3][0] / 0.02)


def test_frame_times_follow_the_row_schedule():
    times = model.frame_read_times(2) / model.TICK
    assert times.shape == (2, 16, 5)
    first = model.FLUSH_TICKS + model.EXPOSE_TICKS
    assert times[0, 0, 0] == pytest.approx(first + 10)
    assert times[0, 3, 4] == pytest.approx(first + 18 + 33 + 7)
    assert times[0, 4, 0] == pytest.approx(first + 64 + 10)
    assert times[1, 0, 0] - times[0, 0, 0] == pytest.approx(model.FRAME_TICKS)


def test_slow_ripple_errs_less_than_fast_ripple():
    slow = model.ripple_errors(1e3, 0.02, COUPLING, 10)
    fast = model.ripple_errors(5e6, 0.02, COUPLING, 10)
    assert np.max(np.abs(slow)) < 0.01 * np.max(np.abs(fast))


# ---- reading block runs --------------------------------------------------------------------
def test_read_figures_of_a_pixel_run():
    text = (CASES / "model_pixel.log").read_text()
    figures = runs.read_figures(text, ["c_pix_ff", "a_sf"])
    assert figures["c_pix_ff"] == pytest.approx(29.487015736)
    assert figures["a_sf"] == pytest.approx(0.82963099291)


@pytest.mark.parametrize("case", ["model_pixel_missing.log", "model_pixel_nan.log",
                                  "model_pixel_garbled.log"])
def test_missing_or_garbled_figures_fail(case):
    text = (CASES / case).read_text()
    with pytest.raises(runs.BlockRunError):
        runs.read_figures(text, ["c_pix_ff", "a_sf"])


def test_read_steps_of_a_supply_run():
    steps = runs.read_steps((CASES / "supply_ok.log").read_text())
    assert sorted(steps) == [0, 1, 2, 3, 4, 5, 6]


def test_supply_run_with_a_read_missing_fails():
    text = (CASES / "supply_ok.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("step 3"))
    with pytest.raises(runs.BlockRunError):
        runs.read_steps(cut)


# ---- decks and capacitors ------------------------------------------------------------------
def test_flatten_drops_cells_of_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt amp a b\nr1 a b 1k\n.ends amp\n.end\n")
    (tmp_path / "deck.sp").write_text(
        "* title\n.include cells.spice\n.subckt keep x\nc1 x 0 1f\n.ends keep\n"
        "xamp n1 n2 amp\n.end\n")
    lines = runs.flatten(tmp_path / "deck.sp", {"amp"})
    assert lines == [".subckt keep x", "c1 x 0 1f", ".ends keep", "xamp n1 n2 amp"]


def test_flatten_of_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include nothing.spice\n.end\n")
    with pytest.raises(runs.BlockRunError):
        runs.flatten(tmp_path / "deck.sp", set())


def test_capacitors_of_an_extracted_amplifier():
    text = (CASES / "model_sc_amp.spice").read_text()
    capacitors = model_bench.amplifier_capacitors(text, 50e-15)
    cs, cf = capacitors["p"]
    # four half units and 1.5 fF of wiring against two half units and 5 fF of wiring
    assert cs == pytest.approx(201.5e-15)
    assert cf == pytest.approx(105.0e-15)
    cs, cf = capacitors["n"]
    assert cs == pytest.approx(200.0e-15)
    assert cf == pytest.approx(100.25e-15)


def test_amplifier_without_its_feedback_unit_fails():
    text = (CASES / "model_sc_amp.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if "sp OUTN cap_cmim" not in line)
    with pytest.raises(runs.BlockRunError):
        model_bench.amplifier_capacitors(cut, 50e-15)


def test_amplifier_with_a_foreign_capacitor_fails():
    text = (CASES / "model_sc_amp.spice").read_text()
    text = text.replace("X9 sp OUTN cap_cmim l=5.71u w=5.71u", "X9 sp OUTN cap_cmim l=4u w=4u")
    with pytest.raises(runs.BlockRunError):
        model_bench.amplifier_capacitors(text, 50e-15)


# ---- model bench ---------------------------------------------------------------------------
def test_model_bench_without_its_environment_fails(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(runs.BlockRunError):
        model_bench.environment()


def test_build_compares_with_the_transistors():
    figures = {
        "pixel": {"c_pix_ff": 30.0, "a_sf": 0.8},
        "ota": {"a0": 2000.0},
        "noise": {"island_ff": 200.0, "chain_uv": 0.0},
        "gain": {"cg_uv": 8.52789 * 1.01},
    }
    capacitors = {"p": (200e-15, 100e-15), "n": (200e-15, 100e-15)}
    params = model_bench.build(figures, capacitors, 27.0)
    assert params["c_sum"] == pytest.approx(100e-15)
    assert params["model_cg_uv"] == pytest.approx(8.52789, rel=2e-5)
    assert params["cg_error_pct"] == pytest.approx(100 * 0.01 / 1.01, rel=1e-3)


# ---- sweep-ripple --------------------------------------------------------------------------
def test_sweep_ripple_picks_the_worst_pixel(tmp_path):
    quiet = dict(COUPLING, phi2_end=0.0)
    loud = dict(COUPLING, phi2_end=0.05)
    for first, second in [(quiet, loud), (loud, quiet)]:
        results = {}
        for name, coupling in [("first", first), ("second", second)]:
            results[name] = sweep_ripple.sweep(coupling, coupling, 1000)
        worst = {name: max(row["worst_mv"] for row in rows) for name, rows in results.items()}
        louder = "first" if first is loud else "second"
        quieter = "second" if louder == "first" else "first"
        assert worst[louder] > worst[quieter]


def test_sweep_ripple_refuses_few_frames(tmp_path):
    params = tmp_path / "model_params.json"
    params.write_text(json.dumps({"corner": "tt", "supply_differential": COUPLING,
                                  "supply_single_ended": COUPLING}))
    with pytest.raises(SystemExit):
        sweep_ripple.main([str(params), "--run", "x", "--out", str(tmp_path / "a.md"),
                           "--frames", "10"])


def test_sweep_ripple_of_garbled_parameters_fails(tmp_path):
    params = tmp_path / "model_params.json"
    params.write_text('{"corner": "tt", "supply_differential": {"row_reset": 1}}')
    with pytest.raises(SystemExit):
        sweep_ripple.load_params(params)
    with pytest.raises(SystemExit):
        sweep_ripple.load_params(tmp_path / "absent.json")
