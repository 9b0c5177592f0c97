"""Figures of the mixer bench (the architecture, Benches, mixer).

Inputs, in the run folder $SIGNOFF_DIR: mixer.raw (one transient plot) and mixer.par (one line of
key=value: fc, nw, tstart, tstop, vdd, kw, k3, k5; the mixer deck adds eq, its mode). This is the
core_ideal bench's post; the mixer bench's post, model.agreement, prints these same figures (with
this code) and then the model's agreement.
The window is Nw carrier periods from tstart; a bin is fc/Nw; the tones sit at fc + kw, 3 fc + k3
and 5 fc + k5 bins (k3, k5 signed; the plan is checked by measure.tones). With I = v(ip) - v(in),
Q = v(qp) - v(qn), E = v(emfp) - v(emfn):

    hrN_db      = min over X in (I, Q) of 20 log10(|X[kw]| / |X[|kN|]|)     (N = 3, 5)
    hr_min_db   = min(hr3_db, hr5_db)
    ir_db       = 20 log10(|Z[s kw]| / |Z[-s kw]|), Z = I - jQ, s from the weight table
                  (a tone at fc + d comes out at +d of I - jQ: s = +1)
    gain_db     = min over X in (I, Q) of 20 log10(|X[kw]| / |E[nw + kw]|)
    offset_X_mv = window mean of X, signed, in mV
    power_mw    = window mean of vdd * (-i(vdd)), in mW (negative: an error)
    imd_max_dbc = max over X in (I, Q) and over the bins b that carry an intermodulation product of
                  the three tones through the fundamental (measure.tones.product_bins, order 2 to 7,
                  no tone on b) of 20 log10(|X[b]| / |X[kw]|); imd_bin is that bin (printed, not a row)
    phase_order, phase_skew_ps, phase_jitter_max_ps: falling edges of L0..L7 (measure.edges)
    drift_i_mv, drift_q_mv = D_X in mV, signed (X = I, Q), the drift over the window (below)
    drift_frac  = max over X of |D_X| / min(|X[|k3|]|, |X[|k5|]|); above 0.1 the window is not a
                  steady state (a row judges it; a note says so)

The drift D_X (V over the window; the design review, M2) compares the per-carrier-period means m[n]
of X (from a uniform grid; a period's mean removes the carrier and its harmonics) one window apart:

    D_X = mean over n = -p .. -1 of (m[n + nw] - m[n]),   p = min(nw, floor(nset/3))

with n counted from the window's first period, so the p periods just before the window are set
against the window's last p periods. Every tone and every product of the plan sits on a whole bin
of fc/nw, so in a steady state each period repeats nw periods later and every coherent component
cancels exactly (a fit of a line beside the tones inside the window cannot do that: a ramp has a
component on every bin, and the unfitted products of tens of uV pinned its slope no better than
about 30 uV). A decay left from the start reads as the change over one window length, taken a
little before the window (pessimistic). p is at most a third of the settling, so the first periods
after reset and RUN never enter; fewer than 8 pairs are refused. Its standard error is the pairs'
spread over sqrt(p). A drift D over the window is a sawtooth to the coherent DFT, with D/(pi k)
on bin k: a drift of a tenth of the smaller residue moves that residue by up to 1/(10 pi), about
3 %, 0.3 dB, on bin 1. A window drifting more is not a steady state: drift_frac is printed with
the other figures and a note says so, and the project's row mixer_drift (signoff/apus.toml, at
most 0.1) judges it, so that the binding rows on the same run are still measured and the window's
state is a row of its own, never silent.

Spectra are read on a uniform grid of 64 points per carrier period (measure.spectrum). Any missing,
garbled or short input, or a figure that is not a finite number, exits non-zero before any figure is
printed. A phase line with missing edges gives phase_order = 0 and a reason on stderr.
"""

import math
import os
import sys

import numpy as np

from measure import edges, runpar, spectrum, tones
from measure.runpar import MeasureError
from measure.rawfile import RawFileError, read_raw
from model.weights import NCELLS, sideband_sign

PAR_KEYS = ("fc", "nw", "tstart", "tstop", "vdd", "kw", "k3", "k5")
INT_KEYS = ("nw", "kw")
SIGNED_KEYS = ("k3", "k5")
MIN_POINTS_PER_PERIOD = 32          # the simulator's own points inside the window, on average
DRIFT_FRAC_MAX = 0.1                # drift over the window against the smaller residue: 0.3 dB
DRIFT_PAIRS_MIN = 8                 # period pairs one window apart, at least


