"""Per-phase skew: when each cell samples.

Cell k samples at the falling edge of Lk,

    t_k = k / (8 fc) + edge_s[k] (+ a random skew per phase line in populations),

with edge_s the phase transient's systematic skew (its mean over the 8 removed: a common delay
moves no figure). Both sides' cell k hang on the same phase line and share t_k. Within the share
period of slot m = (k + 4) mod 8 the sample of cell k is taken at m/(8 fc) - 1/(2 fc) + skew_k,
half a period before its share (the architecture, Clock and weight plan).

An odd/even skew delta (odd cells late by delta) gives the harmonic-n residue of the weights
sum_even w_k exp(-j 2 pi n k/8) + exp(-j 2 pi n fc delta) sum_odd w_k exp(-j 2 pi n k/8): the
odd cells' residues no longer cancel the even cells'.
"""

import numpy as np

NCELLS = 8


def sample_offset(k, fc, skew_k):
    """Sample time of cell k relative to the start of its share period (s)."""
    m = (k + NCELLS // 2) % NCELLS
    return m / (NCELLS * fc) - 0.5 / fc + skew_k


def systematic(p):
    e = np.asarray(p.edge_s, dtype=float)
    if e.shape != (NCELLS,):
        raise ValueError("edge_s must hold 8 values")
    return e - e.mean()
