"""Known-answer tests of the sequencer's flow and bench figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import bench_figure  # noqa: E402
import flow_figures  # noqa: E402


# Write what report_timing.tcl prints at one corner

def timing_log(setup, hold, die=2500.0, core=1488.93, cells=31):
    return (
        "[INFO ORD-0030] Using 1 thread(s).\n"
        f"setup_slack_ns {setup}\n"
        f"hold_slack_ns {hold}\n"
        f"die_area_um2 {die}\n"
        f"core_area_um2 {core}\n"
        f"cell_count {cells}\n"
    )


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"


def figures(slow, fast, report="", log=ROUTE_LOG):
    return dict(flow_figures.flow_figures({"slow": slow, "fast": fast}, report, log))


# Slack and size

def test_corner_figures_are_read_as_printed():
    result = figures(timing_log(4.2165, 0.6631), timing_log(4.7534, 0.2093))
    assert result["setup_slack_slow_ns"] == pytest.approx(4.2165)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.2093)
    assert result["die_area_um2"] == pytest.approx(2500.0)
    assert result["core_area_um2"] == pytest.approx(1488.93)
    assert result["cell_count"] == 31
    assert result["route_violations"] == 0


def test_worst_slack_is_the_lower_corner():
    result = figures(timing_log(4.2, 0.66), timing_log(4.8, 0.21))
    assert result["setup_slack_ns"] == pytest.approx(4.2)
    assert result["hold_slack_ns"] == pytest.approx(0.21)


def test_worst_slack_other_order():
    result = figures(timing_log(4.8, 0.21), timing_log(4.2, 0.66))
    assert result["setup_slack_ns"] == pytest.approx(4.2)
    assert result["hold_slack_ns"] == pytest.approx(0.21)


def test_negative_slack_keeps_its_sign():
    result = figures(timing_log(-0.35, 0.4), timing_log(1.0, -0.02))
    assert result["setup_slack_ns"] == pytest.approx(-0.35)
    assert result["hold_slack_ns"] == pytest.approx(-0.02)


def test_missing_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        figures(timing_log(4.2, 0.66).replace("hold_slack_ns 0.66\n", ""), timing_log(4.8, 0.21))


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        figures(timing_log("INF", 0.66), timing_log(4.8, 0.21))
    with pytest.raises(flow_figures.FigureError):
        figures(timing_log("4.2 ns", 0.66), timing_log(4.8, 0.21))


def test_repeated_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        figures(timing_log(4.2, 0.66) + "setup_slack_ns 9.0\n", timing_log(4.8, 0.21))


def test_missing_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.flow_figures({"slow": timing_log(4.2, 0.66)}, "", ROUTE_LOG)


# Routing violations

REPORT = (
    "violation type: Short\n    srcs: net5 net7\n    bbox = ( 1, 2 ) - ( 3, 4) on Layer met1\n"
    "violation type: Metal Spacing\n    srcs: net2\n    bbox = ( 5, 6 ) - ( 7, 8) on Layer met2\n"
)


def test_violations_are_counted_from_the_report():
    result = figures(timing_log(4.2, 0.66), timing_log(4.8, 0.21), REPORT,
                     "[INFO DRT-0199]   Number of violations = 2.\n")
    assert result["route_violations"] == 2


def test_violations_take_the_last_iteration():
    assert flow_figures.route_violations("", ROUTE_LOG) == 0


def test_report_and_log_disagreeing_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(REPORT, ROUTE_LOG)


def test_missing_violation_count_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_files_fail(tmp_path, capsys):
    assert flow_figures.main(str(tmp_path)) == 1
    assert " = " not in capsys.readouterr().out


# Bench figures

def test_bench_figure_reads_the_last_line():
    text = "case enable_before_edge: passed\nfailures = 3\n"
    assert bench_figure.last_figure(text, "failures") == 3


def test_bench_figure_takes_the_last_of_two():
    assert bench_figure.last_figure("failures = 0\ncase x: FAILED\nfailures = 2\n", "failures") == 2
    assert bench_figure.last_figure("failures = 2\nfailures = 0\n", "failures") == 0


def test_bench_figure_missing_fails():
    with pytest.raises(bench_figure.FigureError):
        bench_figure.last_figure("case enable_before_edge: passed\n", "failures")


def test_bench_figure_not_last_fails():
    with pytest.raises(bench_figure.FigureError):
        bench_figure.last_figure("failures = 0\nunknown_outputs = 0\n", "failures")


def test_bench_figure_garbled_fails():
    for value in ("x", "-1", "1.5", ""):
        with pytest.raises(bench_figure.FigureError):
            bench_figure.last_figure(f"failures = {value}\n", "failures")


def test_bench_figure_missing_log_fails(tmp_path, capsys):
    assert bench_figure.main("failures", str(tmp_path / "none.log")) == 1
    assert " = " not in capsys.readouterr().out
