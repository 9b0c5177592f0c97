"""Noise at one differential output and the DSB noise figure: an estimate from .noise and kT/C.

ngspice has no periodic noise analysis, so the figure is built from the RF bench's .noise PSD at
SP - SN and the charge-sharing core's kT/C, not simulated through the switching circuit.

1. The source's and RFA's noise at SP - SN, S(f) = noise_s_v2hz (one-sided, the 100 ohm source
   included), folds onto the output offset d from every n fc +/- d:

       N_fold(d) = S(d) |c_0(d)|^2 + sum_{n=1..N} [S(n fc + d) |c_n(n fc + d)|^2
                                                  + S(n fc - d) |c_n(n fc - d)|^2]

   with c_n the exact conversion of the core (sharing.py) driven at SP - SN: the tracking pole,
   skew, the weights and the IIR per n. N is a count: the harmonics up to the RF grid's end (at
   least 40 GHz). Beyond it S is held at its last value and the harmonics 8m +/- 1 are added with
   the fundamental's conversion scaled by the tracking pole (folding.py) for a further count of
   harmonics; everything left (the other harmonics beyond N, and all beyond that count) is bounded
   with |c_n| <= buf_gain q / (1 - q eps) |P(f)| (a node level is a convex mix of held samples)
   and printed as the remainder bound, never added.
2. kT/C of each history node X: 4 k T / (sum C_X fc), sum C_X the capacitance that shares with X in
   a period (from c_plate), at low frequency; both nodes of the differential output, uncorrelated;
   at d through the same IIR droop as the signal, |c_1(fc +/- d)|^2 / |c_1(fc)|^2. In mode EQ
   high each share of C_S also carries C_D: C_S's sample leaves charge noise k T C_S, C_D's reset
   k T C_D (the P/N pair is reset by shorting it: its difference carries 2 k T / C_D, as two
   independent resets to a fixed level would), so a share of C_S + C_D is one 12-unit plate's
   sample and the formula holds with sum C_X = 4 (C_B + C_S + C_D), 96 units a node a period
   instead of 68 (the architecture, Equal shares: about 1.5 dB lower kT/C density).
3. The buffers: buf_noise_v2hz, the differential noise of the output's two buffers (their bias
   network's noise is common to both pins and leaves the difference; model_obuf measures the pair).
Everything but the buffers passes buf_gain (inside c_n; squared for kT/C).

DSB NF = total output noise at d over the part due to the 100 ohm source at fc + d and fc - d alone:
4 k T 100 |h_emf_s(fc +/- d)|^2 |c_1(fc +/- d)|^2 summed over the two sidebands.
"""

import numpy as np

from model import folding, rfpath, sharing
from model.params import EQ_HIGH

K_B = 1.380649e-23
R_SOURCE = 100.0
MAX_COUNT = 2000          # harmonics summed exactly at most
TAIL_COUNT = 100000       # harmonics 8m +/- 1 estimated beyond the grid


def _pole2(tau, f):
    return 1.0 / (1.0 + (2 * np.pi * f * tau) ** 2)


