# ------------------------------------------------------------------------------------------
# test_datasheet.py  tests of the datasheet's figure picking and readers
# ------------------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import collect_results as results              # noqa: E402
import datasheet                               # noqa: E402

GAIN_ROW = {"name": "conv_gain", "min": 6, "max": 12}
STEP_ROW = {"name": "supply_step", "max": 1, "samples": 12}
MARGIN_ROW = {"name": "pm_dm", "min": 60}


def values(row, pairs):
    return [(row, where, value, "unit", "schematic") for where, value in pairs]


# ---- min, typ and max over corners --------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "slow_cold", "fast_hot"),
                                   ("fast_hot", "slow_cold", "tt")])
def test_spread_over_corners(order):
    figures = {"tt": 8.5, "slow_cold": 7.9, "fast_hot": 9.2}
    low, typical, high = datasheet.spread({corner: figures[corner] for corner in order})
    assert (low, typical, high) == (7.9, 8.5, 9.2)


def test_spread_without_typical_corner():
    assert datasheet.spread({"slow_cold": 2.0, "fast_hot": 1.0}) == (1.0, None, 2.0)


# ---- worst of samples ---------------------------------------------------------------------
@pytest.mark.parametrize("pairs", [
    [("tt sample 1", 0.15), ("tt sample 2", 0.18), ("tt sample 3", 0.11)],
    [("tt sample 3", 0.11), ("tt sample 2", 0.18), ("tt sample 1", 0.15)],
])
def test_worst_sample_of_a_max_row(pairs):
    assert datasheet.row_figures(STEP_ROW, values("supply_step", pairs)) == {(): {"tt": 0.18}}


@pytest.mark.parametrize("pairs", [
    [("tt sample 1", 82.0), ("tt sample 2", 79.5)],
    [("tt sample 2", 79.5), ("tt sample 1", 82.0)],
])
def test_worst_sample_of_a_min_row(pairs):
    assert datasheet.row_figures(MARGIN_ROW, values("pm_dm", pairs)) == {(): {"tt": 79.5}}


def test_worst_of_a_window_row_is_nearest_its_edge():
    assert datasheet.worst([6.5, 11.8, 9.0], GAIN_ROW) == 11.8
    assert datasheet.worst([11.0, 6.2, 9.0], GAIN_ROW) == 6.2


def test_conditions_and_samples_are_grouped():
    pairs = [("tt temp=0", 0.017), ("tt temp=70", 0.014), ("fast_hot temp=70", 0.025),
             ("fast_hot temp=70 sample 2", 0.03)]
    figures = datasheet.row_figures(STEP_ROW, values("supply_step", pairs))
    assert figures == {("temp=0",): {"tt": 0.017},
                       ("temp=70",): {"tt": 0.014, "fast_hot": 0.03}}


def test_other_rows_are_left_out():
    rows = values("supply_step", [("tt", 0.1)]) + values("conv_gain", [("tt", 8.5)])
    assert datasheet.row_figures(GAIN_ROW, rows) == {(): {"tt": 8.5}}


def test_where_is_parsed():
    assert datasheet.parse_where("slow_cold temp=70 sample 12") == ("slow_cold", ("temp=70",), 12)
    assert datasheet.parse_where("tt") == ("tt", (), None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("tt hot")


# ---- INL residue --------------------------------------------------------------------------
def test_inl_residue_known_answer():
    # 0.6 V full scale; +6 mV at 30 ke- is +1 % FS and -3 mV at 10 ke- is -0.5 % FS
    points = [(q, 0.1 + q * 1e-5) for q in range(0, 60001, 10000)]
    points[3] = (30000, points[3][1] + 0.006)
    points[1] = (10000, points[1][1] - 0.003)
    residue = datasheet.inl_residue(points)
    assert residue[3] == pytest.approx(1.0, abs=1e-9)
    assert residue[1] == pytest.approx(-0.5, abs=1e-9)
    assert residue[0] == pytest.approx(0.0, abs=1e-12)
    assert residue[6] == pytest.approx(0.0, abs=1e-12)


def test_inl_residue_of_a_falling_output():
    points = [(q, -q * 1e-5) for q in range(0, 60001, 10000)]
    points[2] = (20000, points[2][1] + 0.006)
    assert datasheet.inl_residue(points)[2] == pytest.approx(1.0, abs=1e-9)


# ---- readers ------------------------------------------------------------------------------
def test_inl_log_is_read():
    points = results.read_inl_log(CASES / "datasheet_inl_good.log")
    assert points[0] == (0.0, -0.0119902)
    assert points[6] == (60000.0, 0.498842)


@pytest.mark.parametrize("name", ["datasheet_inl_missing.log", "datasheet_inl_garbled.log",
                                  "datasheet_no_such.log"])
def test_bad_inl_log_fails(name):
    with pytest.raises(results.ResultError):
        results.read_inl_log(CASES / name)


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_header.csv",
                                  "datasheet_no_such.csv"])
def test_bad_values_fail(name):
    with pytest.raises(results.ResultError):
        results.read_values(CASES / name)


def test_header_only_values_fail_unless_allowed():
    path = CASES / "datasheet_results/crossings_values.csv"
    with pytest.raises(results.ResultError):
        results.read_values(path)
    assert results.read_values(path, empty=True) == []


@pytest.mark.parametrize("name", ["datasheet_model_missing_term.json",
                                  "datasheet_model_garbled.json", "datasheet_no_such.json"])
def test_bad_model_fails(name):
    with pytest.raises(results.ResultError):
        results.read_model(CASES / name, "tt")


def test_model_of_another_corner_fails():
    with pytest.raises(results.ResultError):
        results.read_model(CASES / "datasheet_results/model_tt.json", "fast_hot")


def test_whole_results_set_is_read():
    data = datasheet.load(CASES / "datasheet_results")
    assert set(data["models"]) == {"tt", "slow_cold", "fast_hot"}
    assert data["flow"]["routed_cycles_checked"] == "9000"


@pytest.mark.parametrize("missing", ["model_fast_hot.json", "inl_slow_cold.csv", "flow.txt",
                                     "sc_amp_values.csv", "run.toml"])
def test_results_set_with_a_gap_fails(tmp_path, missing):
    copy = tmp_path / "results"
    shutil.copytree(CASES / "datasheet_results", copy)
    (copy / missing).unlink()
    with pytest.raises((datasheet.DatasheetError, results.ResultError)):
        datasheet.load(copy)


def test_cells_source_names_each_extracted_cell():
    cells = ("* The cells of bench column\n* bias, extracted by Magic\n.subckt bias A\n.ends\n"
             "* pixel, extracted by Magic\n* ota, from build/netlist/ota.spice\n")
    assert results.cells_source(cells) == "extracted bias, pixel"
    assert results.cells_source("* sc_amp, extracted by Magic\n") == "extracted amplifier"
    assert results.cells_source("* ota, from build/netlist/ota.spice\n") == "schematic"
    assert results.cells_source("") == "schematic"
