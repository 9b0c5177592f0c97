"""Residual folding: which RF frequencies reach the baseband bins.

Sampling at 8 fc maps a tone at n fc + d onto the same samples as one at (n mod 8) fc + d, so the
harmonics n = 8m +/- 1 (7, 9, 15, 17, ...) reach the wanted bin with the fundamental's weight,
changed only by what acts before the sampling instant: the tracking pole and the RF path (and
skew, which turns into a phase that grows with n). The weights reject n = 8m +/- 3 like the 3rd
and 5th, and the differential table cancels the even n. `conversion` gives |c_n| of any tone from
the exact steady state (sharing.py); `hr_n` the rejection of an equal tone at n fc + d read on its
bin d (the 7th and 9th land on the wanted's bin with dw, on the residues' with d3, d5).
"""

import numpy as np

from model import sharing


def conversion(p, pl, fc, n, d, path=True):
    """|c_n| (I, Q) for tones at n fc + d, n and d arrays of equal shape."""
    n = np.atleast_1d(np.asarray(n, dtype=float))
    d = np.broadcast_to(np.asarray(d, dtype=float), n.shape)
    c = sharing.baseband(p, pl, n * fc + d, n, path=path)
    return {x: np.abs(v) for x, v in c.items()}


def hr_n(c_wanted, c_n):
    """20 log10 |c_1| / |c_n|, the lower over I and Q."""
    return min(20 * np.log10(abs(c_wanted[x]) / abs(c_n[x])) for x in ("I", "Q"))


def passes_with_fundamental(n):
    """True for the harmonics that fold onto fc itself: n = 8m +/- 1."""
    return np.isin(np.asarray(n) % 8, (1, 7))
