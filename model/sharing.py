"""Capacitor ratio and the charge-sharing steady state of the four history nodes.

Each history node X in IP, IN, QP, QN is its own LPTV system. In slot m = 0..7 of a carrier period
it shares with one plate: cell k_m = (m + 4) mod 8, the cap (C_B or C_S) that the weight table
sends to X's output; side P's cap if its polarity on side P is X's, otherwise side N's (side N sends
each cap to the opposite polarity). Side P samples v(SP) = +v/2 and side N v(SN) = -v/2 for a
differential plate input v, so I = v(IP) - v(IN) (Q likewise) follows v. The plate is its own
capacitor c_plate[(side, k, cap)] and the node its own c_hist[X], so mismatch and unequal caps are
exact.

Mode EQ high (equal shares, the architecture, Beyond the specification): a share of C_S also
carries the cell's share capacitor C_D = c_plate[(side, k, "D")], which holds its reset level r
(below); C_B shares alone. Mode EQ low: C_D stays out (C_D = 0 below: the core of the first
landings). A share of time t_share moves each capacitor from its level toward the
charge-conserving level L of the plate (held sample S), C_D (level r) and the node (H before the
share),

    L = (C_p S + C_D r + C_X H) / (C_p + C_D + C_X),

each with its own time constant (incomplete shares): the plate keeps e_p = exp(-t_share/tau_p)
of its distance from L, C_D keeps e_D = exp(-t_share/tau_D) of its own, and the node takes the
charge that both gave up:

    x'  = L + e_p (S - L)                         (plate after the share: its memory)
    d'  = L + e_D (r - L)                         (C_D after the share)
    H'  = H + [C_p (1 - e_p)(S - L) + C_D (1 - e_D)(r - L)] / C_X

With C_D = 0 this is H' = H + g a (S - H), x' = S - g (1 - a)(S - H), a = C_p/(C_p + C_X),
g = 1 - e_p: the two-capacitor share of the first landings, exactly. C_D's reset (while its cell
tracks, half a period after its share, through XRD to DR) shorts side P's C_D of cell k to side
N's: both go toward their charge-conserving level, which has no differential part, and keep
e_R = exp(-t_track / tau_reset) of their distance from it:

    r = Lr + e_R (d'_prev - Lr),   Lr = (C_D d'_prev + C_D~ d~'_prev) / (C_D + C_D~)

with ~ the other side's C_D of the same cell and d'_prev the levels after their shares one period
before. The drawn side couples C_B and C_S to C_D (about 3 fF each), and while the cell tracks the
current through that coupling flows through the reset switches, so C_D also holds a part of the
tracked signal when XRD opens with the sampling switch: r gains kap = d_track(f)/P_S(f) u (d_level;
d_track from model_rfa), about j w R_XRD C_c, which grows with frequency: a share error of the S
weights that lowers HR5 more than HR3. The held sample (tracking.py, injection.py, skew.py) is

    S = q [u + eps x'_prev],   u = (+-1/2) h_emf_s(f) P(f) (1 - eps exp(-j 2 pi f t_track))
                                   exp(j 2 pi f t_sample)

per unit EMF, q = 1 + inj_gain, with x'_prev the plate's level after its share one period before.
For an input exp(j 2 pi f t) the steady state is H[X, m] z^n, x'[X, m] z^n, d'[X, m] z^n with
z = exp(j 2 pi f/fc); the 32 node levels, 32 plate levels and 32 C_D levels (identity rows where
a slot has no C_D) solve one linear system (numpy.linalg.solve), batched over frequencies. The
node holds H[X, m] from m/(8 fc) to (m + 1)/(8 fc); the output's component at f - n fc is

    c_n = fc sum_m (H[XP, m] - H[XN, m]) integral_{m/(8fc)}^{(m+1)/(8fc)} exp(-j 2 pi (f - n fc) t) dt

With complete shares, no memory, equal caps and a flat path this is model.lptv's recursion (with
C_D, its equal-share form). C_D's reset and share inject no modelled charge: the reset switch's
injection is the same on both sides (a pedestal on every node, no differential level).
"""

import numpy as np

from model import injection, rfpath, skew, tracking
from model import weights as wt
from model.params import EQ_HIGH, MODES

NODES = ("IP", "IN", "QP", "QN")
NSLOTS = wt.NCELLS
CHUNK = 256


