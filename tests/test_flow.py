import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# loaded by path, because a module named run is too common to share sys.path
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def finished_run(folder, slow, fast, check=""):
    """Folders of a finished run, with the two reports given for each corner."""
    logs = folder / "logs"
    sta = folder / "sta"
    logs.mkdir()
    sta.mkdir()
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    for corner, name in (("slow", slow), ("fast", fast)):
        shutil.copy(CASES / name, sta / f"{corner}_max.rpt")
        shutil.copy(CASES / "flow_slack_two_groups.rpt", sta / f"{corner}_min.rpt")
    (sta / "check_setup.rpt").write_text(check)
    return logs, sta


# slack

def test_worst_slack_is_the_smaller_group():
    assert flow.worst_slack(CASES / "flow_slack_two_groups.rpt") == pytest.approx(0.2128, abs=1e-9)


def test_worst_slack_keeps_a_violation_first_in_the_report():
    assert flow.worst_slack(CASES / "flow_slack_violated.rpt") == pytest.approx(-1.25, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_slack_no_paths.rpt", "flow_slack_garbled.rpt", "flow_slack_rounded.rpt",
                                  "flow_slack_missing.rpt"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(FlowError):
        flow.worst_slack(CASES / name)


# flow metrics

def test_flow_metric_reads_the_key():
    assert flow.flow_metric(CASES / "flow_report.json", "finish__timing__hold__ws") == pytest.approx(0.15)
    assert flow.flow_metric(CASES / "flow_report.json", "finish__timing__setup__ws") == pytest.approx(798.349)


@pytest.mark.parametrize("text", ['{"finish__timing__setup__tns": 0}', '{"finish__timing__hold__ws": "N/A"}',
                                  '{"finish__timing__hold__ws": 0.15', ""])
def test_bad_flow_metrics_fail(tmp_path, text):
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(FlowError):
        flow.flow_metric(tmp_path / "6_report.json", "finish__timing__hold__ws")


# routing

def test_route_violations_are_the_last_count():
    assert flow.route_violations(CASES / "flow_route.log") == 3
    assert flow.route_violations(CASES / "flow_route_clean.log") == 0


def test_antennas_are_the_last_check_nets_and_pins():
    assert flow.antenna_violations(CASES / "flow_route.log") == 3
    assert flow.antenna_violations(CASES / "flow_route_clean.log") == 0


def test_garbled_route_log_fails():
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "flow_route_garbled.log")
    with pytest.raises(FlowError):
        flow.antenna_violations(CASES / "flow_route_garbled.log")


def test_unfinished_route_fails(tmp_path):
    text = (CASES / "flow_route.log").read_text()
    (tmp_path / "route.log").write_text(text.split("[INFO DRT-0198]")[0])
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path / "route.log")
    with pytest.raises(FlowError):
        flow.antenna_violations(tmp_path / "route.log")


@pytest.mark.parametrize("dropped", ["ANT-0001", "ANT-0002"])
def test_route_log_without_an_antenna_count_fails(tmp_path, dropped):
    lines = (CASES / "flow_route.log").read_text().split("\n")
    (tmp_path / "route.log").write_text("\n".join(line for line in lines if dropped not in line))
    with pytest.raises(FlowError):
        flow.antenna_violations(tmp_path / "route.log")


def test_missing_route_log_fails():
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "flow_route_missing.log")


# figures of a run

@pytest.mark.parametrize("slow, fast", [("flow_slack_violated.rpt", "flow_slack_two_groups.rpt"),
                                        ("flow_slack_two_groups.rpt", "flow_slack_violated.rpt")])
def test_figures_take_the_worst_corner(tmp_path, slow, fast):
    values = dict(flow.figures(*finished_run(tmp_path, slow, fast)))
    assert values["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.15, abs=1e-9)
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 3


def test_figures_fail_on_an_incomplete_timing_setup(tmp_path):
    logs, sta = finished_run(tmp_path, "flow_slack_two_groups.rpt", "flow_slack_two_groups.rpt",
                             "Warning: There are 6 unconstrained endpoints.\n  done\n")
    with pytest.raises(FlowError):
        flow.figures(logs, sta)


def test_figures_fail_without_a_corner_report(tmp_path):
    logs, sta = finished_run(tmp_path, "flow_slack_two_groups.rpt", "flow_slack_two_groups.rpt")
    (sta / "fast_min.rpt").unlink()
    with pytest.raises(FlowError):
        flow.figures(logs, sta)