def noise(p, fc=400e6, nw=64, kw=4, out=print, mode=EQ_HIGH):
    d = kw * fc / nw
    if not 0 < d < fc / 2:
        raise ValueError("the offset kw fc / nw must lie in (0, fc/2)")
    pl = sharing.plates(p, fc, mode=mode)
    f_top = float(np.asarray(p.freq_hz)[-1])
    n_count = int(min(MAX_COUNT, np.floor((f_top - d) / fc)))
    ns = np.arange(1, n_count + 1)
    f_all = np.concatenate([[d], ns * fc + d, ns * fc - d, [fc]])
    n_all = np.concatenate([[0], ns, ns, [1]])
    c = sharing.baseband(p, pl, f_all, n_all, path=False)
    s_all = rfpath.psd(p, f_all)
    kt = K_B * p.temp_k
    h_pm = rfpath.h(p, np.array([fc + d, fc - d]))
    tau_min = min(p.tau_track_s.values())
    q_max = float(np.max(np.abs(pl["q"])))
    eps_max = float(np.max(pl["eps"]))
    c_bound = abs(p.buf_gain) * q_max / (1 - q_max * eps_max)
    s_last = float(np.asarray(p.noise_s_v2hz)[-1])
    res = {}
    for x in ("I", "Q"):
        c2 = np.abs(c[x][:-1]) ** 2
        s = s_all[:-1]
        parts = s * c2
        n_of = n_all[:-1]
        fund = parts[n_of == 1].sum()
        image = parts[(n_of > 1) & folding.passes_with_fundamental(n_of)].sum()
        other = parts.sum() - fund - image
        # beyond the grid: 8m +/- 1 with the fundamental's conversion, the pole scaled
        c1 = np.abs(c[x][np.r_[1, 1 + n_count]]) ** 2        # at fc + d and fc - d
        nt = np.arange(n_count + 1, n_count + TAIL_COUNT + 1)
        nt = nt[folding.passes_with_fundamental(nt)]
        p1 = _pole2(tau_min, np.array([fc + d, fc - d]))
        tail = s_last * sum(c1[j] * np.sum(_pole2(tau_min, nt * fc + sgn * d)) / p1[j]
                            for j, sgn in enumerate((+1, -1)))
        # remainder bound: the other harmonics in the tail's range, and all beyond it
        nr = np.arange(n_count + 1, n_count + TAIL_COUNT + 1)
        nr = nr[~folding.passes_with_fundamental(nr)]
        bound = s_last * c_bound ** 2 * np.sum(_pole2(tau_min, nr * fc - d)) * 2
        x0 = n_count + TAIL_COUNT - d / fc
        if s_last > 0:
            if tau_min > 0:
                a = 2 * np.pi * fc * tau_min
                bound += 2 * s_last * c_bound ** 2 * (np.pi / 2 - np.arctan(a * x0)) / a
            else:
                bound = np.inf
        # kT/C, both nodes, through the IIR droop
        droop = 0.5 * (c1[0] + c1[1]) / abs(c[x][-1]) ** 2
        sc = sharing.sum_c(pl)
        nodes = (x + "P", x + "N")
        ktc_node = {nd: 4 * kt / (sc[nd] * fc) for nd in nodes}
        ktc = p.buf_gain ** 2 * droop * sum(ktc_node.values())
        buffers = p.buf_noise_v2hz
        source = 4 * kt * R_SOURCE * float(np.sum(np.abs(h_pm) ** 2 * c1))
        total = fund + image + other + tail + ktc + buffers
        res[x] = {"sum_c_node_f": {nd: sc[nd] for nd in nodes},
                  "fold_fundamental_v2hz": float(fund), "fold_images_8m1_v2hz": float(image),
                  "fold_other_v2hz": float(other), "fold_tail_v2hz": float(tail),
                  "ktc_v2hz": float(ktc), "ktc_node_v2hz": ktc_node, "buffers_v2hz": float(buffers),
                  "total_v2hz": float(total), "source_fc_v2hz": source,
                  "remainder_bound_v2hz": float(bound), "nf_dsb_db": 10 * np.log10(total / source),
                  "nf_dsb_upper_db": 10 * np.log10((total + bound) / source)}
    worst = max(("I", "Q"), key=lambda x: res[x]["nf_dsb_db"])
    result = dict(res[worst])
    result.update({"output": worst, "mode": mode, "fc_hz": fc, "offset_hz": d,
                   "harmonics_summed": n_count,
                   "tail_harmonics": TAIL_COUNT, "I": res["I"], "Q": res["Q"]})
    if out is not None:
        for line in report(result):
            out(line)
    return result


def report(r):
    lines = [f"DSB NF estimate (.noise and kT/C; ngspice has no periodic noise analysis), "
             f"mode EQ {r['mode']}, "
             f"fc {r['fc_hz'] / 1e6:.1f} MHz, offset {r['offset_hz'] / 1e6:.3f} MHz, output "
             f"{r['output']}, {r['harmonics_summed']} harmonics summed, "
             f"{r['tail_harmonics']} more estimated:"]
    for key in ("fold_fundamental_v2hz", "fold_images_8m1_v2hz", "fold_other_v2hz",
                "fold_tail_v2hz", "ktc_v2hz", "buffers_v2hz", "total_v2hz", "source_fc_v2hz",
                "remainder_bound_v2hz"):
        lines.append(f"  {key:24s} {r[key]:.3e}")
    lines.append(f"  nf_dsb_db = {r['nf_dsb_db']:.2f} (with the remainder bound: "
                 f"{r['nf_dsb_upper_db']:.2f})")
    return lines
