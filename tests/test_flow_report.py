import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# flow/run.py is a script, not a package module
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def relabel(report, old, new):
    return report.replace(f"Corner: {old}", f"Corner: {new}")


def write_reports(folder, check, slow_text, fast_text):
    (folder / f"{check}_slow.rpt").write_text(slow_text)
    (folder / f"{check}_fast.rpt").write_text(fast_text)


# Route violations

def test_route_takes_the_last_iteration():
    # iterations left 9, 1, 1 and then 0 violations
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_adds_antenna_nets_to_drc():
    log = case("flow_route.log")
    log = log.replace("Number of violations = 0.", "Number of violations = 3.")
    log = log.replace("[INFO ANT-0002] Found 0 net", "[INFO ANT-0002] Found 2 net")
    assert flow.route_violations(log) == 5


def test_route_without_its_end_fails():
    log = case("flow_route.log").replace("Complete detail routing", "")
    with pytest.raises(flow.ReportError, match="did not complete"):
        flow.route_violations(log)


def test_route_without_antenna_check_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.route_violations(log)


def test_route_with_a_garbled_count_fails():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.route_violations(log)


def test_route_empty_log_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("")


# Slack in one report

def test_setup_known_answer():
    # recovery 14.6436 and the output path 8.8629
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "slow", "max") == pytest.approx(8.8629)


def test_hold_known_answer():
    # removal 0.1290 and the data path 0.2344
    assert flow.worst_slack(case("flow_hold_fast.rpt"), "fast", "min") == pytest.approx(0.1290)


def test_violated_slack_keeps_its_sign():
    report = case("flow_hold_fast.rpt").replace("0.1290   slack (MET)", "-0.1290   slack (VIOLATED)")
    assert flow.worst_slack(report, "fast", "min") == pytest.approx(-0.1290)


def test_negative_slack_marked_met_fails():
    report = case("flow_hold_fast.rpt").replace("0.1290   slack (MET)", "-0.1290   slack (MET)")
    with pytest.raises(flow.ReportError, match="disagrees"):
        flow.worst_slack(report, "fast", "min")


def test_report_of_another_corner_fails():
    with pytest.raises(flow.ReportError, match="corner"):
        flow.worst_slack(case("flow_setup_fast.rpt"), "slow", "max")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.ReportError, match="path type"):
        flow.worst_slack(case("flow_hold_slow.rpt"), "slow", "max")


def test_garbled_slack_fails():
    report = case("flow_setup_slow.rpt").replace("8.8629   slack", "8.86x9   slack")
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.worst_slack(report, "slow", "max")


def test_path_without_slack_fails():
    report = case("flow_setup_slow.rpt").replace("8.8629   slack (MET)", "")
    with pytest.raises(flow.ReportError, match="0 slack lines"):
        flow.worst_slack(report, "slow", "max")


def test_no_paths_fails():
    with pytest.raises(flow.ReportError, match="no paths"):
        flow.worst_slack("No paths found.\n", "slow", "max")
    with pytest.raises(flow.ReportError, match="no paths"):
        flow.worst_slack("", "slow", "max")


# Worse corner

def test_setup_worse_corner_in_both_orders(tmp_path):
    slow, fast = case("flow_setup_slow.rpt"), case("flow_setup_fast.rpt")
    write_reports(tmp_path, "setup", slow, fast)
    assert flow.worst_over_corners(tmp_path, "setup") == pytest.approx(8.8629)
    write_reports(tmp_path, "setup", relabel(fast, "fast", "slow"), relabel(slow, "slow", "fast"))
    assert flow.worst_over_corners(tmp_path, "setup") == pytest.approx(8.8629)


def test_hold_worse_corner_in_both_orders(tmp_path):
    slow, fast = case("flow_hold_slow.rpt"), case("flow_hold_fast.rpt")
    write_reports(tmp_path, "hold", slow, fast)
    assert flow.worst_over_corners(tmp_path, "hold") == pytest.approx(0.1290)
    write_reports(tmp_path, "hold", relabel(fast, "fast", "slow"), relabel(slow, "slow", "fast"))
    assert flow.worst_over_corners(tmp_path, "hold") == pytest.approx(0.1290)


def test_missing_corner_fails(tmp_path):
    shutil.copy(CASES / "flow_setup_slow.rpt", tmp_path / "setup_slow.rpt")
    with pytest.raises(flow.ReportError, match="setup_fast.rpt: no such file"):
        flow.worst_over_corners(tmp_path, "setup")


# Whole script

def test_script_without_flow_home_fails():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "FLOW_HOME is not set" in run.stderr
    assert "=" not in run.stdout
