"""Capacitor ratio and the charge-sharing steady state of the four history nodes.

Each history node X in IP, IN, QP, QN is its own LPTV system. In slot m = 0..7 of a carrier period
it shares with one plate: cell k_m = (m + 4) mod 8, the cap (C_B or C_S) that the weight table
sends to X's output; side P's cap if its polarity on side P is X's, otherwise side N's (side N sends
each cap to the opposite polarity). Side P samples v(SP) = +v/2 and side N v(SN) = -v/2 for a
differential plate input v, so I = v(IP) - v(IN) (Q likewise) follows v. The plate is its own
capacitor c_plate[(side, k, cap)] and the node its own c_hist[X], so mismatch and unequal caps are
exact:

    a = C_p / (C_p + C_X),   g = 1 - exp(-t_share / tau_share)   (incomplete share, see below)

A share of time t_share with time constant tau_share moves both capacitors a fraction g of the way
to the charge-conserving level. With S the plate's held sample and H the node before the share:

    H'  = H + g a (S - H)                     (node after the share)
    x'  = S - g (1 - a) (S - H)               (plate after the share: its memory for the next track)

The held sample (tracking.py, injection.py, skew.py) is

    S = q [u + eps x'_prev],   u = (+-1/2) h_emf_s(f) P(f) (1 - eps exp(-j 2 pi f t_track))
                                   exp(j 2 pi f t_sample)

per unit EMF, q = 1 + inj_gain, with x'_prev the plate's level after its share one period before.
For an input exp(j 2 pi f t) the steady state is H[X, m] z^n, x'[X, m] z^n with z = exp(j 2 pi f/fc);
the 32 node levels and 32 plate levels solve one linear system (numpy.linalg.solve), batched over
frequencies. The node holds H[X, m] from m/(8 fc) to (m + 1)/(8 fc); the output's component at
f - n fc is

    c_n = fc sum_m (H[XP, m] - H[XN, m]) integral_{m/(8fc)}^{(m+1)/(8fc)} exp(-j 2 pi (f - n fc) t) dt

With complete shares, no memory, equal caps and a flat path this is model.lptv's recursion.
"""

import numpy as np

from model import injection, rfpath, skew, tracking
from model import weights as wt

NODES = ("IP", "IN", "QP", "QN")
NSLOTS = wt.NCELLS
CHUNK = 256


