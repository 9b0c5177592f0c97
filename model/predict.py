"""The model's figures at one corner: HR3, HR5, gain, image rejection, DSB NF, over the band and
over mismatch populations (the specification, Use cases 4; the architecture, Budgets and Benches).

It composes the mechanisms, one a file: sharing.py (capacitor ratio and the exact LPTV steady
state, incomplete shares), skew.py, tracking.py (pole and memory), injection.py, rfpath.py (the
RF path h_emf_s), folding.py (8m +/- 1 residues), noise.py and population.py. Tones: the wanted
at fc + dw, the 3rd at 3 fc + d3, the 5th at 5 fc + d5, each read on its own bin; HRn is the lower
over I and Q of the wanted's amplitude over the nth residue's; gain_db the lower over I and Q of
the output over the differential EMF (buffer gain included); ir_db the wanted over its mirror bin of
I - jQ, with the sign of the weight table (model.weights.sideband_sign).

Every function takes the mode pin's level, mode = EQ_HIGH (equal shares: C_D shares with C_S; the
default, on which the rows are judged) or EQ_LOW (C_D out: the core of the first landings); see
model.params.
"""

import dataclasses
import math

import numpy as np

from model import folding, noise as noise_mod, population as pop_mod, sharing
from model import weights as wt
from model.params import EQ_HIGH, MODES

FIELDS = ("corner", "temp_k", "vdd", "netlist", "c_plate", "c_hist", "freq_hz", "h_emf_s",
          "noise_s_v2hz", "tau_track_s", "t_track_s", "tau_share_s", "t_share_s", "fc_edge_hz",
          "edge_s", "skew_sigma_s", "inj_gain", "inj_offset_v", "buf_gain", "buf_noise_v2hz",
          "sources")
PLATES = [(side, k, cap) for side in "PN" for k in range(8) for cap in "BS"]
PLATES_D = [(side, k, "D") for side in "PN" for k in range(8)]


def _finite(name, v):
    arr = np.asarray(v)
    if arr.size == 0 or not np.all(np.isfinite(arr)):
        raise ValueError(f"Params.{name} is empty, NaN or infinite")


