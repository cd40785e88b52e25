import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def write_variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# known answers

def test_slow_corner_worse():
    slow, fast, count = flow.figures(CASES / "timing_slow_worse.log", CASES / "route.log")
    assert slow == pytest.approx(0.25)
    assert fast == pytest.approx(0.6)


def test_fast_corner_worse_with_negative_setup():
    slow, fast, count = flow.figures(CASES / "timing_fast_worse.log", CASES / "route.log")
    assert slow == pytest.approx(0.7)
    assert fast == pytest.approx(-0.3)


def test_last_drc_count_plus_last_antenna_count():
    slow, fast, count = flow.figures(CASES / "timing_slow_worse.log", CASES / "route.log")
    assert count == 3


def test_clean_route():
    text = (CASES / "route.log").read_text()
    text = text.replace("violations = 2.", "violations = 0.").replace("Found 1 net", "Found 0 net")
    assert flow.violations(text) == 0


# missing or garbled reports

def test_missing_timing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path / "7_timing.log", CASES / "route.log")


def test_missing_route_log(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(CASES / "timing_slow_worse.log", tmp_path / "5_2_route.log")


@pytest.mark.parametrize("old, new", [
    ("slack slow min 0.2500", "slack slow min"),
    ("slack slow min 0.2500", "slack slow min nan"),
    ("slack fast max 1.5000", "slack fast max 1.5 ns"),
    ("slack fast max 1.5000", "slack typ max 1.5000"),
    ("slack fast max 1.5000", "slack fast max 1e30"),
    ("slack fast min 0.6000", "slack slow min 0.6000"),
    ("slack fast min 0.6000", ""),
])
def test_bad_timing_report(tmp_path, old, new):
    path = write_variant(tmp_path, "timing_slow_worse.log", old, new)
    with pytest.raises(flow.FlowError):
        flow.figures(path, CASES / "route.log")


def test_empty_timing_report(tmp_path):
    path = tmp_path / "7_timing.log"
    path.write_text("Error: timing.tcl, 10 cannot open 6_final.odb\n")
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.figures(path, CASES / "route.log")


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 2.", "Number of violations = two."),
    ("Found 1 net violations.", "Found net violations."),
])
def test_garbled_route_log(tmp_path, old, new):
    path = write_variant(tmp_path, "route.log", old, new)
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.figures(CASES / "timing_slow_worse.log", path)


def test_route_log_without_antenna_check():
    text = "\n".join(line for line in (CASES / "route.log").read_text().splitlines()
                     if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="no antenna count"):
        flow.violations(text)


def test_route_log_without_drc_count():
    text = "\n".join(line for line in (CASES / "route.log").read_text().splitlines()
                     if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no DRC count"):
        flow.violations(text)


# the script itself stops before the flow

def run_script(**overrides):
    env = dict(os.environ, **overrides)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_rtl_fails_without_figures():
    result = run_script(LOSCTL_RTL=str(CASES / "absent.sv"))
    assert result.returncode != 0
    assert "missing RTL" in result.stderr
    assert "=" not in result.stdout


def test_missing_platform_fails_without_figures():
    result = run_script(LOSCTL_RTL=str(CASES / "route.log"), FLOW_HOME=str(CASES))
    assert result.returncode != 0
    assert "no ihp-sg13g2 platform" in result.stderr
    assert "=" not in result.stdout
