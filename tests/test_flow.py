import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def slack_text(setup, hold):
    return f"OpenROAD 26Q2\nslack setup {setup}\nslack hold {hold}\n"


# ROUTE LOG

def test_violations_take_the_final_count():
    assert flow.route_violations((CASES / "5_2_route.json").read_text()) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 3",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 96}),
    json.dumps({"detailedroute__route__drc_errors": "3"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps([3]),
])
def test_violations_refuse_bad_logs(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# SLACK

def test_slack_of_a_real_session():
    assert flow.corner_slack((CASES / "slack_slow.log").read_text()) == pytest.approx(0.272224750446837, abs=1e-12)


@pytest.mark.parametrize("setup, hold, worst", [
    (-0.125, 0.25, -0.125),
    (0.25, -0.125, -0.125),
    (95.5, 0.14, 0.14),
    (0.14, 95.5, 0.14),
])
def test_slack_takes_the_worst_check(setup, hold, worst):
    assert flow.corner_slack(slack_text(setup, hold)) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("text", [
    "",
    "slack setup 95.5\n",
    "slack hold 0.14\n",
    slack_text("95.5", "0.14x"),
    slack_text("95.5", "nan"),
    slack_text("inf", "0.14"),
    slack_text("95.5", "1e+30"),
    slack_text("95.5", "0.14") + "slack hold 0.2\n",
    "slack setup 95.5 slack hold 0.14\n",
])
def test_slack_refuses_bad_output(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


# DERATE

def test_derate_of_the_final_sdc():
    assert flow.derate_pct((CASES / "6_final.sdc").read_text()) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("early, late, percent", [
    (0.97, 1.05, 3.0),
    (0.95, 1.02, 2.0),
    (0.90, 1.10, 10.0),
])
def test_derate_takes_the_weaker_side(early, late, percent):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.derate_pct(sdc) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.05x\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late\n",
    "set_timing_derate -early -late 1.0500\n",
])
def test_derate_refuses_bad_sdc(sdc):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(sdc)


# FAILURES OF A WHOLE RUN

def run_script(tmp_path, flow_home):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--work", str(tmp_path / "work")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("home", ["unset", "empty"])
def test_run_fails_with_one_line_and_no_figures(tmp_path, home):
    flow_home = None
    if home == "empty":
        flow_home = tmp_path / "no_flow"
        flow_home.mkdir()
    result = run_script(tmp_path, flow_home)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