def read_par(path):
    par = runpar.read_par(path, PAR_KEYS, INT_KEYS, SIGNED_KEYS)
    if par["fc"] <= 0 or par["vdd"] <= 0:
        raise MeasureError(f"{path}: fc and vdd must be positive")
    try:
        tones.check_plan(par["kw"], par["k3"], par["k5"], par["nw"])
    except tones.PlanError as exc:
        raise MeasureError(f"{path}: {exc}") from None
    periods = (par["tstop"] - par["tstart"]) * par["fc"]
    if abs(periods - par["nw"]) > 0.01:      # echo keeps 6 digits: allow 1/100 of a period
        raise MeasureError(f"{path}: tstop - tstart is {periods:.4f} periods, nw = {par['nw']}")
    return par


def vector(data, name):
    """Vector by name, case-insensitively (ngspice also writes i(x) as x#branch)."""
    name = name.lower()
    aliases = [name]
    if name.startswith("i(") and name.endswith(")"):
        aliases.append(name[2:-1] + "#branch")
    for alias in aliases:
        if alias in data:
            return data[alias]
    raise MeasureError(f"the raw file has no vector {name}")


def outputs(data):
    """The differential outputs I = v(ip) - v(in) and Q = v(qp) - v(qn) at the simulator's points."""
    return {name: vector(data, p) - vector(data, n) for name, (p, n) in
            (("I", ("v(ip)", "v(in)")), ("Q", ("v(qp)", "v(qn)")))}


def db(ratio):
    return 20.0 * math.log10(ratio)


def load_window(run_dir, raw_name, par, fc_expected=None):
    """(data, time, t0, t1, grid) of a run's raw file over its window of nw periods from tstart:
    the run must be at the carrier asked for and hold enough of its own points in the window."""
    fc, nw = par["fc"], par["nw"]
    if fc_expected is not None and abs(fc / fc_expected - 1) > 1e-5:
        raise MeasureError(f"the run's parameters have fc = {fc:g}, the run asked for "
                           f"{fc_expected:g}")
    try:
        data = read_raw(os.path.join(run_dir, raw_name))
    except OSError as exc:
        raise MeasureError(f"cannot read {raw_name}: {exc.strerror}") from None
    time = vector(data, "time")
    t0 = par["tstart"]
    t1 = t0 + nw / fc
    if 0 < t1 - time[-1] < 1e-3 / fc:    # tstart as echoed (6 digits) may overshoot a run's end
        t1 = time[-1]
    inside = np.count_nonzero((time >= t0) & (time < t1))
    if inside < MIN_POINTS_PER_PERIOD * nw:
        raise MeasureError(f"{inside} time points in the window of {nw} periods: fewer than "
                           f"{MIN_POINTS_PER_PERIOD} a period")
    return data, time, t0, t1, spectrum.uniform_grid(fc, t0, nw)