def plates(p, fc, draw=None):
    """The 32 (node, slot) plates at carrier fc: arrays of their constants.

    draw (populations) may hold 'c_plate', 'c_hist' (dicts like Params'), 'skew_s' (8 random
    skews), 'inj_gain' and 'inj_offset_v' (per plate, keyed (side, k, cap)) to use instead.
    """
    draw = draw or {}
    c_plate = draw.get("c_plate", p.c_plate)
    c_hist = draw.get("c_hist", p.c_hist)
    sk = skew.systematic(p) + np.asarray(draw.get("skew_s", np.zeros(NSLOTS)))
    cols = {key: [] for key in ("side", "k", "cap", "sign", "a", "g", "eps", "q", "off", "tau",
                                "t_s", "c_p", "c_x")}
    t_tr = tracking.t_track(p, fc)
    t_sh = p.t_share_s * p.fc_edge_hz / fc
    for x in NODES:
        out, pol = x[0], (+1 if x[1] == "P" else -1)
        for m in range(NSLOTS):
            k = (m + NSLOTS // 2) % NSLOTS
            cap, pol_p = wt.cap_to(out, k)
            side = "P" if pol_p == pol else "N"
            key = (side, k, cap)
            c_p, c_x = float(c_plate[key]), float(c_hist[x])
            if not (c_p > 0 and c_x > 0):
                raise ValueError(f"capacitance of plate {key} or node {x} is not positive")
            tau_sh = p.tau_share_s[cap]
            gain = draw["inj_gain"][key] if "inj_gain" in draw else p.inj_gain[cap]
            off = draw["inj_offset_v"][key] if "inj_offset_v" in draw else p.inj_offset_v[cap]
            cols["side"].append(side)
            cols["k"].append(k)
            cols["cap"].append(cap)
            cols["sign"].append(0.5 if side == "P" else -0.5)
            cols["a"].append(c_p / (c_p + c_x))
            cols["g"].append(1.0 if tau_sh <= 0 else 1.0 - np.exp(-t_sh / tau_sh))
            cols["eps"].append(tracking.memory(p.tau_track_s[cap], t_tr))
            cols["q"].append(injection.held_gain(p, cap) + gain - p.inj_gain[cap])
            cols["off"].append(injection.held_offset(p, cap) + off - p.inj_offset_v[cap])
            cols["tau"].append(p.tau_track_s[cap])
            cols["t_s"].append(skew.sample_offset(k, fc, sk[k]))
            cols["c_p"].append(c_p)
            cols["c_x"].append(c_x)
    pl = {key: np.array(v) for key, v in cols.items()}
    pl["t_track"] = t_tr
    pl["fc"] = fc
    return pl


def drive(p, pl, f, path=True):
    """u for every plate at frequencies f: shape (F, 32); path=False drives the plates' input
    v(SP) - v(SN) directly (for noise given there) instead of the EMF."""
    f = np.atleast_1d(np.asarray(f, dtype=float))[:, None]
    pole = tracking.pole(pl["tau"][None, :], f)
    hrf = rfpath.h(p, f) if path else 1.0
    u = pl["sign"][None, :] * hrf * pole * np.exp(2j * np.pi * f * pl["t_s"][None, :])
    return u * (1 - pl["eps"][None, :] * np.exp(-2j * np.pi * f * pl["t_track"]))


def _system(pl, f, u, offset=False):
    """Matrices (F, 64, 64) and right-hand sides (F, 64): unknowns H[8i+m], x'[32+8i+m]."""
    fc = pl["fc"]
    nf = f.size
    a, g, eps, q = pl["a"], pl["g"], pl["eps"], pl["q"]
    zi = np.exp(-2j * np.pi * f / fc)                         # 1/z
    A = np.zeros((nf, 64, 64), complex)
    b = np.zeros((nf, 64), complex)
    s_in = q[None, :] * u if not offset else np.broadcast_to(pl["off"], (nf, 32)).astype(complex)
    for j in range(32):
        i, m = divmod(j, NSLOTS)
        prev = 8 * i + (m - 1) % NSLOTS
        prev_c = zi if m == 0 else np.ones(nf)
        ga, gb = g[j] * a[j], g[j] * (1 - a[j])
        # node: H - (1 - g a) prev - g a q eps x'/z = g a s_in
        A[:, j, j] = 1.0
        A[:, j, prev] -= (1 - ga) * prev_c
        A[:, j, 32 + j] -= ga * q[j] * eps[j] * zi
        b[:, j] = ga * s_in[:, j]
        # plate: x' - (1 - g(1 - a)) q eps x'/z - g(1 - a) prev = (1 - g(1 - a)) s_in
        A[:, 32 + j, 32 + j] = 1.0 - (1 - gb) * q[j] * eps[j] * zi
        A[:, 32 + j, prev] -= gb * prev_c
        b[:, 32 + j] = (1 - gb) * s_in[:, j]
    return A, b


def levels(p, pl, f, path=True):
    """Node levels H (F, 4, 8) per unit EMF (per unit v(SP) - v(SN) if not path) at f (Hz)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = []
    for lo in range(0, f.size, CHUNK):              # bounded memory: CHUNK systems at a time
        fs = f[lo:lo + CHUNK]
        A, b = _system(pl, fs, drive(p, pl, fs, path))
        out.append(np.linalg.solve(A, b[..., None])[..., 0][:, :32])
    return np.concatenate(out).reshape(f.size, 4, NSLOTS)


def dc_levels(pl):
    """Node levels (4, 8) from the injection offsets alone (the input at zero)."""
    A, b = _system(pl, np.zeros(1), np.zeros((1, 32)), offset=True)
    return np.linalg.solve(A, b[..., None])[0, :32, 0].real.reshape(4, NSLOTS)


def hold(f_out, fc):
    """fc x integral of exp(-j 2 pi f_out t) over each slot: shape (F, 8)."""
    f_out = np.atleast_1d(np.asarray(f_out, dtype=float))[:, None]
    edges = np.arange(NSLOTS + 1)[None, :] / (NSLOTS * fc)
    th = 2 * np.pi * f_out
    small = np.abs(th) < 1e-6 * fc
    th_safe = np.where(small, 1.0, th)
    e = np.exp(-1j * th_safe * edges)
    full = fc * (e[:, :-1] - e[:, 1:]) / (1j * th_safe)
    return np.where(small, 1.0 / NSLOTS, full)


def baseband(p, pl, f, n, buf=True, path=True):
    """c_n of the differential outputs I and Q per unit EMF: dict 'I', 'Q' of arrays over f.

    The component at f - n fc of the output for an EMF cos(2 pi f t) has amplitude |c_n|."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    n = np.broadcast_to(np.asarray(n, dtype=float), f.shape)
    hl = levels(p, pl, f, path)
    w = hold(f - n * pl["fc"], pl["fc"])
    gain = p.buf_gain if buf else 1.0
    return {"I": gain * np.sum((hl[:, 0] - hl[:, 1]) * w, axis=1),
            "Q": gain * np.sum((hl[:, 2] - hl[:, 3]) * w, axis=1)}


def sum_c(pl):
    """Sum of the plate capacitances sharing with each node in a period: dict node -> F."""
    return {x: float(np.sum(pl["c_p"][8 * i:8 * i + 8])) for i, x in enumerate(NODES)}
