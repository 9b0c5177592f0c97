"""Falling edges of the eight phase lines: their order and their timing against a uniform grid.

An edge is a crossing of threshold (vdd/2) from above, timed by linear interpolation between the
simulator's own time points (not the resampled grid: a 25 ps edge falls between grid points).
Within the window of Nw carrier periods, each phase line Lk must fall exactly Nw times, and the
sorted edges of all eight lines must run L0, L1, ..., L7, L0, ... (any start). Each edge then has
an ideal place on a grid of pitch 1/(8 fc); its residual r is its time minus that place. After
removing the mean residual:
    skew   = mean r over the odd lines (L1, L3, L5, L7) - mean r over the even lines
    jitter = the largest |r - mean r| of any edge
"""

import numpy as np

NPHASES = 8


def falling_edges(time, v, threshold, t0, t1):
    """Times of the downward crossings of threshold in [t0, t1)."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= threshold
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t = time[idx] + (threshold - v[idx]) * (time[idx + 1] - time[idx]) / (v[idx + 1] - v[idx])
    return t[(t >= t0) & (t < t1)]


def phase_timing(edges, fc, nw):
    """edges: list of 8 arrays of falling-edge times (L0..L7) inside a window of nw periods.

    Returns (order_ok, reason, skew_s, jitter_s); skew and jitter are None when order fails.
    """
    counts = [len(e) for e in edges]
    if len(edges) != NPHASES:
        return False, f"{len(edges)} phase lines, not {NPHASES}", None, None
    bad = [f"L{k}: {c}" for k, c in enumerate(counts) if c != nw]
    if bad:
        return False, f"falling edges in the window, expected {nw} a line: " + ", ".join(bad), \
            None, None
    times = np.concatenate(edges)
    lines = np.concatenate([np.full(c, k) for k, c in enumerate(counts)])
    order = np.argsort(times, kind="stable")
    times, lines = times[order], lines[order]
    expected = (lines[0] + np.arange(lines.size)) % NPHASES
    wrong = np.nonzero(lines != expected)[0]
    if wrong.size:
        j = wrong[0]
        return False, (f"edge {j} at {times[j]:.6e} s is L{lines[j]}, expected L{expected[j]}"
                       " (phases out of cyclic order L0..L7)"), None, None
    pitch = 1.0 / (NPHASES * fc)
    r = times - np.arange(times.size) * pitch
    r = r - r.mean()
    odd = (lines % 2) == 1
    skew = r[odd].mean() - r[~odd].mean()
    jitter = np.max(np.abs(r))
    return True, "", skew, jitter
