"""An ideal Params for the model's tests: flat RF path (h_emf_s = 1), no time constants, equal caps
(C_B = 12 Cu, C_S = 5 Cu, C_D = d Cu on every plate, Cb = r Cu on every history node), no skew, no
injection, buffer gain 1 and no buffer noise, source noise 4 k T 100 ohm flat. C_D is 0 unless d is given (a core with no share capacitor: the first
landings' answers in either mode)."""

import numpy as np

from model.params import Params

K_B = 1.380649e-23
CU = 15.9e-15


def ideal(r=200.0, cu=CU, temp_k=300.0, fmax=40e9, d=0.0, **changes):
    freq = np.logspace(6, np.log10(fmax), int(20 * np.log10(fmax / 1e6)) + 1)
    fields = dict(
        corner="ideal", temp_k=temp_k, vdd=1.2, netlist="schematic",
        c_plate={(side, k, cap): {"B": 12, "S": 5, "D": d}[cap] * cu
                 for side in "PN" for k in range(8) for cap in "BSD"},
        c_hist={x: r * cu for x in ("IP", "IN", "QP", "QN")},
        freq_hz=freq, h_emf_s=np.ones(freq.size, complex),
        noise_s_v2hz=np.full(freq.size, 4 * K_B * temp_k * 100.0),
        tau_track_s={"B": 0.0, "S": 0.0}, t_track_s=250e-12,
        tau_share_s={"B": 0.0, "S": 0.0, "D": 0.0}, t_share_s=250e-12, fc_edge_hz=400e6,
        tau_reset_s=0.0,
        edge_s=np.zeros(8), skew_sigma_s=0.0,
        inj_gain={"B": 0.0, "S": 0.0}, inj_offset_v={"B": 0.0, "S": 0.0},
        buf_gain=1.0, buf_noise_v2hz=0.0, sources={"all": "ideal, tests"})
    fields.update(changes)
    return Params(**fields)
