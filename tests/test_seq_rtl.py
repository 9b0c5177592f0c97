"""Figure reader of the RTL benches (flow.seq_rtl), on bench outputs in tests/cases."""

from pathlib import Path

import pytest

from flow import seq_rtl

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_figures():
    assert seq_rtl.read_figure(text("seq_rtl_bench.log"), "failures", "checks") == 1
    assert seq_rtl.read_figure(text("seq_rtl_reset.log"), "unknowns", "samples") == 1


@pytest.mark.parametrize("name, figure, count", [
    ("seq_rtl_nochecks.log", "failures", "checks"),   # ran but checked nothing
    ("seq_rtl_cut.log", "failures", "checks"),        # stopped before its summary
    ("seq_rtl_garbled.log", "unknowns", "samples"),   # figure not a count
    ("seq_rtl_bench.log", "unknowns", "samples"),     # another bench's output
])
def test_unreadable_bench_output_fails(name, figure, count):
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.read_figure(text(name), figure, count)


def test_figure_printed_twice_fails():
    doubled = text("seq_rtl_bench.log") + text("seq_rtl_bench.log")
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.read_figure(doubled, "failures", "checks")