def plates(p, fc, draw=None, mode=EQ_HIGH):
    """The 32 (node, slot) plates at carrier fc: arrays of their constants.

    draw (populations) may hold 'c_plate', 'c_hist' (dicts like Params'), 'skew_s' (8 random
    skews), 'inj_gain' and 'inj_offset_v' (per plate, keyed (side, k, cap)) to use instead.
    mode: EQ_HIGH (C_D shares with C_S: Params must hold every C_D and C_D's share and reset
    time constants) or EQ_LOW (no C_D)."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    draw = draw or {}
    c_plate = draw.get("c_plate", p.c_plate)
    c_hist = draw.get("c_hist", p.c_hist)
    sk = skew.systematic(p) + np.asarray(draw.get("skew_s", np.zeros(NSLOTS)))
    cols = {key: [] for key in ("side", "k", "cap", "sign", "a", "g", "eps", "q", "off", "tau",
                                "t_s", "c_p", "c_x", "c_d", "g_d")}
    t_tr = tracking.t_track(p, fc)
    t_sh = p.t_share_s * p.fc_edge_hz / fc
    eq = mode == EQ_HIGH
    tau_d = tau_r = 0.0
    if eq:
        tau_d = float(p.tau_share_s.get("D", np.nan))
        tau_r = float(getattr(p, "tau_reset_s", np.nan))
        if not (np.isfinite(tau_d) and tau_d >= 0 and np.isfinite(tau_r) and tau_r >= 0):
            raise ValueError("mode EQ high needs C_D's share and reset time constants "
                             f"(tau_share_s['D'] = {tau_d}, tau_reset_s = {tau_r})")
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
            c_d, g_d = 0.0, 0.0
            if eq and cap == "S":
                if (side, k, "D") not in c_plate:
                    raise ValueError(f"mode EQ high: no C_D for plate {key}")
                c_d = float(c_plate[(side, k, "D")])
                if not (np.isfinite(c_d) and c_d >= 0):
                    raise ValueError(f"C_D of plate {key} is not a capacitance: {c_d}")
                g_d = 1.0 if tau_d <= 0 else 1.0 - np.exp(-t_sh / tau_d)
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
            cols["c_d"].append(c_d)
            cols["g_d"].append(g_d)
    pl = {key: np.array(v) for key, v in cols.items()}
    # C_D's reset partner: the other side's C_D of the same cell (whose C_S goes to the other
    # polarity of the same output), and the part of the pair's capacitance that each holds
    index = {key: j for j, key in enumerate(zip(pl["side"], pl["k"], pl["cap"]))}
    partner = np.arange(32)
    for j in range(32):
        if pl["cap"][j] == "S":
            partner[j] = index[("N" if pl["side"][j] == "P" else "P", pl["k"][j], "S")]
    pair = pl["c_d"] + pl["c_d"][partner]
    pl["w_d"] = np.where(pair > 0, pl["c_d"] / np.where(pair > 0, pair, 1.0), 0.5)
    pl["partner"] = partner
    pl["e_r"] = tracking.memory(tau_r, t_tr) if eq else 0.0
    pl["t_track"] = t_tr
    pl["fc"] = fc
    pl["mode"] = mode
    return pl


def d_level(p, pl, f, u):
    """kap (F, 32): the level that C_D holds at its cell's sampling edge beyond its reset level, for
    the plates u (drive) at frequencies f; zero where a slot has no C_D. The drawn side couples C_B
    and C_S to C_D; while the cell tracks, the coupled current flows through the two reset switches
    (side P's C_D to side N's), so C_D holds p.d_track(f) of v(SP) - v(SN) (model_rfa) when XRD and
    the sampling switch open on the same edge. Per plate that is d_track / P_S(f) of C_S's own
    tracked level u (P_S: C_S's tracking pole, which u carries):

        kap = d_track(f) / P_S(f) * u,   d_track interpolated on log f (real and imaginary parts)

    With no coupling (the schematic) d_track is zero and so is kap."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if not np.any(pl["c_d"] > 0):
        return np.zeros((f.size, 32), complex)
    lf = rfpath._grid(p)
    dt = np.asarray(p.d_track, dtype=complex)
    x = np.log(np.maximum(np.abs(f), 1e-300))
    d = np.interp(x, lf, dt.real) + 1j * np.interp(x, lf, dt.imag)
    d = np.where(f < 0, np.conj(d), d)[:, None]
    pole = tracking.pole(pl["tau"][None, :], f[:, None])     # a negative f gives the conjugate
    return np.where(pl["c_d"][None, :] > 0, d / pole * u, 0.0)


def drive(p, pl, f, path=True):
    """u for every plate at frequencies f: shape (F, 32); path=False drives the plates' input
    v(SP) - v(SN) directly (for noise given there) instead of the EMF."""
    f = np.atleast_1d(np.asarray(f, dtype=float))[:, None]
    pole = tracking.pole(pl["tau"][None, :], f)
    hrf = rfpath.h(p, f) if path else 1.0
    u = pl["sign"][None, :] * hrf * pole * np.exp(2j * np.pi * f * pl["t_s"][None, :])
    return u * (1 - pl["eps"][None, :] * np.exp(-2j * np.pi * f * pl["t_track"]))


NU = 96          # unknowns: H[8i+m], x'[32+8i+m], d'[64+8i+m]


def _system(pl, f, u, offset=False, kap=None):
    """Matrices (F, 96, 96) and right-hand sides (F, 96): unknowns H[8i+m], x'[32+8i+m] and
    d'[64+8i+m], the module's equations with S = s_in + q eps x'/z and
    r = (alpha d' + beta d~')/z + kap put in (alpha, beta from the reset: alpha = (1 - e_R) w + e_R,
    beta = (1 - e_R)(1 - w), w = C_D / (C_D + C_D~); kap from d_level, zero if None)."""
    fc = pl["fc"]
    nf = f.size
    g, eps, q = pl["g"], pl["eps"], pl["q"]
    c_p, c_x, c_d, g_d = pl["c_p"], pl["c_x"], pl["c_d"], pl["g_d"]
    e_r, w_d, partner = pl["e_r"], pl["w_d"], pl["partner"]
    zi = np.exp(-2j * np.pi * f / fc)                         # 1/z
    A = np.zeros((nf, NU, NU), complex)
    b = np.zeros((nf, NU), complex)
    s_in = q[None, :] * u if not offset else np.broadcast_to(pl["off"], (nf, 32)).astype(complex)
    if kap is None:
        kap = np.zeros((nf, 32), complex)
    for j in range(32):
        i, m = divmod(j, NSLOTS)
        prev = 8 * i + (m - 1) % NSLOTS
        prev_c = zi if m == 0 else np.ones(nf)
        ct = c_p[j] + c_d[j] + c_x[j]
        ap, ad, ax = c_p[j] / ct, c_d[j] / ct, c_x[j] / ct
        kp, kd = c_p[j] * g[j] / c_x[j], c_d[j] * g_d[j] / c_x[j]
        # each row: unknown = cP x (node before) + cS x S + cR x r
        rows = ((j, 1 - (kp + kd) * ax, kp * (1 - ap) - kd * ap, kd * (1 - ad) - kp * ad),
                (32 + j, g[j] * ax, g[j] * ap + 1 - g[j], g[j] * ad),
                (64 + j, g_d[j] * ax, g_d[j] * ap, g_d[j] * ad + 1 - g_d[j]))
        alpha = (1 - e_r) * w_d[j] + e_r
        beta = (1 - e_r) * (1 - w_d[j])
        for row, cP, cS, cR in rows:
            A[:, row, row] += 1.0
            if row >= 64 and c_d[j] == 0:
                continue                                      # no C_D in this slot: d' = 0
            A[:, row, prev] -= cP * prev_c
            A[:, row, 32 + j] -= cS * q[j] * eps[j] * zi
            if c_d[j] > 0:
                A[:, row, 64 + j] -= cR * alpha * zi
                A[:, row, 64 + partner[j]] -= cR * beta * zi
            b[:, row] = cS * s_in[:, j] + cR * kap[:, j]
    return A, b


def levels(p, pl, f, path=True):
    """Node levels H (F, 4, 8) per unit EMF (per unit v(SP) - v(SN) if not path) at f (Hz)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = []
    for lo in range(0, f.size, CHUNK):              # bounded memory: CHUNK systems at a time
        fs = f[lo:lo + CHUNK]
        u = drive(p, pl, fs, path)
        A, b = _system(pl, fs, u, kap=d_level(p, pl, fs, u))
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
    """Sum of the capacitances sharing with each node in a period (the plates and, in mode EQ
    high, the C_D that share with C_S): dict node -> F."""
    return {x: float(np.sum(pl["c_p"][8 * i:8 * i + 8] + pl["c_d"][8 * i:8 * i + 8]))
            for i, x in enumerate(NODES)}
