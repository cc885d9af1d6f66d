# ------------------------------------------------------------------------------------------
# test_flow_report.py  tests of the flow bench's report reader
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402
from flow_report import CornerSlacks, ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def args_for(tmp_path, slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt"):
    return ["figures", "--sta", str(CASES / slow), str(CASES / fast),
            "--drc-report", str(CASES / "flow_route_clean.rpt"),
            "--route-log", str(CASES / "flow_route_clean.log"),
            "--antenna-log", str(CASES / "flow_antennas_clean.log")]


# ---- corner reports --------------------------------------------------------------------------
def test_slow_corner_known_answer():
    # worst setup is the recovery check of rst_n, worst hold the output phi2
    slacks = flow_report.corner_slacks(case("flow_sta_slow.rpt"))
    assert slacks.corner == "slow"
    assert slacks.setup_ns == pytest.approx(6.2125, abs=1e-4)
    assert slacks.hold_ns == pytest.approx(0.3270, abs=1e-4)


def test_fast_corner_known_answer():
    slacks = flow_report.corner_slacks(case("flow_sta_fast.rpt"))
    assert slacks.corner == "fast"
    assert slacks.setup_ns == pytest.approx(7.0200, abs=1e-4)
    assert slacks.hold_ns == pytest.approx(0.0996, abs=1e-4)


def test_violated_path_in_picoseconds():
    # -123.4 ps keeps its sign and becomes -0.1234 ns, below the other path's 2.5 ns
    slacks = flow_report.corner_slacks(case("flow_sta_violated_ps.rpt"))
    assert slacks.setup_ns == pytest.approx(-0.1234, abs=1e-6)
    assert slacks.hold_ns == pytest.approx(0.040, abs=1e-6)


# ---- worst of two corners --------------------------------------------------------------------
def test_worst_of_slow_worse():
    setup, hold = flow_report.worst_of([CornerSlacks("slow", 1.5, 0.02), CornerSlacks("fast", 3.0, 0.30)])
    assert (setup, hold) == (1.5, 0.02)


def test_worst_of_fast_worse():
    setup, hold = flow_report.worst_of([CornerSlacks("slow", 3.0, 0.30), CornerSlacks("fast", 1.5, 0.02)])
    assert (setup, hold) == (1.5, 0.02)


def test_worst_of_negative_and_either_order():
    corners = [CornerSlacks("slow", -0.4, 0.1), CornerSlacks("fast", 0.2, -0.05)]
    assert flow_report.worst_of(corners) == (-0.4, -0.05)
    assert flow_report.worst_of(corners[::-1]) == (-0.4, -0.05)


def test_worst_of_needs_both_corners():
    with pytest.raises(ReportError):
        flow_report.worst_of([CornerSlacks("slow", 1.0, 0.1)])
    with pytest.raises(ReportError):
        flow_report.worst_of([CornerSlacks("slow", 1.0, 0.1), CornerSlacks("slow", 2.0, 0.2)])


def test_figures_print(tmp_path, capsys):
    # setup from slow, hold from fast; the same with the files given the other way round
    for slow, fast in (("flow_sta_slow.rpt", "flow_sta_fast.rpt"), ("flow_sta_fast.rpt", "flow_sta_slow.rpt")):
        assert flow_report.main(args_for(tmp_path, slow, fast)) == 0
        assert capsys.readouterr().out.splitlines() == [
            "setup_slack_ns = 6.2125", "hold_slack_ns = 0.0996", "violations = 0"]


# ---- missing and garbled reports ---------------------------------------------------------
def garbled(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),                                              # cut off
    ("6.2125   slack (MET)", "-6.2125   slack (MET)"),            # sign against the verdict
    ("6.4906   slack (MET)", "6.4906   slack"),                    # a path without its slack
    (" time 1ns", " time 1s"),                                     # unit not understood
    ("driver clkload0/Y loads 0", "driver clkload0/Y loads 2"),    # a loaded net without parasitics
    ("Found 0 partially unannotated drivers.", ""),                # annotation not reported
    ("corner slow\n", ""),                                         # no corner line
])
def test_garbled_corner_report_fails(old, new):
    with pytest.raises(ReportError):
        flow_report.corner_slacks(garbled(case("flow_sta_slow.rpt"), old, new))


