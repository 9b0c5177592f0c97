"""Synthetic mixer-bench runs with known answers, for the tests of the measures.

make_run writes mixer.raw and mixer.par into a folder as the mixer bench does, from waveforms given
as functions of time: the differential outputs I(t) and Q(t) around a common mode, a differential
source EMF, a supply current and eight trapezoidal phase lines whose falling edges (vdd/2 crossings)
fall at n T + k T/8 + T/16 + shift_k. The simulator's time points are imitated by a non-uniform
grid (points_per_period a period, slightly irregular) plus every corner of the phase lines.
"""

import os

import numpy as np

from measure.rawfile import write_raw

EDGE_S = 25e-12


def phase_line(t, k, fc, vdd, shift=0.0, skip=()):
    """Trapezoid pulse train of line Lk, high about T/8 - EDGE_S, falling at its slot end."""
    period = 1.0 / fc
    n_max = int(np.ceil(t[-1] * fc)) + 2
    xs, ys = [], []
    for n in range(-1, n_max):
        if n in skip:
            continue
        t_fall = n * period + k * period / 8 + period / 16 + shift   # vdd/2 crossing
        f0 = t_fall - EDGE_S / 2
        r1 = f0 - period / 8 + 2 * EDGE_S
        xs += [r1 - EDGE_S, r1, f0, f0 + EDGE_S]
        ys += [0.0, vdd, vdd, 0.0]
    return np.array(xs), np.array(ys)


def make_run(path, i_of_t, q_of_t, *, fc=4e8, nw=96, kw=3, k3=1, k5=2, vdd=1.2,
             settle_periods=24, emf_amp=0.0283, power_w=0.012, cm=0.6,
             phase_shift=None, skip_edges=None, points_per_period=80,
             ascii_format=False, omit=(), par_text=None, extra_periods=1, seed=1):
    """Write path/mixer.raw and path/mixer.par; returns the par values written."""
    period = 1.0 / fc
    tstart = settle_periods * period
    tstop = tstart + nw * period
    t_end = tstop + extra_periods * period
    rng = np.random.default_rng(seed)
    step = period / points_per_period
    base = np.arange(0.0, t_end + step / 2, step)
    base[1:-1] += rng.uniform(-0.2, 0.2, base.size - 2) * step
    shifts = phase_shift if phase_shift is not None else [0.0] * 8
    skips = skip_edges or {}
    lines = []
    corners = [base]
    for k in range(8):
        xs, ys = phase_line(np.array([t_end]), k, fc, vdd, shifts[k], skips.get(k, ()))
        lines.append((xs, ys))
        corners.append(xs[(xs > 0) & (xs < t_end)])
    time = np.unique(np.concatenate(corners))

    bin_hz = fc / nw
    emf = emf_amp * (np.cos(2 * np.pi * (fc + kw * bin_hz) * time)
                     + np.cos(2 * np.pi * (3 * fc + k3 * bin_hz) * time + 0.3)
                     + np.cos(2 * np.pi * (5 * fc + k5 * bin_hz) * time + 0.7))
    i_sig = i_of_t(time)
    q_sig = q_of_t(time)
    supply = -power_w / vdd + 1e-3 * np.sin(2 * np.pi * fc * time)
    vectors = {
        "time": time,
        "v(ip)": cm + i_sig / 2, "v(in)": cm - i_sig / 2,
        "v(qp)": cm + q_sig / 2, "v(qn)": cm - q_sig / 2,
        "v(emfp)": 0.6 + emf / 2, "v(emfn)": 0.6 - emf / 2,
        "i(vdd)": supply,
    }
    for k, (xs, ys) in enumerate(lines):
        vectors[f"v(xt.l{k})"] = np.interp(time, xs, ys)
    for name in omit:
        del vectors[name]
    os.makedirs(path, exist_ok=True)
    write_raw(os.path.join(path, "mixer.raw"), vectors, title="mixer synthetic",
              ascii_format=ascii_format)
    par = {"fc": fc, "nw": nw, "tstart": tstart, "tstop": tstop, "vdd": vdd,
           "kw": kw, "k3": k3, "k5": k5}
    if par_text is None:
        par_text = " ".join(f"{k}={v:.6G}" for k, v in par.items())
    with open(os.path.join(path, "mixer.par"), "w") as fh:
        fh.write(par_text + "\n")
    return par


def tones(tstart, fc, nw, *specs):
    """Function of t: sum of amp cos(2 pi bin fc/nw (t - tstart) + phase) for (amp, bin, phase)."""
    def wave(t):
        out = np.zeros_like(t)
        for amp, k, ph in specs:
            out += amp * np.cos(2 * np.pi * k * fc / nw * (t - tstart) + ph)
        return out
    return wave
