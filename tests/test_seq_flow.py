"""Parsers of the routed apus_ctl's reports (measure.slack), on report texts in tests/cases, and the
reader of the gate-level bench's output (flow.seq_flow)."""

from pathlib import Path

import pytest

from flow import seq_flow
from measure import slack

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_slacks():
    assert slack.worst_slacks(text("seq_timing_slow.log")) == (0.1111, 0.2853)
    assert slack.worst_slacks(text("seq_timing_fast.log")) == (0.3086, 0.1209)


def test_negative_slack_with_exponent():
    assert slack.worst_slacks(text("seq_timing_negative.log")) == (-0.1323, 0.2729)


def test_worst_over_corners_in_both_orders():
    slow = slack.worst_slacks(text("seq_timing_slow.log"))
    fast = slack.worst_slacks(text("seq_timing_fast.log"))
    # setup is worst at slow, hold at fast: each order of the corners gives the same answer
    for first, second in ((slow, fast), (fast, slow)):
        assert slack.worst([first[0], second[0]]) == 0.1111
        assert slack.worst([first[1], second[1]]) == 0.1209


def test_worst_of_nothing_fails():
    with pytest.raises(slack.ReportError):
        slack.worst([])


@pytest.mark.parametrize("name", ["seq_timing_inf.log", "seq_timing_cut.log",
                                  "seq_timing_garbled.log"])
def test_unreadable_timing_fails(name):
    with pytest.raises(slack.ReportError):
        slack.worst_slacks(text(name))


def test_two_corners_in_one_text_fail():
    with pytest.raises(slack.ReportError):
        slack.worst_slacks(text("seq_timing_slow.log") + text("seq_timing_fast.log"))


def test_empty_report_fails():
    with pytest.raises(slack.ReportError):
        slack.worst_slacks("")


def test_known_checks():
    checks = text("seq_checks.log")
    assert slack.drc_markers(checks) == 2
    assert slack.antenna_violations(checks) == 4
    assert slack.unrouted_nets(checks) == 1
    clean = text("seq_checks_clean.log")
    assert (slack.drc_markers(clean), slack.antenna_violations(clean),
            slack.unrouted_nets(clean)) == (0, 0, 0)


def test_missing_drc_count_fails():
    with pytest.raises(slack.ReportError):
        slack.drc_markers(text("seq_checks_nodrc.log"))


@pytest.mark.parametrize("parse", [slack.drc_markers, slack.antenna_violations,
                                   slack.unrouted_nets, slack.route_violations])
def test_empty_checks_fail(parse):
    with pytest.raises(slack.ReportError):
        parse("")


def test_router_count_is_the_last_iteration():
    assert slack.route_violations(text("seq_route.log")) == 0
    assert slack.route_violations(text("seq_route_unfinished.log")) == 5


def test_router_log_without_count_fails():
    with pytest.raises(slack.ReportError):
        slack.route_violations(text("seq_route_none.log"))


# the gate-level bench's output (flow.seq_flow.read_gl_failures): the RTL bench's own lines, with
# Icarus's closing line, as vvp prints them for the routed netlist
GL_KNOWN = """checks: 16640
failures = 3
rtl/tb_apus_ctl.sv:140: $finish called at 50413750 (1ps)
"""


def test_known_gl_failures():
    assert seq_flow.read_gl_failures(GL_KNOWN) == 3
    assert seq_flow.read_gl_failures(GL_KNOWN.replace("failures = 3", "failures = 0")) == 0


@pytest.mark.parametrize("bad", [
    GL_KNOWN.replace("failures = 3", "failures = 3x"),     # garbled figure
    GL_KNOWN.replace("failures = 3", "failures = -3"),     # not a count
    GL_KNOWN.replace("failures = 3\n", ""),                # no figure (bench cut short)
    GL_KNOWN.replace("checks: 16640\n", ""),               # no count of checks
    GL_KNOWN.replace("checks: 16640", "checks: 0"),        # ran but checked nothing
    GL_KNOWN + "failures = 0\n",                           # figure given twice
    "",
])
def test_unreadable_gl_output_fails(bad):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_gl_failures(bad)
