# ------------------------------------------------------------------------------------------
# test_measure.py  tests of the bench figures in scripts/measure.py
# ------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CHARGES = [60000, 0, 28000, 44000, 8000, 52000, 20000, 36000, 56000, 4000, 40000, 12000, 24000, 48000, 16000, 32000]


def frame_log(gain, offset=0.004, bump=None, drop=None, unknown="0.000000e+00"):
    lines = [] if unknown is None else [f"unknown_span = {unknown}"]
    for pixel, charge in enumerate(CHARGES):
        if pixel == drop:
            continue
        value = offset + gain * charge + (bump[1] if bump and bump[0] == pixel else 0)
        lines.append(f"sample {pixel} {charge} {value:.9g}")
    return "\n".join(lines) + "\n"


def run(kind, path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), kind, str(path)],
                          capture_output=True, text=True)


# ---- frame ----------------------------------------------------------------------------------
def test_frame_linear_gain():
    figures = measure.frame_figures(*measure.samples(frame_log(9e-6), 16))
    assert figures["pixels_ok"] == 16
    assert figures["cg_fit_uv"] == pytest.approx(9.0, rel=1e-6)
    assert figures["inl_fit_pct"] < 1e-4


def test_frame_one_pixel_off_by_two_percent():
    # 2 % of full scale (60,000 e- at 9 uV/e- is 0.54 V) on the pixel after full scale
    figures = measure.frame_figures(*measure.samples(frame_log(9e-6, bump=(1, 0.0108)), 16))
    assert figures["pixels_ok"] == 15
    assert 1.5 < figures["inl_fit_pct"] < 2.0


def test_frame_gain_outside_window_counts_nothing():
    doubled = measure.frame_figures(*measure.samples(frame_log(18e-6), 16))
    assert doubled["cg_fit_uv"] == pytest.approx(18.0, rel=1e-6)
    assert doubled["pixels_ok"] == 0
    inverted = measure.frame_figures(*measure.samples(frame_log(-9e-6), 16))
    assert inverted["cg_fit_uv"] == pytest.approx(-9.0, rel=1e-6)
    assert inverted["pixels_ok"] == 0


def test_frame_missing_pixel_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6, drop=12))
    result = run("frame", path)
    assert result.returncode != 0 and "pixel_ok" not in result.stdout
    assert "expected samples" in result.stderr


def test_frame_garbled_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6).replace("sample 7 36000", "sample 7 36000 0.1 extra"))
    assert run("frame", path).returncode != 0


def test_frame_without_log_fails(tmp_path):
    result = run("frame", tmp_path / "absent.log")
    assert result.returncode != 0 and result.stdout == ""


def test_frame_prints_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(8e-6))
    result = run("frame", path)
    assert result.returncode == 0
    assert "pixels_ok = 16" in result.stdout
    assert "cg_fit_uv = 8" in result.stdout


# ---- unknown controls in the frame --------------------------------------------------------
@pytest.mark.parametrize("span, ticks", [(0.0, 0), (-2e-9, 0), (4e-4, 0), (0.3, 1), (1.0, 1), (2.0, 2), (12.4, 13)])
def test_unknown_ticks_from_span(span, ticks):
    assert measure.unknown_ticks(span) == ticks


def test_known_flag_longer_than_run_fails():
    with pytest.raises(measure.MeasureError, match="longer than the run"):
        measure.unknown_ticks(-0.5)


def test_frame_clean_controls_print_zero(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6))
    result = run("frame", path)
    assert result.returncode == 0
    assert "unknown_ticks = 0" in result.stdout


def test_frame_with_unknown_ticks_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6, unknown="2.000000e+00"))
    result = run("frame", path)
    assert result.returncode != 0
    assert "unknown_ticks = 2" in result.stdout
    assert "unknown in 2 ticks" in result.stderr


def test_frame_without_unknown_span_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6, unknown=None))
    result = run("frame", path)
    assert result.returncode != 0 and "unknown_span" in result.stderr


@pytest.mark.parametrize("value", ["nan", "failed", "1.0 extra"])
def test_frame_garbled_unknown_span_fails(tmp_path, value):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6, unknown=value))
    assert run("frame", path).returncode != 0


def test_frame_unknown_span_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6) + "unknown_span = 0\n")
    assert run("frame", path).returncode != 0


def test_frame_cells_needs_no_known_flag(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6, unknown=None))
    result = run("frame-cells", path)
    assert result.returncode == 0
    assert "pixels_ok = 16" in result.stdout and "unknown_ticks" not in result.stdout


# ---- power ----------------------------------------------------------------------------------
def test_power_case():
    # 3.3 V at 0.5 mA and 1.2 V at 0.1 mA
    figures = measure.power_figures((CASES / "power_row.log").read_text())
    assert figures["power_mw"] == pytest.approx(1.77, rel=1e-6)