def drift_pairs(nw, nset):
    """p, the number of period pairs one window apart that the drift compares: at most a window,
    at most a third of the settling periods before the window, at least DRIFT_PAIRS_MIN."""
    p = min(int(nw), int(nset) // 3)
    if p < DRIFT_PAIRS_MIN:
        raise MeasureError(f"{int(nset)} settling periods before the window: the drift needs at "
                           f"least {3 * DRIFT_PAIRS_MIN}")
    return p


def drift(x, nw, p):
    """(D, se): the drift over one window (V) of one output sampled on a uniform grid of p + nw
    whole periods that starts p periods before the window: the mean of m[n + nw] - m[n] over its
    first p periods n, m the per-period means, and the standard error of that mean."""
    x = np.asarray(x, dtype=float)
    n = nw + p
    if nw < 1 or p < DRIFT_PAIRS_MIN or x.size % n:
        raise MeasureError(f"{x.size} grid points are not whole periods of {p} pairs and a "
                           f"{nw}-period window")
    means = x.reshape(n, -1).mean(axis=1)
    pairs = means[nw:] - means[:p]
    return float(pairs.mean()), float(pairs.std(ddof=1) / math.sqrt(p))


def measure(run_dir, fc_expected=None):
    """Returns (figures, notes): figures as an ordered dict name -> number."""
    par = read_par(os.path.join(run_dir, "mixer.par"))
    fc, nw, vdd = par["fc"], par["nw"], par["vdd"]
    data, time, t0, t1, grid = load_window(run_dir, "mixer.raw", par, fc_expected)
    out = outputs(data)
    i_diff, q_diff = out["I"], out["Q"]
    emf = vector(data, "v(emfp)") - vector(data, "v(emfn)")
    i_supply = vector(data, "i(vdd)")
    phases = [vector(data, f"v(xt.l{k})") for k in range(NCELLS)]

    ig = spectrum.resample(time, i_diff, grid)
    qg = spectrum.resample(time, q_diff, grid)
    eg = spectrum.resample(time, emf, grid)
    kw, k3, k5 = par["kw"], abs(par["k3"]), abs(par["k5"])
    imd_bins = tones.product_bins(par["kw"], par["k3"], par["k5"], nw)

    amp = {name: {k: spectrum.real_amplitude(x, k) for k in [kw, k3, k5] + imd_bins}
           for name, x in (("I", ig), ("Q", qg))}
    emf_amp = spectrum.real_amplitude(eg, nw + kw)
    floor = 1e-12
    for name in ("I", "Q"):
        if amp[name][kw] < floor:
            raise MeasureError(f"no wanted tone on {name} at bin {kw}")
    if emf_amp < floor:
        raise MeasureError(f"no source EMF at RF bin {nw + kw}")

    fig = {}
    fig["hr3_db"] = min(db(amp[x][kw] / amp[x][k3]) for x in ("I", "Q"))
    fig["hr5_db"] = min(db(amp[x][kw] / amp[x][k5]) for x in ("I", "Q"))
    fig["hr_min_db"] = min(fig["hr3_db"], fig["hr5_db"])
    s = sideband_sign()
    zg = ig - 1j * qg
    fig["ir_db"] = db(spectrum.complex_amplitude(zg, s * kw) /
                      spectrum.complex_amplitude(zg, -s * kw))
    fig["gain_db"] = min(db(amp[x][kw] / emf_amp) for x in ("I", "Q"))
    fig["offset_i_mv"] = 1e3 * spectrum.window_mean(time, i_diff, t0, t1)
    fig["offset_q_mv"] = 1e3 * spectrum.window_mean(time, q_diff, t0, t1)
    power = vdd * spectrum.window_mean(time, -i_supply, t0, t1)
    if power < 0:
        raise MeasureError(f"supply power {power * 1e3:.4g} mW is negative: the supply takes "
                           "power (a sign or a source is wrong)")
    fig["power_mw"] = 1e3 * power
    p = drift_pairs(nw, round(t0 * fc))
    pre = spectrum.uniform_grid(fc, t0 - p / fc, nw + p)
    fracs, errors = [], []
    for x, xd in (("I", i_diff), ("Q", q_diff)):
        d, se = drift(spectrum.resample(time, xd, pre), nw, p)
        fig[f"drift_{x.lower()}_mv"] = 1e3 * d
        errors.append(f"{x} {1e3 * d:.4g} +/- {1e3 * se:.2g} mV")
        residue = min(amp[x][k3], amp[x][k5])
        if residue < floor:
            raise MeasureError(f"no residue on {x} at bin {k3 if amp[x][k3] < floor else k5}: "
                               "the drift has nothing to be judged against")
        fracs.append(abs(d) / residue)
    fig["drift_frac"] = float(max(fracs))
    drift_note = (f"drift over the window ({p} period pairs one window apart) and its standard "
                  "error: " + ", ".join(errors))
    if not fig["drift_frac"] <= DRIFT_FRAC_MAX:
        drift_note = (f"the window drifts: drift_frac = {fig['drift_frac']:.3g} of the smaller "
                      f"residue, more than {DRIFT_FRAC_MAX} (not a steady state); " + drift_note)
    if imd_bins:
        worst = max((db(max(amp[x][b], floor) / amp[x][kw]), b)
                    for x in ("I", "Q") for b in imd_bins)
        fig["imd_max_dbc"], fig["imd_bin"] = worst

    notes = [drift_note]
    lines = [edges.falling_edges(time, v, vdd / 2, t0, t1) for v in phases]
    ok, reason, skew, jitter = edges.phase_timing(lines, fc, nw)
    fig["phase_order"] = 1 if ok else 0
    if ok:
        fig["phase_skew_ps"] = float(skew) * 1e12
        fig["phase_jitter_max_ps"] = float(jitter) * 1e12
    else:
        notes.append(f"phase_order = 0: {reason}; phase_skew_ps not measured")

    bad = [k for k, v in fig.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"not a finite number: {', '.join(bad)}")
    return fig, notes


def figure_lines(figures):
    """The printed lines, name = value, in order (phase_order and imd_bin as integers)."""
    return [f"{name} = {value:d}" if name in ("phase_order", "imd_bin") else
            f"{name} = {value:.6g}" for name, value in figures.items()]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("mixer: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    fc_env = os.environ.get("SIGNOFF_FC")
    try:
        fc_expected = float(fc_env) if fc_env else None
        figures, notes = measure(run_dir, fc_expected)
    except (MeasureError, RawFileError, spectrum.WindowError, ValueError) as exc:
        print(f"mixer: error: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"mixer: {note}", file=sys.stderr)
    for line in figure_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
