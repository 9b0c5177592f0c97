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
landings). A share of time t_share connects the plate (held sample S) through its transfer switch,
and C_D (level r) through XTD and the mode switch XED, to the node (H before the share). All three
go toward the charge-conserving level

    L = (C_p S + C_D r + C_X H) / (C_p + C_D + C_X),

and their distances from it, e = (x - L, d - L) for the plate x and C_D d, obey two coupled
first-order equations: each switch carries the difference between its capacitor and the node,
whose distance from L is -(C_p e_x + C_D e_d) / C_X (charge is conserved), so

    de/dt = M e,   M = - | 1/tau_p                    C_D / (tau_p (C_X + C_p)) |
                         | C_p / (tau_D (C_X + C_D))  1/tau_D                    |

with tau_p = R_p C_p C_X / (C_p + C_X) and tau_D = R_D C_D C_X / (C_D + C_X) each capacitor's time
constant against the node alone (tau_share_s, as model_core measures them; R_D is XTD and XED in
series). The node's movement couples the two: while C_D is still charging the node, the plate sees
a moving target. After the share, with E = exp(M t_share) and e0 = (S - L, r - L),

    (x' - L, d' - L) = E e0                       (the plate's memory and C_D's level)
    H' = L - (C_p (x' - L) + C_D (d' - L)) / C_X  (the node takes the charge both gave up)

With C_D = 0 (C_B's shares, mode EQ low) this is x' = L + e_p (S - L), e_p = exp(-t_share/tau_p),
and H' = H + g a (S - H), x' = S - g (1 - a)(S - H), a = C_p/(C_p + C_X), g = 1 - e_p: the
two-capacitor share of the first landings, exactly. A zero time constant is a complete share
(taken as 1e-9 of t_share in M).

C_D's reset (while its cell tracks, half a period after its share, through XRD to DR) shorts side
P's C_D of cell k to side N's: both go toward their charge-conserving level, which has no differential part, and keep
e_R = exp(-t_track / tau_reset) of their distance from it:

    r = Lr + e_R (d'_prev - Lr),   Lr = (C_D d'_prev + C_D~ d~'_prev) / (C_D + C_D~)

with ~ the other side's C_D of the same cell and d'_prev the levels after their shares one period
before. The drawn side has a VSS shield between C_D and the C_B and C_S columns, so r holds no
part of the tracked signal. The held sample (tracking.py, injection.py, skew.py) is

    S = q [u + eps x'_prev],   u = (+-1/2) h_emf_s(f) P(f) (1 - eps exp(-j 2 pi f t_track))
                                   exp(j 2 pi f t_sample)

per unit EMF, q = 1 + inj_gain, with x'_prev the plate's level after its share one period before.
For an input exp(j 2 pi f t) the steady state is H[X, m] z^n, x'[X, m] z^n, d'[X, m] z^n with
z = exp(j 2 pi f/fc); the 32 node levels, 32 plate levels and 32 C_D levels (identity rows where
a slot has no C_D) solve one linear system (numpy.linalg.solve), batched over frequencies.

The output is the node read continuously (the buffers follow it). A share starts at its slot's
start m/(8 fc), moves the node during t_share and leaves it at H[X, m] until the next slot: over
the share H(t) = H[X, m] + w (e(t) - e(t_share)), w = -(C_p, C_D)/C_X, e(t) = exp(M t) e0. The
output's component at f - n fc (omega = 2 pi (f - n fc)) is

    c_n = sum_m (H[XP, m] - H[XN, m]) fc integral_{m/(8fc)}^{(m+1)/(8fc)} exp(-j omega t) dt
          + sum_m fc exp(-j omega m/(8fc)) w [K - E (1 - exp(-j omega t_share)) / (j omega)] e0

    K = integral_0^t_share exp(M t) exp(-j omega t) dt = V diag((exp((l_i - j omega) t_share) - 1)
                                                          / (l_i - j omega)) V^-1

(l_i, V the eigenvalues and eigenvectors of M; the second sum over both nodes of the output, with
XN's sign). When the slots' shares settle with different time constants (C_B alone against C_S
with C_D), the node's steps take their area at different delays within the slot: a slot-dependent
weight error of about 8 a fc (tau_B - tau_S+D) that a staircase read at the slots' ends misses.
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
    if t_sh > 1.0 / (NSLOTS * fc):
        raise ValueError(f"the share ({t_sh:.4g} s) is longer than a slot at fc = {fc:.4g} Hz")
    taus = {cap: float(p.tau_share_s[cap]) for cap in ("B", "S")}
    pl["M"] = np.array([share_matrix(pl["c_p"][j], pl["c_d"][j], pl["c_x"][j],
                                     taus[pl["cap"][j]], tau_d, t_sh) for j in range(32)])
    lam, vec = np.linalg.eig(pl["M"])
    pl["lam"], pl["V"] = lam.astype(complex), vec.astype(complex)
    pl["Vi"] = np.linalg.inv(pl["V"])
    pl["E"] = np.einsum("jab,jb,jbc->jac", pl["V"], np.exp(pl["lam"] * t_sh), pl["Vi"]).real
    pl["t_share"] = t_sh
    pl["t_track"] = t_tr
    pl["fc"] = fc
    pl["mode"] = mode
    return pl


def share_matrix(c_p, c_d, c_x, tau_p, tau_d, t_share):
    """M of a share (the module's text): de/dt = M e for e = (plate - L, C_D - L). A zero time
    constant (a complete share) is taken as 1e-9 of t_share; with no C_D the plate settles alone
    (C_D's row is decoupled and never read)."""
    tp = max(tau_p, 1e-9 * t_share)
    if c_d <= 0:
        return np.array([[-1.0 / tp, 0.0], [0.0, -1.0 / tp]])
    td = max(tau_d, 1e-9 * t_share)
    return -np.array([[1.0 / tp, c_d / (tp * (c_x + c_p))],
                      [c_p / (td * (c_x + c_d)), 1.0 / td]])


def drive(p, pl, f, path=True):
    """u for every plate at frequencies f: shape (F, 32); path=False drives the plates' input
    v(SP) - v(SN) directly (for noise given there) instead of the EMF."""
    f = np.atleast_1d(np.asarray(f, dtype=float))[:, None]
    pole = tracking.pole(pl["tau"][None, :], f)
    hrf = rfpath.h(p, f) if path else 1.0
    u = pl["sign"][None, :] * hrf * pole * np.exp(2j * np.pi * f * pl["t_s"][None, :])
    return u * (1 - pl["eps"][None, :] * np.exp(-2j * np.pi * f * pl["t_track"]))


NU = 96          # unknowns: H[8i+m], x'[32+8i+m], d'[64+8i+m]


def _reset_weights(pl):
    """alpha, beta of r = (alpha d' + beta d~')/z per plate (the reset: alpha = (1 - e_R) w + e_R,
    beta = (1 - e_R)(1 - w), w = C_D / (C_D + C_D~))."""
    e_r, w_d = pl["e_r"], pl["w_d"]
    return (1 - e_r) * w_d + e_r, (1 - e_r) * (1 - w_d)


def _system(pl, f, u, offset=False):
    """Matrices (F, 96, 96) and right-hand sides (F, 96): unknowns H[8i+m], x'[32+8i+m] and
    d'[64+8i+m], the module's equations with S = s_in + q eps x'/z and r = (alpha d' + beta d~')/z
    put in. Each unknown Y is L + alpha_Y (S - L) + beta_Y (r - L): from E for the plate and C_D,
    from -(C_p E + C_D E)/C_X for the node."""
    fc = pl["fc"]
    nf = f.size
    eps, q, E = pl["eps"], pl["q"], pl["E"]
    c_p, c_x, c_d = pl["c_p"], pl["c_x"], pl["c_d"]
    partner = pl["partner"]
    alpha, beta = _reset_weights(pl)
    zi = np.exp(-2j * np.pi * f / fc)                         # 1/z
    A = np.zeros((nf, NU, NU), complex)
    b = np.zeros((nf, NU), complex)
    s_in = q[None, :] * u if not offset else np.broadcast_to(pl["off"], (nf, 32)).astype(complex)
    for j in range(32):
        i, m = divmod(j, NSLOTS)
        prev = 8 * i + (m - 1) % NSLOTS
        prev_c = zi if m == 0 else np.ones(nf)
        ct = c_p[j] + c_d[j] + c_x[j]
        ap, ad, ax = c_p[j] / ct, c_d[j] / ct, c_x[j] / ct
        node = (-(c_p[j] * E[j, 0, 0] + c_d[j] * E[j, 1, 0]) / c_x[j],
                -(c_p[j] * E[j, 0, 1] + c_d[j] * E[j, 1, 1]) / c_x[j])
        for row, (a_s, a_r) in ((j, node), (32 + j, E[j, 0]), (64 + j, E[j, 1])):
            rest = 1 - a_s - a_r                              # unknown = cP H + cS S + cR r
            cP, cS, cR = rest * ax, rest * ap + a_s, rest * ad + a_r
            A[:, row, row] += 1.0
            if row >= 64 and c_d[j] == 0:
                continue                                      # no C_D in this slot: d' = 0
            A[:, row, prev] -= cP * prev_c
            A[:, row, 32 + j] -= cS * q[j] * eps[j] * zi
            if c_d[j] > 0:
                A[:, row, 64 + j] -= cR * alpha[j] * zi
                A[:, row, 64 + partner[j]] -= cR * beta[j] * zi
            b[:, row] = cS * s_in[:, j]
    return A, b


def _solve(p, pl, f, path=True):
    """Every unknown (F, 96) and each share's start: S, r and the node before it (F, 32 each)."""
    out, start = [], []
    alpha, beta = _reset_weights(pl)
    for lo in range(0, f.size, CHUNK):              # bounded memory: CHUNK systems at a time
        fs = f[lo:lo + CHUNK]
        u = drive(p, pl, fs, path)
        A, b = _system(pl, fs, u)
        sol = np.linalg.solve(A, b[..., None])[..., 0]
        zi = np.exp(-2j * np.pi * fs / pl["fc"])[:, None]
        h, xp, dp = sol[:, :32], sol[:, 32:64], sol[:, 64:]
        s_held = pl["q"] * (u + pl["eps"] * xp * zi)
        r = np.where(pl["c_d"] > 0, (alpha * dp + beta * dp[:, pl["partner"]]) * zi, 0.0)
        idx = np.arange(32)
        prev = 8 * (idx // NSLOTS) + (idx % NSLOTS - 1) % NSLOTS
        h_prev = h[:, prev] * np.where(idx % NSLOTS == 0, zi, 1.0)
        out.append(sol)
        start.append((s_held, r, h_prev))
    return (np.concatenate(out),) + tuple(np.concatenate([s[k] for s in start]) for k in range(3))


def levels(p, pl, f, path=True):
    """Node levels H (F, 4, 8) per unit EMF (per unit v(SP) - v(SN) if not path) at f (Hz)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return _solve(p, pl, f, path)[0][:, :32].reshape(f.size, 4, NSLOTS)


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


def share_wave(pl, f_out, s_held, r, h_prev):
    """fc integral over each share of (H(t) - H[X, m]) exp(-j 2 pi f_out t), t from the period's
    start: (F, 32), the module's second sum before the nodes are combined."""
    f_out = np.atleast_1d(np.asarray(f_out, dtype=float))[:, None]
    fc, t_sh = pl["fc"], pl["t_share"]
    c_p, c_d, c_x = pl["c_p"], pl["c_d"], pl["c_x"]
    ct = c_p + c_d + c_x
    lv = (c_p * s_held + c_d * r + c_x * h_prev) / ct
    e0 = np.stack([s_held - lv, r - lv], axis=-1)                     # (F, 32, 2)
    om = 2 * np.pi * f_out                                            # (F, 1)
    small = np.abs(om * t_sh) < 1e-9
    om_safe = np.where(small, 1.0, om)
    phi = np.where(small, t_sh, (1 - np.exp(-1j * om_safe * t_sh)) / (1j * om_safe))
    lj = pl["lam"][None, :, :] - 1j * om[:, :, None]                  # (F, 32, 2)
    kap = (np.exp(lj * t_sh) - 1) / lj
    ke0 = np.einsum("jab,fjb->fja", pl["V"], kap * np.einsum("jab,fjb->fja", pl["Vi"], e0))
    ee0 = np.einsum("jab,fjb->fja", pl["E"], e0)
    w = np.stack([-c_p / c_x, -c_d / c_x], axis=-1)                   # (32, 2)
    t_m = (np.arange(32) % NSLOTS) / (NSLOTS * fc)
    return fc * np.exp(-1j * om * t_m) * np.sum(w * (ke0 - phi[:, :, None] * ee0), axis=-1)


def baseband(p, pl, f, n, buf=True, path=True):
    """c_n of the differential outputs I and Q per unit EMF: dict 'I', 'Q' of arrays over f.

    The component at f - n fc of the output for an EMF cos(2 pi f t) has amplitude |c_n|."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    n = np.broadcast_to(np.asarray(n, dtype=float), f.shape)
    sol, s_held, r, h_prev = _solve(p, pl, f, path)
    f_out = f - n * pl["fc"]
    w = np.tile(hold(f_out, pl["fc"]), (1, 4))                        # (F, 32)
    node = sol[:, :32] * w + share_wave(pl, f_out, s_held, r, h_prev)
    node = node.reshape(f.size, 4, NSLOTS).sum(axis=2)
    gain = p.buf_gain if buf else 1.0
    return {"I": gain * (node[:, 0] - node[:, 1]), "Q": gain * (node[:, 2] - node[:, 3])}


def sum_c(pl):
    """Sum of the capacitances sharing with each node in a period (the plates and, in mode EQ
    high, the C_D that share with C_S): dict node -> F."""
    return {x: float(np.sum(pl["c_p"][8 * i:8 * i + 8] + pl["c_d"][8 * i:8 * i + 8]))
            for i, x in enumerate(NODES)}