def test_power_prints_figure():
    result = run("power", CASES / "power_row.log")
    assert result.returncode == 0
    assert result.stdout == "power_mw = 1.77\n"


def test_power_of_each_rail_counts():
    only_logic = "rail vdda 3.3 -0.0\nrail vddd 1.2 -2.5e-4\n"
    assert measure.power_figures(only_logic)["power_mw"] == pytest.approx(0.3)
    only_analog = "rail vddd 1.2 -0.0\nrail vdda 3.0 -6.0e-4\n"
    assert measure.power_figures(only_analog)["power_mw"] == pytest.approx(1.8)


def test_power_with_sinking_source_fails():
    text = (CASES / "power_row.log").read_text().replace("rail vdda 3.3 -5.0", "rail vdda 3.3 5.0")
    with pytest.raises(measure.MeasureError, match="takes power"):
        measure.power_figures(text)


def test_power_missing_rail_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in (CASES / "power_row.log").read_text().splitlines()
                              if not line.startswith("rail vddd")))
    result = run("power", path)
    assert result.returncode != 0 and "expected rails" in result.stderr


@pytest.mark.parametrize("line", ["rail vdda 3.3", "rail vdda 3.3 -5e-4 x", "rail vdda 3.3 nan",
                                  "rail vdda 3.3 failed", "rail vddx 3.3 -5e-4", "rail vddd 1.2 -1e-4"])
def test_power_garbled_rail_fails(line):
    text = (CASES / "power_row.log").read_text() + line + "\n"
    with pytest.raises(measure.MeasureError):
        measure.power_figures(text)


def test_power_transient_operating_point_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Transient op started\n" + (CASES / "power_row.log").read_text())
    assert run("power", path).returncode != 0


# ---- frame against frame ------------------------------------------------------------------
def test_compare_largest_difference_in_both_orders():
    plain = measure.samples(frame_log(9e-6), 16)
    shifted = measure.samples(frame_log(9e-6, bump=(5, -0.0021)), 16)
    forward = measure.largest_difference(plain, shifted)
    backward = measure.largest_difference(shifted, plain)
    for figures in (forward, backward):
        assert figures["largest_difference_mv"] == pytest.approx(2.1, rel=1e-6)
        assert figures["worst_pixel"] == 5


def test_compare_picks_the_worst_pixel():
    base = measure.samples(frame_log(9e-6), 16)
    small = measure.samples(frame_log(9e-6, bump=(2, 0.0005)), 16)
    wide = measure.samples(frame_log(9e-6, bump=(14, 0.0030)), 16)
    assert measure.largest_difference(small, wide)["worst_pixel"] == 14
    assert measure.largest_difference(base, small)["largest_difference_mv"] == pytest.approx(0.5, rel=1e-6)


def test_compare_runs_on_two_logs(tmp_path):
    first, second = tmp_path / "cosim.log", tmp_path / "cells.log"
    first.write_text(frame_log(9e-6))
    second.write_text(frame_log(9e-6, offset=0.005))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "compare", str(first), str(second)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "largest_difference_mv = 1" in result.stdout


def test_compare_with_missing_pixel_fails(tmp_path):
    first, second = tmp_path / "cosim.log", tmp_path / "cells.log"
    first.write_text(frame_log(9e-6))
    second.write_text(frame_log(9e-6, drop=3))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "compare", str(first), str(second)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_compare_needs_two_logs(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(frame_log(9e-6))
    assert run("compare", path).returncode == 2


# ---- integral nonlinearity ------------------------------------------------------------------
def test_inl_bowed_case():
    # 30,000 e- reads 2.1 mV low against the 0.54 V end-point line
    figures = measure.inl_figures(*measure.samples((CASES / "inl_bowed.log").read_text(), 7))
    assert figures["inl_pct"] == pytest.approx(0.0021 / 0.54 * 100, rel=1e-3)
    assert figures["cg_endpoint_uv"] == pytest.approx(9.0, rel=1e-6)


def test_inl_of_straight_line_is_zero():
    x = [10000 * k for k in range(7)]
    figures = measure.inl_figures(x, [0.1 - 8e-6 * value for value in x])
    assert figures["inl_pct"] < 1e-9
    assert figures["cg_endpoint_uv"] == pytest.approx(-8.0)


# ---- supply step ----------------------------------------------------------------------------
def supply_case(name):
    return (CASES / name).read_text()


def test_supply_worst_placement_on_column_0():
    figures = measure.supply_figures(supply_case("supply_placements.log"))
    assert figures["step_mv"] == pytest.approx(0.65)
    assert figures["single_ended_mv"] == pytest.approx(7.5)
    assert figures["null_mv"] == pytest.approx(0.003)


def test_supply_worst_placement_on_column_3():
    figures = measure.supply_figures(supply_case("supply_column3_worst.log"))
    assert figures["step_mv"] == pytest.approx(0.85)
    assert figures["single_ended_mv"] == pytest.approx(6.0)
    assert figures["null_mv"] == pytest.approx(0.004)


def test_supply_figure_by_placement_keeps_its_sign():
    figures = measure.supply_figures(supply_case("supply_placements.log"))
    by_placement = {name: figures[f"{name}_mv"] for name in measure.SUPPLY_PLACEMENTS.values()}
    assert by_placement == pytest.approx({"row_reset": 0.2, "phi2_end": -0.65, "phi2_mid": 0.3,
                                          "phir_open": 0.1, "other_transfer": -0.4})


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.4], [-0.9, 0.4, 0.2], [0.4, 0.2, 0.9]])
def test_worst_magnitude_in_any_order(values):
    assert measure.worst_magnitude(values) == pytest.approx(0.9)


