"""Parsers of the routed apus_ctl's reports: worst slack, DRC, antenna and routing counts.

Each reads a text that OpenROAD wrote (flow/report.tcl's sessions, the detailed router's log) and
returns a number, or raises ReportError when what it looks for is missing, given twice, or not a
number: a report that can't be read never reads as a pass.
"""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:INF|inf|nan|NaN)"


class ReportError(ValueError):
    """A report is missing, garbled, or lacks a figure."""


def _one(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return found[0]


def _count(value, what):
    if not re.fullmatch(r"\d+", value):
        raise ReportError(f"{what} is not a count: {value!r}")
    return int(value)


def worst_slacks(text):
    """(setup, hold) in ns from one corner's 'worst slack max X' and 'worst slack min Y' lines."""
    slacks = []
    for kind in ("max", "min"):
        value = _one(text, rf"^worst slack {kind}\s+({NUMBER})\s*$", f"'worst slack {kind}' line")
        slack = float(value)
        # OpenSTA prints INF when no path is constrained: that is a broken setup, not a pass
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ReportError(f"worst slack {kind} is {value}: no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def worst(values):
    """The lowest of the corners' slacks; an empty list fails."""
    values = list(values)
    if not values:
        raise ReportError("no slack to judge")
    return min(values)


def antenna_violations(text):
    """Nets plus pins that break the antenna rule (ANT-0002 and ANT-0001, one each)."""
    nets = _one(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", "ANT-0002 line")
    pins = _one(text, r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$", "ANT-0001 line")
    return _count(nets, "net violations") + _count(pins, "pin violations")


def drc_markers(text):
    """DRC markers of the router's check on the final database ('DRC markers: N')."""
    return _count(_one(text, r"^DRC markers:\s*(\S+)\s*$", "'DRC markers' line"), "DRC markers")


def unrouted_nets(text):
    """Signal nets with two or more pins and no wire ('unrouted nets: N')."""
    return _count(_one(text, r"^unrouted nets:\s*(\S+)\s*$", "'unrouted nets' line"),
                  "unrouted nets")


def route_violations(log_text):
    """The detailed router's count at its last iteration (the last DRT-0199 line of its log)."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text,
                       re.MULTILINE)
    if not found:
        raise ReportError("no DRT-0199 line: the detailed router did not report")
    return _count(found[-1], "router violations")
