"""Start-up settling of the whole circuit: settle_ns for the start-up bench.

Inputs, in the run folder $SIGNOFF_DIR: startup.raw (one transient plot from the start of the
supply ramp) and startup.par (fc, tramp, tstop). Every saved node voltage takes part: the bench saves
VCM, SP, SN, the RFA outputs and the four history nodes.

The nodes ripple at the clock while the phases run, so each is judged by its carrier-period means
m_j = mean of v over [j T, (j + 1) T), T = 1/fc, integrated exactly over the simulator's own points.
Its final value is the mean of the last whole period. It has settled from the end of the last period
whose mean lies more than TOL (5 mV) from the final value; settle_ns is the latest of those times
over all nodes, counted from the start of the ramp. A node must also have stayed within TOL over
the last quarter of the run (at least 8 periods): a node still drifting at the end has not settled,
and then the run gives no figure (exit 1, the nodes named), so that a run that ends before the
row's 1000 ns can never pass by ending: its length is no settling time.
"""

import os
import sys

import numpy as np

from measure import runpar
from measure.rawfile import RawFileError, read_raw
from measure.runpar import MeasureError
from measure.spectrum import WindowError, window_mean

TOL = 5e-3
PAR_KEYS = ("fc", "tramp", "tstop")


def read_par(path):
    par = runpar.read_par(path, PAR_KEYS)
    if not (par["fc"] > 0 and 0 <= par["tramp"] < par["tstop"]):
        raise MeasureError(f"{path}: need fc > 0 and 0 <= tramp < tstop")
    return par


def period_means(time, v, fc, tstop):
    """Means of v over the whole carrier periods [j/fc, (j+1)/fc) inside [time[0], tstop].

    Returns (start times of those periods, means). A run without an operating point (uic)
    writes its first point one step after 0, so the first period may start at 1/fc.
    """
    first = int(np.ceil(time[0] * fc - 1e-9))
    last = int(np.floor(tstop * fc + 1e-9))
    # each period's ends as j/fc and (j + 1)/fc, so the last one ends on tstop itself, not a
    # rounding past it
    starts = np.arange(first, last) / fc
    return starts, np.array([window_mean(time, v, j / fc, (j + 1) / fc)
                             for j in range(first, last)])


def settle_time(starts, means, fc, tol=TOL):
    """(time from which every later period mean lies within tol of the last, settled_at_end).

    settled_at_end is False when the means moved by more than tol over the last quarter of the
    run (at least 8 periods): the final value is then not a final value.
    """
    means = np.asarray(means, dtype=float)
    tail = max(8, len(means) // 4)
    if len(means) < 2 * tail:
        raise MeasureError(f"{len(means)} whole periods: too short to judge settling")
    final = means[-1]
    off = np.abs(means - final) > tol
    settled_at_end = not off[-tail:].any()
    bad = np.nonzero(off)[0]
    t = 0.0 if len(bad) == 0 else starts[bad[-1]] + 1 / fc
    return t, settled_at_end


def measure(run_dir):
    par = read_par(os.path.join(run_dir, "startup.par"))
    data = read_raw(os.path.join(run_dir, "startup.raw"))
    if "time" not in data:
        raise MeasureError("startup.raw has no time vector")
    time = data["time"]
    if time[-1] < par["tstop"] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before tstop = {par['tstop']:.4g} s")
    nodes = sorted(n for n in data if n.startswith("v("))
    if not nodes:
        raise MeasureError("startup.raw holds no node voltage")
    figures, reasons, worst = {}, [], 0.0
    for name in nodes:
        starts, means = period_means(time, data[name], par["fc"], par["tstop"])
        t, ok = settle_time(starts, means, par["fc"])
        label = name[2:-1].replace(".", "_")
        if not ok:
            reasons.append(f"{name} still moves by more than {TOL * 1e3:g} mV over the last "
                           "quarter of the run")
        figures[f"settle_{label}_ns"] = t * 1e9
        figures[f"final_{label}_v"] = means[-1]
        worst = max(worst, t)
    if reasons:
        raise MeasureError("not settled at the end of the run: " + "; ".join(reasons))
    figures["settle_ns"] = worst * 1e9
    return figures, []


def main():
    return runpar.post_main("measure.settle", measure, (MeasureError, RawFileError, WindowError))


if __name__ == "__main__":
    sys.exit(main())
