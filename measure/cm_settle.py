"""The core's common-mode time constant: tau_cm_ns for the cm_settle bench.

Inputs, in the run folder $SIGNOFF_DIR: cm_settle.raw (one transient plot from the disturbed start)
and cm_settle.par (fc, tstop, tfit, dv). The raw file must hold v(xt.sp), v(xt.sn), the four
history nodes v(xt.hip), v(xt.hin), v(xt.hqp), v(xt.hqn) and v(xt.vcm).

The nodes ripple at the clock, so each common mode is judged by its carrier-period means
m_j = mean over [j T, (j + 1) T), T = 1/fc (measure.settle.period_means), S's common mode being
(SP + SN)/2 and the history nodes' the mean of the four. The means of the periods that start at or
after tfit are fitted with m(t) = v_inf + A exp(-(t - tfit)/tau), t the middle of each period: for a
given tau the fit is linear in v_inf and A (least squares), and tau is the one whose residual is
least, found on a logarithmic grid and refined by golden-section search on log tau.

Figures: tau_s_ns and tau_h_ns (S and the history nodes), tau_cm_ns (the slower of the two),
amp_s_mv and amp_h_mv (A, the fitted offset at tfit), final_s_v, final_h_v (v_inf), vcm_v (VCM's
mean over the last period) and fit_rms_s_uv, fit_rms_h_uv (the fits' rms residuals).

A run that cannot give a time constant fails (exit 1, no figure): a missing or garbled input, a run
shorter than tstop, fewer than 8 periods to fit, a disturbance under 0.5 mV at tfit (nothing to
fit), or a best tau at the edge of the search (from a tenth of a period to ten times the fitted
span: a constant outside it is not measured by this run). A tau longer than the fitted span is
printed with a note: it is then an extrapolation.
"""

import os
import sys

import numpy as np

from measure import runpar
from measure.rawfile import RawFileError, read_raw
from measure.runpar import MeasureError
from measure.settle import period_means
from measure.spectrum import WindowError

PAR_KEYS = ("fc", "tstop", "tfit", "dv")
S_NODES = ("v(xt.sp)", "v(xt.sn)")
H_NODES = ("v(xt.hip)", "v(xt.hin)", "v(xt.hqp)", "v(xt.hqn)")
VCM_NODE = "v(xt.vcm)"
MIN_POINTS = 8
MIN_AMP = 0.5e-3


def read_par(path):
    par = runpar.read_par(path, PAR_KEYS)
    if not (par["fc"] > 0 and 0 <= par["tfit"] < par["tstop"]):
        raise MeasureError(f"{path}: need fc > 0 and 0 <= tfit < tstop")
    return par


def _linear(t, m, tau):
    """(v_inf, A, rms residual) of the least-squares fit of m with v_inf + A exp(-t/tau)."""
    basis = np.column_stack((np.ones_like(t), np.exp(-t / tau)))
    coef, *_ = np.linalg.lstsq(basis, m, rcond=None)
    resid = m - basis @ coef
    return coef[0], coef[1], float(np.sqrt(np.mean(resid ** 2)))


def fit_exp(t, m, tau_min, tau_max):
    """Fit m(t) = v_inf + A exp(-t/tau), t from the fit's start. Returns (tau, v_inf, A, rms).

    Raises MeasureError when the best tau lies at either end of [tau_min, tau_max].
    """
    t = np.asarray(t, dtype=float)
    m = np.asarray(m, dtype=float)
    if len(t) < MIN_POINTS or len(t) != len(m) or not np.all(np.isfinite(m)):
        raise MeasureError(f"{len(m)} period means to fit (at least {MIN_POINTS}, all finite)")
    grid = np.geomspace(tau_min, tau_max, 121)
    cost = np.array([_linear(t, m, tau)[2] for tau in grid])
    k = int(np.argmin(cost))
    if k == 0 or k == len(grid) - 1:
        raise MeasureError(f"the best time constant lies at the edge of the search "
                           f"[{tau_min:.3g}, {tau_max:.3g}] s")
    lo, hi = np.log(grid[k - 1]), np.log(grid[k + 1])
    g = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - g * (hi - lo), lo + g * (hi - lo)
        if _linear(t, m, np.exp(a))[2] < _linear(t, m, np.exp(b))[2]:
            hi = b
        else:
            lo = a
    tau = float(np.exp(0.5 * (lo + hi)))
    v_inf, amp, rms = _linear(t, m, tau)
    return tau, float(v_inf), float(amp), rms


def measure(run_dir):
    par = read_par(os.path.join(run_dir, "cm_settle.par"))
    data = read_raw(os.path.join(run_dir, "cm_settle.raw"))
    if "time" not in data:
        raise MeasureError("cm_settle.raw has no time vector")
    missing = [n for n in S_NODES + H_NODES + (VCM_NODE,) if n not in data]
    if missing:
        raise MeasureError(f"cm_settle.raw lacks {', '.join(missing)}")
    time = data["time"]
    if time[-1] < par["tstop"] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before tstop = {par['tstop']:.4g} s")
    fc, tfit = par["fc"], par["tfit"]
    # the simulator's last point may fall a rounding short of tstop: it stands for tstop
    time = time.copy()
    time[-1] = max(time[-1], par["tstop"])
    tend = par["tstop"]
    s_cm = sum(data[n] for n in S_NODES) / len(S_NODES)
    h_cm = sum(data[n] for n in H_NODES) / len(H_NODES)
    figures, notes = {}, []
    for label, wave in (("s", s_cm), ("h", h_cm)):
        starts, means = period_means(time, wave, fc, tend)
        use = starts >= tfit - 1e-15
        t = starts[use] + 0.5 / fc - tfit
        if len(t) < MIN_POINTS:
            raise MeasureError(f"{len(t)} whole periods after tfit (at least {MIN_POINTS})")
        span = t[-1] - t[0]
        tau, v_inf, amp, rms = fit_exp(t, means[use], 0.1 / fc, 10 * span)
        if abs(amp) < MIN_AMP:
            raise MeasureError(f"common mode of {label}: {abs(amp) * 1e3:.3g} mV off its level at "
                               f"tfit, under {MIN_AMP * 1e3:g} mV: no disturbance to fit")
        if tau > span:
            notes.append(f"tau_{label} = {tau * 1e9:.4g} ns is longer than the fitted span "
                         f"({span * 1e9:.4g} ns): an extrapolation")
        figures[f"tau_{label}_ns"] = tau * 1e9
        figures[f"amp_{label}_mv"] = amp * 1e3
        figures[f"final_{label}_v"] = v_inf
        figures[f"fit_rms_{label}_uv"] = rms * 1e6
    figures["tau_cm_ns"] = max(figures["tau_s_ns"], figures["tau_h_ns"])
    starts, vcm = period_means(time, data[VCM_NODE], fc, tend)
    figures["vcm_v"] = float(vcm[-1])
    return figures, notes


def main():
    return runpar.post_main("measure.cm_settle", measure, (MeasureError, RawFileError, WindowError))


if __name__ == "__main__":
    sys.exit(main())
