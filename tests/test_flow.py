import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 562.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

DRC_ENTRY = """violation type: Short
    srcs: net:_0123_ net:_0456_
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""


# CORNER SLACKS

def test_corner_slacks_read_with_sign():
    text = "report\ncorner slow setup_slack_ns -0.2500\ncorner slow hold_slack_ns 0.1230\n"
    assert flow.parse_corner_slacks(text, "slow") == (-0.25, 0.123)


def test_corner_slacks_keep_their_corner():
    text = ("corner slow setup_slack_ns 1.5000\ncorner slow hold_slack_ns 0.4000\n"
            "corner fast setup_slack_ns 3.0000\ncorner fast hold_slack_ns 0.0500\n")
    assert flow.parse_corner_slacks(text, "fast") == (3.0, 0.05)
    assert flow.parse_corner_slacks(text, "slow") == (1.5, 0.4)


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_slack_ns 1.0\n",
    "corner slow setup_slack_ns 1.0\ncorner slow hold_slack_ns abc\n",
    "corner slow setup_slack_ns inf\ncorner slow hold_slack_ns 0.1\n",
    "corner slow setup_slack_ns 1.0\ncorner slow hold_slack_ns 1e+21\n",
    "corner slow setup_slack_ns 1.0\ncorner slow setup_slack_ns 2.0\ncorner slow hold_slack_ns 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slacks(text, "slow")


def test_worst_corner_is_taken_in_either_order():
    slow = (-0.1, 0.3)
    fast = (2.0, -0.05)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slacks(corners) == (-0.1, -0.05)


# ROUTE VIOLATIONS

def test_clean_route_reads_zero():
    assert flow.parse_route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_violations_are_counted_from_the_report():
    assert flow.parse_route_violations(DRC_ENTRY * 3, ROUTE_LOG.format(last=3)) == 3


@pytest.mark.parametrize("report, log", [
    ("", ""),
    (DRC_ENTRY, ROUTE_LOG.format(last=0)),
    ("", ROUTE_LOG.format(last=2)),
    ("garbled text\n", ROUTE_LOG.format(last=0)),
])
def test_missing_or_disagreeing_route_report_fails(report, log):
    with pytest.raises(flow.ReportError):
        flow.parse_route_violations(report, log)


# GATE-LEVEL RESET

def test_unknown_outputs_read():
    assert flow.parse_unknown_outputs("unknown_outputs = 7\noutput_bits = 48\n") == 7


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_unknown_outputs_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_unknown_outputs(text)
