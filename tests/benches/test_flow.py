from pathlib import Path

import pytest

from snorx.benches import flow

CASES = Path(__file__).parent.parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_met_corner():
    corner = flow.read_corner(case("flow_timing_met.log"))
    assert corner["setup"] == pytest.approx(1.106)
    assert corner["hold"] == pytest.approx(0.322)
    assert corner["flag_hold"] == pytest.approx(1.504)
    assert corner["insertion"] == pytest.approx(0.790)
    assert corner["cells"] == 20185 - 13168
    assert corner["core_area"] == pytest.approx(129965.5)


def test_violated_corner():
    corner = flow.read_corner(case("flow_timing_violated.log"))
    assert corner["setup"] == pytest.approx(-2.306)
    assert corner["hold"] == pytest.approx(-0.296)
    assert corner["flag_hold"] == pytest.approx(-0.296)


@pytest.mark.parametrize("heading", ["== hold", "== flag hold", "== clock latency", "== end"])
def test_missing_section_fails(heading):
    text = case("flow_timing_met.log").replace(heading + "\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_corner(text)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 1.106", "worst slack max 1.1O6"),
    ("worst slack min 0.322", "worst slack min"),
    ("1.504   slack (MET)", "1.504   slack (VIOLATED)"),
    ("  Total                                 20185", "  Total                                 many"),
    ("core area 129965.5 um2", "core area um2"),
    ("  0.692   0.790 latency", "  0.692   0.79O latency"),
    ("  Sequential cell                         432", "  Sequential cell                         4x2"),
])
def test_garbled_line_fails(old, new):
    text = case("flow_timing_met.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.read_corner(text.replace(old, new))


def test_constraint_warning_fails():
    text = case("flow_timing_met.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    with pytest.raises(flow.FlowError, match="rst_n"):
        flow.read_corner(text)


def test_no_flag_path_fails():
    lines = ["No paths found."]
    with pytest.raises(flow.FlowError):
        flow.path_slack(lines)


@pytest.mark.parametrize("first, second", [(0.5, -0.1), (-0.1, 0.5)])
def test_path_slack_takes_worst(first, second):
    lines = [f"   {first:.3f}   slack ({'MET' if first >= 0 else 'VIOLATED'})",
             f"   {second:.3f}   slack ({'MET' if second >= 0 else 'VIOLATED'})"]
    assert flow.path_slack(lines) == pytest.approx(-0.1)


@pytest.mark.parametrize("first, second", [(0.72, 0.79), (0.79, 0.72)])
def test_insertion_takes_longest(first, second):
    lines = [f"  0.500   {first:.3f} latency", f"  0.600   {second:.3f} latency"]
    assert flow.clock_insertion(lines) == pytest.approx(0.79)


def test_route_violations_counted():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations("", log) == 0


def test_route_report_and_log_disagree():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_drc.rpt"), "[INFO DRT-0194] Start detail routing.\n")


def corner(setup, hold, flag_hold, insertion):
    return {"setup": setup, "hold": hold, "flag_hold": flag_hold, "insertion": insertion,
            "cells": 7000, "core_area": 130000.0}


@pytest.mark.parametrize("slow_worse", [True, False])
def test_figures_take_worse_corner(slow_worse):
    worse, better = corner(-0.2, 0.01, 0.4, 0.8), corner(1.5, 0.3, 1.2, 0.3)
    corners = {"slow": worse, "fast": better} if slow_worse else {"slow": better, "fast": worse}
    result = flow.figures(corners, 0, 300.4)
    assert result["setup_slack_ns"] == "-0.200"
    assert result["hold_slack_ns"] == "0.010"
    assert result["flag_hold_slack_ns"] == "0.400"
    assert result["clock_insertion_slow_ns"] == f"{corners['slow']['insertion']:.3f}"
    assert result["cpu_s"] == "300"