def test_supply_null_case_above_limit_fails():
    with pytest.raises(measure.MeasureError, match="null case"):
        measure.supply_figures(supply_case("supply_null_high.log"))


def test_supply_nan_fails():
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.supply_figures(supply_case("supply_nan.log"))


def test_supply_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="expected 3 numbers"):
        measure.supply_figures(supply_case("supply_garbled.log"))


@pytest.mark.parametrize("number", [0, 4, 5, 6])
def test_supply_missing_step_fails(number):
    text = "\n".join(line for line in supply_case("supply_placements.log").splitlines()
                     if not line.startswith(f"step {number} "))
    with pytest.raises(measure.MeasureError, match="expected steps"):
        measure.supply_figures(text)


def test_supply_step_given_twice_fails():
    text = supply_case("supply_placements.log") + "step 5 -4.0e-4 -7.5e-3\n"
    with pytest.raises(measure.MeasureError, match="expected steps"):
        measure.supply_figures(text)


def test_supply_log_of_the_two_run_deck_fails():
    with pytest.raises(measure.MeasureError, match="expected steps"):
        measure.supply_figures(supply_case("supply_two_run.log"))


def test_supply_missing_log_fails(tmp_path):
    result = run("supply", tmp_path / "run.log")
    assert result.returncode != 0 and "no log" in result.stderr


def test_supply_command_prints_each_placement():
    result = run("supply", CASES / "supply_placements.log")
    assert result.returncode == 0
    assert "step_mv = 0.65\n" in result.stdout
    assert "other_transfer_mv = -0.4\n" in result.stdout


# ---- settling -------------------------------------------------------------------------------
def settle_log(phase1, phase2):
    """`settle` lines from {case: (start, early, final)} of each phase"""
    lines = [f"settle 1 {case} {start} {early} {final}" for case, (start, early, final) in phase1.items()]
    lines += [f"settle 2 {case} {start} {early} {final}" for case, (start, early, final) in phase2.items()]
    return "\n".join(lines) + "\n"


def test_settle_case():
    figures = measure.settle_figures((CASES / "settle_ok.log").read_text())
    assert figures["phi1_pct"] == pytest.approx(0.08, rel=1e-3)
    assert figures["phi2_pct"] == pytest.approx(0.06 / 0.54, rel=1e-3)


def test_settle_error_sign_and_direction():
    # a falling and a rising step, each 0.2 % short of the final value
    assert measure.settle_error_pct(1.0, 0.5010, 0.5) == pytest.approx(0.2)
    assert measure.settle_error_pct(0.5, 0.9992, 1.0) == pytest.approx(0.16)
    assert measure.settle_error_pct(0.0, 0.498, 0.5) == pytest.approx(0.4)


def test_settle_without_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct(0.3, 0.3, 0.3)


def test_settle_small_step_is_judged_against_full_scale():
    # case 2 moves 0.1 mV and misses it by 0.02 mV: 20 % of its own step, 0.004 % of 0.5 V
    figures = measure.settle_figures(settle_log({1: (0, -0.5, -0.5), 2: (0, 0.00012, 0.0001)},
                                                {3: (0, 0.5, 0.5)}), {1: 2, 2: 1})
    assert figures["phi1_pct"] == pytest.approx(0.004)


def test_settle_worst_case_in_both_orders():
    worse, better = (0, -0.4992, -0.5), (0, -0.4996, -0.5)
    for first, second in ((worse, better), (better, worse)):
        figures = measure.settle_figures(settle_log({1: first, 2: second}, {3: (0, 0.5, 0.5)}),
                                         {1: 2, 2: 1})
        assert figures["phi1_pct"] == pytest.approx(0.16)


def test_settle_missing_case_fails():
    text = "".join(line + "\n" for line in (CASES / "settle_ok.log").read_text().splitlines()
                   if not line.startswith("settle 1 9 "))
    with pytest.raises(measure.MeasureError, match="expected 16 cases"):
        measure.settle_figures(text)


