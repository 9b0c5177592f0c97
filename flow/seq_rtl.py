"""RTL benches of the start-up sequencer apus_ctl: figures failures and unknowns (bench seq_rtl).

Runs, in Icarus (-g2012): the self-checking bench rtl/tb_apus_ctl.sv against the reference model
rtl/apus_ctl_model.sv, which prints "failures = N", and the reset test rtl/tb_apus_ctl_reset.sv,
which prints "unknowns = N". Verilator lints the RTL first (-Wall; an error stops the run, warnings
are counted and printed, and judged by the benches' figures). Outputs go to $SIGNOFF_DIR, or
to build/seq_rtl when run by hand. Exits non-zero, with no figure, if a tool fails, a bench made no
checks, or its figure is missing or given twice: a bench that did not run never reads as a pass.

    python3 -m flow.seq_rtl
"""

import os
import re
import sys
from flow import ToolError, run_logged

RTL = ["rtl/apus_ctl.sv"]
BENCHES = {
    # figure: (bench files, top, count line that proves the bench checked something)
    "failures": (["rtl/apus_ctl_model.sv", "rtl/tb_apus_ctl.sv"], "tb_apus_ctl", "checks"),
    "unknowns": (["rtl/tb_apus_ctl_reset.sv"], "tb_apus_ctl_reset", "samples"),
}


BenchError = ToolError


def read_count(text, name, pattern):
    """The one integer printed as 'NAME<sep> N' (sep '=' for a figure, ':' for a count)."""
    found = re.findall(rf"^{re.escape(name)}\s*{pattern}\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name}' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name}' is not a count: {found[0]!r}")
    return int(found[0])


def read_figure(text, name, count_name):
    """A bench's figure, once it has shown that it ran (at least one check) and finished."""
    if read_count(text, count_name, ":") < 1:
        raise BenchError(f"the bench made no {count_name}")
    return read_count(text, name, "=")


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "seq_rtl")
    os.makedirs(out, exist_ok=True)
    figures = {}
    try:
        lint = run_logged(["verilator", "--lint-only", "-Wall", "-Wno-fatal", *RTL],
                   os.path.join(out, "lint.log"))
        print(f"lint warnings: {len(re.findall(r'^%Warning', lint, re.MULTILINE))}")
        for figure, (files, top, count_name) in BENCHES.items():
            vvp = os.path.join(out, top + ".vvp")
            run_logged(["iverilog", "-g2012", "-s", top, "-o", vvp, *RTL, *files],
                os.path.join(out, top + ".compile.log"))
            text = run_logged(["vvp", "-n", vvp], os.path.join(out, top + ".log"))
            figures[figure] = read_figure(text, figure, count_name)
    except (BenchError, OSError) as exc:
        print(f"seq_rtl: {exc}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
