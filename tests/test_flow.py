import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("bench_flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# route violations

def test_route_clean():
    assert flow.route_violations(CASES / "flow_route.json") == (0, 0)


def test_route_left():
    # the final count, not the first iterations' 593, 46 and 26
    assert flow.route_violations(CASES / "flow_route_left.json") == (7, 2)


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_text_count.json",
                                  "flow_route_cut.json", "flow_route_missing.json"])
def test_route_rejects(name):
    with pytest.raises(flow.BenchError):
        flow.route_violations(CASES / name)


# slack

def test_slack_known():
    found = flow.slacks(CASES / "flow_slack.rpt")
    assert found == {("slow", "setup"): 412.37, ("slow", "hold"): 31.05,
                     ("fast", "setup"): 1650.20, ("fast", "hold"): 18.44}


@pytest.mark.parametrize("name", ["flow_slack.rpt", "flow_slack_reordered.rpt"])
def test_slack_worst_either_order(name):
    found = flow.slacks(CASES / name)
    assert flow.worst(found, "setup") == (412.37, "slow")
    assert flow.worst(found, "hold") == (18.44, "fast")


def test_slack_negative():
    found = flow.slacks(CASES / "flow_slack_negative.rpt")
    assert flow.worst(found, "setup") == (-37.10, "slow")
    assert flow.worst(found, "hold") == (-4.20, "fast")


@pytest.mark.parametrize("name", ["flow_slack_no_fast_hold.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_untimed.rpt", "flow_slack_twice.rpt",
                                  "flow_slack_other_corner.rpt", "flow_slack_missing.rpt"])
def test_slack_rejects(name):
    with pytest.raises(flow.BenchError):
        flow.slacks(CASES / name)
