"""The stock OpenROAD flow on apus_ctl (ihp-sg13g2) and its routed figures (bench seq_flow).

Runs $FLOW_HOME's Makefile with flow/config.mk in build/flow/apus_ctl (emptied first; relative
paths; NUM_CORES from nproc, at most 2) from synthesis to the final database, then reads that
database in openroad (flow/report.tcl): worst setup and hold slack at the slow and the fast corner
with the SDC's 5% derate and RC from the platform's extraction rules, and the violations, which add
the router's final count, the router's DRC check on the final database, antenna violations and
unrouted signal nets. Then runs the self-checking bench of the RTL (rtl/tb_apus_ctl.sv against
rtl/apus_ctl_model.sv) on the routed design's gate-level netlist (6_final.v) with the kit's
standard-cell Verilog models, in Icarus. The kit's models carry zero delays: this checks the
netlist's function and its reset, and the timing is the slack figures'. Prints setup_slack_ns,
hold_slack_ns (the worse corner of each), violations and gl_failures (the bench's failed checks on
the netlist; like seq_rtl, a bench that made no check gives no figure). Exits non-zero, with no
figure, if the flow, a report or the bench fails or a parse finds nothing.

    python3 -m flow.seq_flow
"""

import os
import resource
import shutil
import sys
import time

from measure import slack
from flow import ToolError, run_logged, seq_rtl

WORK = os.path.join("build", "flow", "apus_ctl")
CONFIG = os.path.join("flow", "config.mk")
RESULTS = os.path.join("results", "ihp-sg13g2", "apus_ctl", "base")
LOGS = os.path.join("logs", "ihp-sg13g2", "apus_ctl", "base")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


# the gate-level bench: the RTL's self-checking bench and model, the netlist in place of the RTL,
# and the kit's cell models (their user-defined primitives in the second file)
GL_BENCH = ["rtl/apus_ctl_model.sv", "rtl/tb_apus_ctl.sv"]
GL_TOP = "tb_apus_ctl"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

FlowError = ToolError


def read_gl_failures(text):
    """The gate-level bench's failed checks, read as seq_rtl reads the RTL's: one 'failures = N'
    line after a 'checks: N' line with N > 0, or BenchError."""
    return seq_rtl.read_figure(text, "failures", "checks")


def gate_level_bench(netlist, pdk_root, out):
    """Compile and run the self-checking bench on the routed netlist; its failed checks."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells = [os.path.join(models, name) for name in CELL_MODELS]
    for path in [netlist, *cells]:
        if not os.path.isfile(path):
            raise FlowError(f"the gate-level bench has no {path}")
    vvp = os.path.join(out, "gl_" + GL_TOP + ".vvp")
    # the netlist after the bench, so that it takes the bench's timescale (it carries none)
    run_logged(["iverilog", "-g2012", "-gspecify", "-s", GL_TOP, "-o", vvp,
                *GL_BENCH, netlist, *cells], os.path.join(out, "gl_compile.log"))
    text = run_logged(["vvp", "-n", vvp], os.path.join(out, "gl_" + GL_TOP + ".log"))
    return read_gl_failures(text)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("seq_flow: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")
    cores = max(1, min(2, os.cpu_count() or 1))
    start = time.time()
    try:
        shutil.rmtree(WORK, ignore_errors=True)
        os.makedirs(WORK)
        to_root = os.path.relpath(".", WORK)
        env = dict(os.environ, TMPDIR="/tmp")
        run_logged(["make", "-f", os.path.join(flow_home, "Makefile"),
             f"DESIGN_CONFIG={os.path.join(to_root, CONFIG)}", f"NUM_CORES={cores}"],
            os.path.join(WORK, "make.log"), cwd=WORK, env=env)
        odb = os.path.join(WORK, RESULTS, "6_final.odb")
        if not os.path.isfile(odb):
            raise FlowError(f"the flow left no {odb}")
        report = os.path.join("flow", "report.tcl")
        base = dict(env, APUS_ODB=odb, APUS_SDC=os.path.join("flow", "constraint.sdc"),
                    APUS_RCX=os.path.join(platform, "rcx_patterns.rules"), APUS_OUT=WORK)
        setups, holds = [], []
        for corner, lib in CORNER_LIBS.items():
            text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", report],
                       os.path.join(WORK, f"timing_{corner}.log"),
                       env=dict(base, APUS_MODE="timing", APUS_CORNER=corner,
                                APUS_LIB=os.path.join(platform, "lib", lib)))
            setup, hold = slack.worst_slacks(text)
            print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
            setups.append(setup)
            holds.append(hold)
        text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", report],
                   os.path.join(WORK, "checks.log"), env=dict(base, APUS_MODE="checks"))
        with open(os.path.join(WORK, LOGS, "5_2_route.log")) as fh:
            routed = slack.route_violations(fh.read())
        counts = {
            "router": routed,
            "drc": slack.drc_markers(text),
            "antenna": slack.antenna_violations(text),
            "unrouted": slack.unrouted_nets(text),
        }
        print("violations by check: " + ", ".join(f"{k} {v}" for k, v in counts.items()))
        gl_failures = gate_level_bench(os.path.join(WORK, RESULTS, "6_final.v"), pdk_root, WORK)
        figures = {
            "setup_slack_ns": f"{slack.worst(setups):.4f}",
            "hold_slack_ns": f"{slack.worst(holds):.4f}",
            "violations": str(sum(counts.values())),
            "gl_failures": str(gl_failures),
        }
    except (FlowError, seq_rtl.BenchError, slack.ReportError, OSError) as exc:
        print(f"seq_flow: {exc}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.time() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU, "
          f"{cores} cores")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
