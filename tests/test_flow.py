"""Known-answer cases of the flow script's report readers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Slack

def test_slack_of_each_check_and_corner():
    slacks = flow.slack_report(case("flow_timing.rpt"))
    assert slacks[("setup", "slow")] == pytest.approx(9.8765)
    assert slacks[("setup", "fast")] == pytest.approx(11.9439)
    assert slacks[("hold", "slow")] == pytest.approx(0.3434)
    assert slacks[("hold", "fast")] == pytest.approx(0.1130)


def test_worst_slack_setup_slow_hold_fast():
    worst = flow.worst_slacks(flow.slack_report(case("flow_timing.rpt")))
    assert worst["setup"] == pytest.approx(9.8765)
    assert worst["hold"] == pytest.approx(0.1130)


def test_worst_slack_setup_fast_hold_slow():
    worst = flow.worst_slacks(flow.slack_report(case("flow_timing_swapped.rpt")))
    assert worst["setup"] == pytest.approx(10.25)
    assert worst["hold"] == pytest.approx(0.042)


def test_negative_slack_keeps_its_sign():
    worst = flow.worst_slacks(flow.slack_report(case("flow_timing_negative.rpt")))
    assert worst["setup"] == pytest.approx(-0.25)
    assert worst["hold"] == pytest.approx(-0.031)


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_no_hold_fast.rpt",
                                  "flow_timing_cut.rpt", "flow_timing_no_paths.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slack_report(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_report("")


def test_clean_electrical_section():
    assert flow.electrical_violations(case("flow_timing.rpt")) == []


def test_fanout_violation_listed():
    violations = flow.electrical_violations(case("flow_timing_fanout.rpt"))
    assert len(violations) == 1 and violations[0].startswith("decision_gate/GCLK")
    assert flow.worst_slacks(flow.slack_report(case("flow_timing_fanout.rpt")))["hold"] == pytest.approx(0.1130)


def test_clean_constraints():
    assert flow.constraint_warnings(case("flow_timing.rpt")) == []


def test_unconstrained_endpoints_listed():
    warnings = flow.constraint_warnings(case("flow_timing_unconstrained.rpt"))
    assert warnings == ["Warning: There are 2 unconstrained endpoints.", "cmp_clk", "pull_up"]


def test_timing_report_without_electrical_section_fails():
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(case("flow_timing_cut.rpt"))
    with pytest.raises(flow.FlowError):
        flow.constraint_warnings(case("flow_timing_cut.rpt"))


# Routing

def test_route_violations_from_metrics():
    assert flow.route_metric(case("flow_route.json")) == 3


def test_route_violations_listed():
    assert flow.route_drc_report(case("flow_route_drc.rpt")) == 3


def test_clean_route_lists_nothing():
    assert flow.route_drc_report("") == 0


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_text_count.json", "flow_route_cut.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_metric(case(name))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_report(case("flow_route_drc_garbled.rpt"))


# Power

def test_power_groups():
    groups = flow.power_report(case("flow_power.rpt"))
    assert groups["Total"]["total"] == pytest.approx(1.048e-6)
    assert groups["Clock"]["switching"] == pytest.approx(1.8e-7)


def test_power_split():
    split = flow.power_split(flow.power_report(case("flow_power.rpt")))
    assert split["clock tree and gates"] == pytest.approx(3.8e-7)
    assert split["flops"] == pytest.approx(4.2e-7)
    assert split["combinational"] == pytest.approx(2.2e-7)
    assert split["leakage"] == pytest.approx(2.8e-8)
    assert sum(split.values()) == pytest.approx(1.048e-6)


def test_activity_annotation():
    assert flow.activity_annotation(case("flow_power.rpt")) == (383, 0)
    assert flow.activity_annotation(case("flow_power_unannotated.rpt")) == (383, 17)


@pytest.mark.parametrize("name", ["flow_power_total_off.rpt", "flow_power_no_clock.rpt",
                                  "flow_power_garbled.rpt", "flow_power_cut.rpt"])
def test_bad_power_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.power_report(case(name))


def test_power_report_without_section_fails():
    with pytest.raises(flow.FlowError):
        flow.power_report(case("flow_final.log"))


# Area and cells

def test_design_area_and_cells():
    text = case("flow_final.log")
    assert flow.design_area(text) == (pytest.approx(1680), pytest.approx(34))
    usage = flow.cell_usage(text)
    assert usage["Total"][0] == 1022
    assert usage["Fill cell"][0] == 916
    assert usage["Clock gate cell"] == (2, pytest.approx(54.43))


def test_garbled_final_report_fails():
    with pytest.raises(flow.FlowError):
        flow.design_area(case("flow_final_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.cell_usage(case("flow_final_garbled.log"))


# Lock bench and estimate file

def test_lock_bench_window():
    assert flow.bench_log(case("flow_lock_bench.log")) == pytest.approx(42666.56)


def test_failed_lock_bench_fails():
    with pytest.raises(flow.FlowError):
        flow.bench_log(case("flow_lock_bench_fail.log"))


def test_power_file_round_trip():
    groups = flow.power_report(case("flow_power.rpt"))
    values = flow.power_file(flow.power_text(groups, "0" * 64, "python3 flow/run.py"))
    assert values == {"logic_power_w": pytest.approx(1.048e-6), "logic_power_hz": pytest.approx(3.75e6),
                      "logic_power_v": pytest.approx(1.2)}


def test_power_file_without_frequency_fails():
    with pytest.raises(flow.FlowError):
        flow.power_file(".param logic_power_w = 1.5e-6\n.param logic_power_v = 1.2\n")


def test_agreement_both_ways():
    base = {"logic_power_w": 1.0e-6, "logic_power_hz": 3.75e6, "logic_power_v": 1.2}
    assert flow.agree(dict(base, logic_power_w=1.005e-6), base)
    assert not flow.agree(dict(base, logic_power_w=1.02e-6), base)
    assert not flow.agree(base, dict(base, logic_power_w=1.02e-6))
    assert not flow.agree(dict(base, logic_power_hz=7.5e6), base)
