import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

NAMES = ["unconstrained", "setup_slack", "hold_slack"]


def test_drc_report_known_count():
    assert flow.count_drc_report((CASES / "flow_drc.rpt").read_text()) == 4


def test_drc_report_empty_is_zero():
    assert flow.count_drc_report("") == 0
    assert flow.count_drc_report("\n\n") == 0


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",
    "\tsrcs: net:a net:b\n",
    (CASES / "flow_drc.rpt").read_text() + "garbage\n",
])
def test_drc_report_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.count_drc_report(text)


def test_session_known_values():
    values = flow.read_tagged((CASES / "flow_sta.log").read_text(), NAMES)
    assert values == {"unconstrained": 0, "setup_slack": pytest.approx(0.22302704758715777),
                      "hold_slack": pytest.approx(0.35020520807856026)}


def tagged(**values):
    return "".join(f"flow_bench {name} {value}\n" for name, value in values.items()) + "flow_bench end\n"


@pytest.mark.parametrize("text", [
    "",
    tagged(unconstrained=0, setup_slack=0.2, hold_slack=0.1).replace("flow_bench end\n", ""),
    tagged(unconstrained=0, setup_slack=0.2),
    tagged(unconstrained=0, setup_slack="INF", hold_slack=0.1),
    tagged(unconstrained=0, setup_slack=1e30, hold_slack=0.1),
    tagged(unconstrained=0, setup_slack="0.2ns", hold_slack=0.1),
    tagged(unconstrained=0, setup_slack=0.2, hold_slack=0.1, other=1),
    tagged(unconstrained=0, setup_slack=0.2, hold_slack=0.1) + "flow_bench setup_slack 0.3\nflow_bench end\n",
])
def test_session_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.read_tagged(text, NAMES)


@pytest.mark.parametrize("slow, fast, expected", [
    (0.2, 0.9, 0.2), (0.9, 0.2, 0.2), (-0.3, 0.1, -0.3), (0.1, -0.3, -0.3)])
def test_worst_over_corners_both_orders(slow, fast, expected):
    corners = {"slow": {"setup_slack": slow}, "fast": {"setup_slack": fast}}
    assert flow.worst(corners, "setup_slack") == expected


def test_worst_without_corners_fails():
    with pytest.raises(flow.BenchError):
        flow.worst({}, "setup_slack")


@pytest.mark.parametrize("drop", ["SIGNOFF_DIR", "PDK_ROOT"])
def test_bench_without_its_environment_fails(tmp_path, drop):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    del env[drop]
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{drop} is not set" in result.stderr
    assert "slack_ns" not in result.stdout


@pytest.mark.parametrize("drc, antenna, unrouted, routed, expected", [
    (3, 0, 0, 1, 3), (0, 2, 0, 1, 2), (0, 0, 5, 0, 5), (1, 2, 4, 0, 7),
    (0, 0, 0, 0, 1), (0, 0, 0, 1, 0)])
def test_route_violations_add_up(drc, antenna, unrouted, routed, expected):
    route = {"antenna_nets": antenna, "unrouted_nets": unrouted, "routed": routed}
    assert flow.route_violations(drc, route) == expected


def test_route_violations_garbled_routed_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(0, {"antenna_nets": 0, "unrouted_nets": 0, "routed": 2})
