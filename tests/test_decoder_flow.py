# Decoder flow report tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder_flow"
_spec = importlib.util.spec_from_file_location("decoder_flow", ROOT / "scripts" / "decoder_flow.py")
decoder_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(decoder_flow)


def case(name):
    print(f"reading {name}")
    return (CASES / name).read_text()


# Routing violations

def test_route_violations_takes_last_iteration():
    assert decoder_flow.route_violations(case("route.log")) == 3


def test_route_violations_without_count_fails():
    with pytest.raises(decoder_flow.FlowError, match="no violation count"):
        decoder_flow.route_violations(case("route_missing.log"))


def test_route_violations_garbled_count_fails():
    with pytest.raises(decoder_flow.FlowError, match="unreadable"):
        decoder_flow.route_violations(case("route_garbled.log"))


# Corner slacks

def test_corner_slacks_read_setup_and_hold():
    assert decoder_flow.corner_slacks(case("sta_slow.log")) == (0.8125, 0.4410)


def test_corner_slacks_keep_negative_sign():
    assert decoder_flow.corner_slacks(case("sta_fast.log")) == (3.2750, -0.0620)


def test_corner_slacks_without_hold_fails():
    with pytest.raises(decoder_flow.FlowError, match="no worst min slack"):
        decoder_flow.corner_slacks(case("sta_missing.log"))


def test_corner_slacks_garbled_number_fails():
    with pytest.raises(decoder_flow.FlowError, match="unreadable"):
        decoder_flow.corner_slacks(case("sta_garbled.log"))


def test_corner_slacks_unconstrained_fails():
    with pytest.raises(decoder_flow.FlowError, match="no constrained path"):
        decoder_flow.corner_slacks(case("sta_unconstrained.log"))


def test_missing_report_fails():
    with pytest.raises(decoder_flow.FlowError, match="missing report"):
        decoder_flow.read_report(CASES / "sta_typical.log")


# Worst over corners

def test_worst_slacks_from_logs():
    by_corner = {
        "slow": decoder_flow.corner_slacks(case("sta_slow.log")),
        "fast": decoder_flow.corner_slacks(case("sta_fast.log")),
    }
    assert decoder_flow.worst_slacks(by_corner) == (0.8125, -0.0620)


@pytest.mark.parametrize("slow, fast", [
    ((0.5, 0.9), (1.5, 0.2)),
    ((1.5, 0.2), (0.5, 0.9)),
])
def test_worst_slacks_either_corner(slow, fast):
    assert decoder_flow.worst_slacks({"slow": slow, "fast": fast}) == (0.5, 0.2)


def test_worst_slacks_without_corners_fails():
    with pytest.raises(decoder_flow.FlowError, match="no corner"):
        decoder_flow.worst_slacks({})
