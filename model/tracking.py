"""Tracking: what a plate holds at its sampling edge.

A plate of kind c ("B" or "S") tracks the RF node through one pole, tau = tau_track_s[c] (the S
tree, the sampling switch and the plate). From the level x' it held after its last share, it tracks
for t_track and samples at t_s:

    v_plate(t_s) = P(f) v(t_s) + eps (x' - P(f) v(t_s - t_track)),
    P(f) = 1 / (1 + j 2 pi f tau),   eps = exp(-t_track / tau)

(the first-order step response from x' plus the pole's steady state), so a fraction eps of the
held level (the memory term) remains. The pole is the same for every plate of a kind: with equal
tau for B and S it is a common filter and moves HRn only by |P(fc)| / |P(n fc)|; unequal tau turn
into a B/S phase difference, a ratio error. t_track is the phase transient's at fc_edge_hz; the
phases' high times are fixed fractions of a period, so t_track scales as fc_edge_hz / fc.
"""

import numpy as np


def pole(tau, f):
    return 1.0 / (1.0 + 2j * np.pi * np.asarray(f) * tau)


def t_track(p, fc):
    return p.t_track_s * p.fc_edge_hz / fc


def memory(tau, t):
    """eps = exp(-t / tau); a zero tau tracks completely."""
    return 0.0 if tau <= 0 else float(np.exp(-t / tau))
