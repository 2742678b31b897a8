import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)
ReportError = flow_figures.ReportError


def case(name):
    return (CASES / name).read_text()


def figures(checks="checks_setup_slow.rpt", drc="drc_clean.rpt", route="route_clean.log",
            antenna="antenna_clean.log", metrics="metrics_setup_slow.json"):
    return flow_figures.figures(case(checks), case(drc), case(route), case(antenna), case(metrics))


# worst slack over both corners

def test_setup_worst_at_slow_hold_worst_at_fast():
    values = figures()
    assert values["setup_slack_ns"] == pytest.approx(1.234)
    assert values["hold_slack_ns"] == pytest.approx(0.155)
    assert values["setup_slow_ns"] == pytest.approx(1.234)
    assert values["setup_fast_ns"] == pytest.approx(2.468)
    assert values["hold_slow_ns"] == pytest.approx(0.310)
    assert values["hold_fast_ns"] == pytest.approx(0.155)


def test_setup_worst_at_fast_hold_worst_at_slow_negative():
    values = figures(checks="checks_setup_fast.rpt", metrics="metrics_setup_fast.json")
    assert values["setup_slack_ns"] == pytest.approx(0.876)
    assert values["hold_slack_ns"] == pytest.approx(-0.052)
    assert values["setup_slow_ns"] == pytest.approx(1.750)
    assert values["hold_fast_ns"] == pytest.approx(0.180)
    assert values["unrouted_nets"] == 2
    assert values["violations"] == 2


def test_logic_size_from_metrics():
    values = figures()
    assert values["cell_count"] == 566
    assert values["area_um2"] == pytest.approx(9104.7)
    assert values["die_area_um2"] == pytest.approx(21025)


def test_corner_tables_must_agree_with_metrics():
    with pytest.raises(ReportError, match="worst setup slack"):
        figures(metrics="metrics_setup_fast.json")


# violations

def test_drc_antenna_and_unrouted_add_up():
    values = figures(checks="checks_setup_fast.rpt", drc="drc_three.rpt", route="route_antenna.log",
                     antenna="antenna_two.log", metrics="metrics_setup_fast.json")
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 2
    assert values["unrouted_nets"] == 2
    assert values["violations"] == 7


def test_clean_route_has_no_violations():
    values = figures()
    assert (values["drc_violations"], values["antenna_violations"], values["violations"]) == (0, 0, 0)


def test_last_antenna_check_counts():
    # an earlier check in the log found 3 nets, the last one none
    assert flow_figures.antenna_violations(case("route_clean.log"), "") == 0
    assert flow_figures.antenna_violations(case("route_antenna.log"), case("antenna_two.log")) == 2


def test_antenna_count_against_report_file():
    # Only an empty report and a non-empty one are told apart, so antenna_two.log
    # stands for any report that lists violations.
    with pytest.raises(ReportError, match="contradicts"):
        flow_figures.antenna_violations(case("route_antenna.log"), "")
    with pytest.raises(ReportError, match="contradicts"):
        flow_figures.antenna_violations(case("route_clean.log"), case("antenna_two.log"))


# missing and garbled input

def test_garbled_slack_row_fails():
    with pytest.raises(ReportError, match="unreadable row"):
        figures(checks="checks_garbled.rpt")


def test_missing_corner_section_fails():
    with pytest.raises(ReportError, match="fast report_checks -path_delay min"):
        figures(checks="checks_no_fast_hold.rpt")


def test_garbled_drc_line_fails():
    with pytest.raises(ReportError, match="unreadable line 6"):
        figures(drc="drc_garbled.rpt")


def test_violation_without_box_fails():
    with pytest.raises(ReportError, match="no box"):
        flow_figures.drc_violations("violation type: Short\n\tsrcs: net:_340_\n")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError, match="no check_antennas result"):
        figures(route="route_no_antenna.log")


def test_metrics_without_area_fails():
    text = case("metrics_setup_slow.json").replace('"finish__design__instance__area__stdcell"', '"other"')
    with pytest.raises(ReportError, match="area__stdcell"):
        flow_figures.figures(case("checks_setup_slow.rpt"), "", case("route_clean.log"), "", text)


def test_metrics_not_json_fails():
    with pytest.raises(ReportError, match="not JSON"):
        flow_figures.figures(case("checks_setup_slow.rpt"), "", case("route_clean.log"), "", "{ws: 1")


def work_tree(tmp_path):
    """The case files where flow/run.sh leaves the reports."""
    names = ("checks_setup_slow.rpt", "drc_three.rpt", "route_clean.log", "antenna_clean.log",
             "metrics_setup_slow.json")
    for name, path in zip(names, flow_figures.report_paths(tmp_path)):
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, path)
    return tmp_path


def run_script(work):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "FLOW_WORK": str(work)})


def test_script_prints_figures(tmp_path):
    result = run_script(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 1.234" in lines
    assert "hold_slack_ns = 0.155" in lines
    assert "violations = 3" in lines
    assert "cell_count = 566" in lines


def test_script_fails_on_missing_report(tmp_path):
    work = work_tree(tmp_path)
    flow_figures.report_paths(work)[1].unlink()
    result = run_script(work)
    assert result.returncode != 0
    assert "5_route_drc.rpt" in result.stderr
    assert "setup_slack_ns" not in result.stdout
