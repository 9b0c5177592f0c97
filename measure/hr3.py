"""HR3 of the agreement bench's short whole-circuit run (the architecture, Benches, agreement).

Inputs, in a run folder: agreement.raw (one transient plot) and agreement.par (one line of
key=value: fc, nw, tstart, tstop, kw, k3). Two tones: the wanted at fc + kw bins and the 3rd-harmonic
tone at 3 fc + k3 bins (k3 signed), a bin being fc/nw. With I = v(ip) - v(in), Q = v(qp) - v(qn),
E = v(emfp) - v(emfn), on a uniform grid of 64 points a carrier period (measure.spectrum):

    hr3_i_db, hr3_q_db = 20 log10(|X[kw]| / |X[|k3|]|)      X = I, Q
    hr3_db             = min(hr3_i_db, hr3_q_db)            (the mixer's definition)
    gain_db            = min over I, Q of 20 log10(|X[kw]| / |E[nw + kw]|)

The plan must be clean: kw > 0, |k3| not kw, both below nw/2, and no product of the two tones up to
the 7th order through the fundamental on bin 0, |k3| or kw (measure.tones.two_tone_collisions). Any
missing or garbled input, a short window or a figure that is not finite raises MeasureError.
"""

import math
import os

from measure import runpar, spectrum, tones
from measure.mixer import load_window, outputs, vector
from measure.runpar import MeasureError

PAR_KEYS = ("fc", "nw", "tstart", "tstop", "kw", "k3")


def check_plan(kw, k3, nw):
    if kw <= 0 or k3 == 0 or abs(k3) == kw or max(kw, abs(k3)) >= nw // 2:
        raise MeasureError(f"bins kw, k3 = {kw}, {k3} must be different, non-zero, kw positive, "
                           f"below nw/2 = {nw // 2}")
    hits = tones.two_tone_collisions(kw, k3)
    if hits:
        raise MeasureError("the plan puts products on measured bins: " +
                           "; ".join(tones.describe(p) for p in hits))


def read_par(path):
    par = runpar.read_par(path, PAR_KEYS, ("nw", "kw"), ("k3",))
    if par["fc"] <= 0:
        raise MeasureError(f"{path}: fc must be positive")
    check_plan(par["kw"], par["k3"], par["nw"])
    periods = (par["tstop"] - par["tstart"]) * par["fc"]
    if abs(periods - par["nw"]) > 0.01:
        raise MeasureError(f"{path}: tstop - tstart is {periods:.4f} periods, nw = {par['nw']}")
    return par


def measure(run_dir, fc_expected=None):
    """Figures of one run as a dict name -> float."""
    par = read_par(os.path.join(run_dir, "agreement.par"))
    nw, kw, k3 = par["nw"], par["kw"], abs(par["k3"])
    data, time, _, _, grid = load_window(run_dir, "agreement.raw", par, fc_expected)
    out = {x: spectrum.resample(time, y, grid) for x, y in outputs(data).items()}
    emf = spectrum.resample(time, vector(data, "v(emfp)") - vector(data, "v(emfn)"), grid)
    emf_amp = spectrum.real_amplitude(emf, nw + kw)
    floor = 1e-12
    if emf_amp < floor:
        raise MeasureError(f"no source EMF at RF bin {nw + kw}")
    fig = {}
    for x in ("I", "Q"):
        wanted, residue = (spectrum.real_amplitude(out[x], k) for k in (kw, k3))
        if wanted < floor or residue < floor:
            raise MeasureError(f"no tone on {x} at bin {kw if wanted < floor else k3}")
        fig[f"hr3_{x.lower()}_db"] = 20 * math.log10(wanted / residue)
        fig[f"gain_{x.lower()}_db"] = 20 * math.log10(wanted / emf_amp)
    fig["hr3_db"] = min(fig["hr3_i_db"], fig["hr3_q_db"])
    fig["gain_db"] = min(fig["gain_i_db"], fig["gain_q_db"])
    bad = [k for k, v in fig.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"not a finite number: {', '.join(bad)}")
    return fig
