"""Charge injection of the sampling switch at its falling edge.

The plate of kind c holds, instead of its tracked level v (from VCM),

    held = (1 + inj_gain[c]) v + inj_offset_v[c],

a gain (the signal-dependent part of the channel charge), which acts as a weight error of that
kind, and an offset step at VCM. Equal gains on B and S scale every weight alike and move no HR;
a difference between B and S is a ratio error. In populations each plate draws its own gain and
offset around these (population.py).
"""


def held_gain(p, cap):
    return 1.0 + p.inj_gain[cap]


def held_offset(p, cap):
    return p.inj_offset_v[cap]