def check(p, mode=EQ_HIGH):
    """Raise ValueError on a missing, NaN or malformed field (never a silent default). Mode EQ
    high also needs every C_D (zero allowed: no share capacitor), C_D's share time constant and
    its reset time constant."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    for name in FIELDS:
        if not hasattr(p, name) or getattr(p, name) is None:
            raise ValueError(f"Params.{name} is missing")
    if not isinstance(p.corner, str) or not p.corner:
        raise ValueError("Params.corner is empty")
    if p.netlist not in ("extracted", "schematic"):
        raise ValueError("Params.netlist must be 'extracted' or 'schematic'")
    for name in ("temp_k", "vdd", "t_track_s", "t_share_s", "fc_edge_hz", "skew_sigma_s",
                 "buf_gain", "buf_noise_v2hz"):
        _finite(name, getattr(p, name))
    if p.temp_k <= 0 or p.fc_edge_hz <= 0 or p.t_track_s <= 0 or p.t_share_s <= 0:
        raise ValueError("Params: temperature, fc_edge_hz and the phase times must be positive")
    for name, keys in (("c_plate", PLATES), ("c_hist", sharing.NODES), ("tau_track_s", "BS"),
                       ("tau_share_s", "BS"), ("inj_gain", "BS"), ("inj_offset_v", "BS")):
        d = getattr(p, name)
        missing = [k for k in keys if k not in d]
        if missing:
            raise ValueError(f"Params.{name} lacks {missing[:3]}")
        _finite(name, [d[k] for k in keys])
    for name in ("c_plate", "c_hist", "tau_track_s", "tau_share_s"):
        d = getattr(p, name)
        if any(v < 0 for v in d.values()) or (name.startswith("c_") and any(
                v <= 0 for key, v in d.items() if not (isinstance(key, tuple) and key[2] == "D"))):
            raise ValueError(f"Params.{name} holds a negative (or zero) value")
    if mode == EQ_HIGH:
        missing = [k for k in PLATES_D if k not in p.c_plate]
        if missing:
            raise ValueError(f"Params.c_plate lacks C_D {missing[:3]} (mode EQ high)")
        _finite("c_plate", [p.c_plate[k] for k in PLATES_D])
        if "D" not in p.tau_share_s:
            raise ValueError("Params.tau_share_s lacks 'D' (mode EQ high)")
        _finite("tau_share_s", p.tau_share_s["D"])
        _finite("tau_reset_s", getattr(p, "tau_reset_s", float("nan")))
        if p.tau_reset_s < 0:
            raise ValueError("Params.tau_reset_s is negative")
    f = np.asarray(p.freq_hz, dtype=float)
    _finite("freq_hz", f)
    for name in ("h_emf_s", "noise_s_v2hz"):
        arr = np.asarray(getattr(p, name))
        _finite(name, arr)
        if arr.shape != f.shape:
            raise ValueError(f"Params.{name} and freq_hz differ in length")
    if f.ndim != 1 or np.any(np.diff(f) <= 0) or f[0] > 1.0001e6 or f[-1] < 0.9999 * 40e9:
        raise ValueError("Params.freq_hz must rise from 1 MHz to at least 40 GHz")
    if (f.size - 1) / math.log10(f[-1] / f[0]) < 19.99:
        raise ValueError("Params.freq_hz has fewer than 20 points a decade")
    _finite("edge_s", p.edge_s)
    if np.asarray(p.edge_s).shape != (8,):
        raise ValueError("Params.edge_s must hold 8 values")
    if not isinstance(p.sources, dict):
        raise ValueError("Params.sources must be a dict")
    return p


def _db(x):
    return 20 * np.log10(x)


def figures_at(p, pl, fc, dw, d3, d5):
    """Figures with the plates pl already built (populations reuse this)."""
    ns = np.array([1, 3, 5, 7, 9])
    ds = np.array([dw, d3, d5, dw, dw])
    c = sharing.baseband(p, pl, ns * fc + ds, ns)
    at = {n: {x: c[x][j] for x in ("I", "Q")} for j, n in enumerate(ns)}
    hr = {n: folding.hr_n(at[1], at[n]) for n in (3, 5, 7, 9)}
    gain = min(_db(abs(at[1][x])) for x in ("I", "Q"))
    ci, cq = at[1]["I"], at[1]["Q"]
    # the component at dw of I - jQ (either sign of dw) is (c_I - j c_Q)/2, at -dw
    # (conj c_I - j conj c_Q)/2
    up, dn = abs(ci - 1j * cq), abs(np.conj(ci) - 1j * np.conj(cq))
    sign = wt.sideband_sign()
    ir = sign * (_db(up / dn) if dn > 1e-12 * up else np.inf)
    return {"hr3_db": hr[3], "hr5_db": hr[5], "hr_min_db": min(hr[3], hr[5]), "gain_db": gain,
            "ir_db": ir, "hr7_db": hr[7], "hr9_db": hr[9]}


def figures(p, fc, dw, d3, d5, mode=EQ_HIGH):
    """HR3, HR5, their lower, gain and image rejection (and HR7, HR9 of tones at 7 fc + dw and
    9 fc + dw, the residual folding) at carrier fc for the tones fc + dw, 3 fc + d3, 5 fc + d5."""
    check(p, mode)
    return figures_at(p, sharing.plates(p, fc, mode=mode), fc, dw, d3, d5)


def band(p, fcs, nw=64, kw=4, k3=2, k5=-1, mode=EQ_HIGH):
    """figures over fcs with the mixer's tone plan: bins of fc/nw, wanted kw, 3rd k3, 5th k5."""
    check(p, mode)
    rows = [figures_at(p, sharing.plates(p, fc, mode=mode), fc, kw * fc / nw, k3 * fc / nw,
                       k5 * fc / nw)
            for fc in fcs]
    out = {"fc_hz": [float(fc) for fc in fcs]}
    for key in rows[0]:
        out[key] = [float(r[key]) for r in rows]
    return out


def noise(p, fc=400e6, nw=64, kw=4, out=None, mode=EQ_HIGH):
    """Noise contributions (V^2/Hz at one differential output) and nf_dsb_db at kw fc / nw; the
    report's lines go to out (a callable) if given, never to stdout, where a command bench's
    figures are read."""
    check(p, mode)
    return noise_mod.noise(p, fc, nw, kw, out=out, mode=mode)


def population(p, fcs, n, seed, nw=64, kw=4, k3=2, k5=-1, mode=EQ_HIGH):
    """Mismatch draws (population.py): HR3, HR5 per draw and fc, means, the lowest, and
    hr_pop_mean_db, the lowest over fcs of the mean over draws of min(HR3, HR5)."""
    check(p, mode)
    return pop_mod.population(p, fcs, n, seed, nw, kw, k3, k5, mode=mode)


def params_dict(p):
    """Params as plain data (for printing), whatever dataclass carries it."""
    return {f.name: getattr(p, f.name) for f in dataclasses.fields(p)}