def test_no_paths_fails():
    text = case("flow_sta_slow.rpt")
    head, _, _ = text.partition("== hold\n")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(head + "== hold\nNo paths found.\n== end\n")


def test_missing_report_fails(tmp_path, capsys):
    args = args_for(tmp_path)
    args[3] = str(tmp_path / "fast.rpt")
    assert flow_report.main(args) == 1
    assert capsys.readouterr().out == ""


def test_garbled_report_prints_nothing(tmp_path, capsys):
    bad = tmp_path / "slow.rpt"
    bad.write_text(garbled(case("flow_sta_slow.rpt"), "== end\n", ""))
    args = args_for(tmp_path)
    args[2] = str(bad)
    assert flow_report.main(args) == 1
    assert capsys.readouterr().out == ""


# ---- routing and antennas --------------------------------------------------------------------
def test_drc_clean():
    assert flow_report.drc_count(case("flow_route_clean.rpt"), case("flow_route_clean.log")) == 0


def test_drc_last_count_of_the_log():
    # the log counts 93 and then 8; the report holds the last 8
    assert flow_report.drc_count(case("flow_route_drc8.rpt"), case("flow_route_drc8.log")) == 8


def test_drc_report_and_log_disagree():
    with pytest.raises(ReportError):
        flow_report.drc_count(case("flow_route_clean.rpt"), case("flow_route_drc8.log"))
    with pytest.raises(ReportError):
        flow_report.drc_count(case("flow_route_drc8.rpt"), case("flow_route_clean.log"))


def test_drc_log_without_count():
    with pytest.raises(ReportError):
        flow_report.drc_count("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antennas():
    assert flow_report.antenna_count(case("flow_antennas_clean.log")) == 0
    assert flow_report.antenna_count(case("flow_antennas_2.log")) == 2


def test_antennas_missing_or_twice():
    with pytest.raises(ReportError):
        flow_report.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(ReportError):
        flow_report.antenna_count(case("flow_route_clean.log"))


def test_violations_add_up(tmp_path, capsys):
    args = args_for(tmp_path)
    args[args.index("--drc-report") + 1] = str(CASES / "flow_route_drc8.rpt")
    args[args.index("--route-log") + 1] = str(CASES / "flow_route_drc8.log")
    args[args.index("--antenna-log") + 1] = str(CASES / "flow_antennas_2.log")
    assert flow_report.main(args) == 0
    assert capsys.readouterr().out.splitlines()[2] == "violations = 10"


# ---- routed netlist bench --------------------------------------------------------------------
def test_bench_figures():
    assert flow_report.bench_figures(case("flow_bench_routed.log")) == {
        "failures": 0, "cycles_checked": 9163, "unknowns": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\ncycles_checked = 9163\n",                                  # stopped early
    "failures = 0\ncycles_checked = 9163\nunknowns = 0\nunknowns = 0\n",      # twice
    "failures = x\ncycles_checked = 9163\nunknowns = 0\n",                    # not a number
])
def test_bench_figures_garbled(text):
    with pytest.raises(ReportError):
        flow_report.bench_figures(text)


def test_routed_verdict():
    rtl = {"failures": 0, "cycles_checked": 9163, "unknowns": 0}
    assert flow_report.routed_verdict(rtl, dict(rtl)) is None
    assert "failures" in flow_report.routed_verdict(rtl, dict(rtl, failures=3))
    assert "unknown" in flow_report.routed_verdict(rtl, dict(rtl, unknowns=1))
    assert "cycles" in flow_report.routed_verdict(rtl, dict(rtl, cycles_checked=9162))


def test_routed_prints_and_fails(tmp_path, capsys):
    routed = tmp_path / "bench.log"
    routed.write_text("failures = 4\ncycles_checked = 9163\nunknowns = 0\n")
    rtl = str(CASES / "flow_bench_routed.log")
    assert flow_report.main(["routed", "--rtl", rtl, "--routed", str(routed)]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "routed_failures = 4", "routed_cycles_checked = 9163", "routed_unknowns = 0"]
    assert "4 failures" in captured.err
    assert flow_report.main(["routed", "--rtl", rtl, "--routed", rtl]) == 0