def test_settle_repeated_case_fails():
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.settle_figures("settle 1 1 0 -0.5 -0.5\nsettle 1 1 0 -0.4 -0.5\nsettle 2 2 0 0.5 0.5\n",
                               {1: 2, 2: 1})


def test_settle_garbled_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "settle_ok.log").read_text().replace("settle 2 19 0.0 0.5394", "settle 2 19 0.0 nan"))
    assert run("settle", path).returncode != 0


def test_amp_takes_the_worse_phase_in_both_orders():
    slow_sample, slow_transfer = (0, -0.4990, -0.5), (0, 0.4994, 0.5)
    quick_sample, quick_transfer = (0, -0.49995, -0.5), (0, 0.49998, 0.5)
    dark = {case: (0, 0.00001, 0) for case in range(2, 9)}
    first = measure.amp_figures(settle_log({1: slow_sample, **dark}, {9: quick_transfer}))
    second = measure.amp_figures(settle_log({1: quick_sample, **dark}, {9: slow_transfer}))
    assert first["settle_pct"] == pytest.approx(0.2)
    assert second["settle_pct"] == pytest.approx(0.12)


# ---- operating point ------------------------------------------------------------------------
def test_operating_point_by_gmin_stepping_passes():
    assert run("op", CASES / "op_gmin.log").returncode == 0


def test_transient_operating_point_fails():
    result = run("op", CASES / "op_transient.log")
    assert result.returncode != 0 and "transient" in result.stderr


def test_transient_operating_point_fails_a_frame(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Transient op started\n" + frame_log(9e-6))
    assert run("frame", path).returncode != 0


# ---- column sink ----------------------------------------------------------------------------
def column_log(rising, falling):
    lines = [f"column 1 {line} {step} {error}" for line, (step, error) in enumerate(rising)]
    lines += [f"column 2 {line} {step} {error}" for line, (step, error) in enumerate(falling)]
    return "\n".join(lines) + "\n"


def test_column_worst_line_and_step_in_both_orders():
    slow_fall = column_log([(0.3, -3e-4), (0.3, 1e-4)], [(-0.3, 1e-4), (-0.3, 6e-4)])
    slow_rise = column_log([(0.3, -1e-4), (0.3, -6e-4)], [(-0.3, 3e-4), (-0.3, 1e-4)])
    assert measure.column_figures(slow_fall)["settle_pct"] == pytest.approx(0.2)
    assert measure.column_figures(slow_rise)["settle_pct"] == pytest.approx(0.2)


def test_column_error_is_a_share_of_its_own_step():
    small = column_log([(0.15, -3e-4)], [(-0.3, 3e-4)])
    assert measure.column_figures(small)["settle_pct"] == pytest.approx(0.2)


def test_column_swapped_direction_fails():
    with pytest.raises(measure.MeasureError):
        measure.column_figures(column_log([(-0.3, 1e-4)], [(0.3, 1e-4)]))


def test_column_missing_or_garbled_case_fails():
    with pytest.raises(measure.MeasureError):
        measure.column_figures("column 1 0 0.3 -1e-4\n")
    with pytest.raises(measure.MeasureError):
        measure.column_figures("column 1 0 0.3 -1e-4\ncolumn 2 1 -0.3 1e-4\n")
    with pytest.raises(measure.MeasureError):
        measure.column_figures("column 1 0 0.3 -1e-4\ncolumn 2 0 -0.3 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.column_figures("column 1 0 0.3 -1e-4\ncolumn 1 0 0.3 -1e-4\ncolumn 2 0 -0.3 1e-4\n")
    with pytest.raises(measure.MeasureError):
        measure.column_figures("column 1 0 0.3\ncolumn 2 0 -0.3 1e-4\n")


# ---- start-up hold node ---------------------------------------------------------------------
def test_startup_hold_net_found_on_a_continuation_line():
    assert run("startup", CASES / "startup_held" / "run.log").returncode == 0


def test_startup_unlabelled_hold_net_fails():
    result = run("startup", CASES / "startup_unlabelled" / "run.log")
    assert result.returncode == 1
    assert "PG is not a net of bias" in result.stderr


def test_startup_without_netlist_or_cell_fails(tmp_path):
    (tmp_path / "run.log").write_text("start_us = 0.4\n")
    assert run("startup", tmp_path / "run.log").returncode == 1
    (tmp_path / "cells.spice").write_text(".subckt col_sink COL VBN VBNC VSS\n.ends\n")
    assert run("startup", tmp_path / "run.log").returncode == 1
    (tmp_path / "cells.spice").write_text(".subckt bias VDDA PG VSS\nR1 PG VSS 1k\n")
    assert run("startup", tmp_path / "run.log").returncode == 1
