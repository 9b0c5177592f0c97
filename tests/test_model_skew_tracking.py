"""model.skew, model.tracking, model.rfpath, model.injection: known answers."""

import numpy as np
import pytest

from model import predict, rfpath
from model import weights as wt
from tests.model_ideal import ideal

FC = 400e6
NEAR = (1e-6 * FC, 1e-6 * FC, 1e-6 * FC)
PLAN = (4 / 96 * FC, 2 / 96 * FC, -1 / 96 * FC)


def weights_hr(n, b=12.0, s=5.0, odd_delay=0.0, fc=FC):
    """Closed form: HRn of the weights alone, odd cells sampling odd_delay late."""
    k = np.arange(8)
    out = []
    for x in ("I", "Q"):
        w = wt.weights(x, b, s)

        def dft(h):
            return abs(np.sum(w * np.exp(-2j * np.pi * h * (k / 8 + fc * odd_delay * (k % 2)))))
        out.append(20 * np.log10(dft(1) / dft(n)))
    return min(out)


def test_odd_even_skew_closed_form():
    """1 ps odd/even skew at 400 MHz, huge Cb: the weights' closed form, HR5 41.5 dB (the
    architecture, Budgets); with Cb/Cu = 400 it stacks with charge sharing to 38.5 dB (the design
    review, R8)."""
    edge = np.array([0.0, 1e-12] * 4)
    huge = predict.figures(ideal(r=1e7, edge_s=edge), FC, *NEAR)
    assert weights_hr(5, odd_delay=1e-12) == pytest.approx(41.54, abs=0.01)
    assert huge["hr5_db"] == pytest.approx(weights_hr(5, odd_delay=1e-12), abs=0.01)
    assert huge["hr3_db"] == pytest.approx(weights_hr(3, odd_delay=1e-12), abs=0.01)
    at_400 = predict.figures(ideal(r=400, edge_s=edge), FC, *NEAR)
    assert at_400["hr5_db"] == pytest.approx(38.5, abs=0.1)
    # the same skew at 100 MHz is a quarter of the phase error: the closed form again, and HR5
    # better by 7 dB (less than 12: the weights' own 53.6 dB floor adds)
    slow = predict.figures(ideal(r=1e7, edge_s=edge), 100e6, *(x / 4 for x in NEAR))
    assert slow["hr5_db"] == pytest.approx(weights_hr(5, odd_delay=1e-12, fc=100e6), abs=0.01)
    assert slow["hr5_db"] > huge["hr5_db"] + 7


def test_common_skew_moves_nothing():
    p = ideal(r=200, edge_s=np.full(8, 5e-12))
    assert predict.figures(p, FC, *PLAN)["hr_min_db"] == pytest.approx(
        predict.figures(ideal(r=200), FC, *PLAN)["hr_min_db"], abs=1e-6)


def test_tracking_pole_is_a_common_filter():
    """Equal tau on B and S (no memory): a common filter ahead of every cell, so HR3 moves by
    exactly 20 log10 |P(fc)| / |P(3 fc)|, about 0 dB for 1 ps; unequal tau is a B/S phase error."""
    base = predict.figures(ideal(r=200), FC, *PLAN)
    small = predict.figures(ideal(r=200, tau_track_s={"B": 1e-12, "S": 1e-12},
                                  t_track_s=1e-9), FC, *PLAN)
    assert small["hr3_db"] == pytest.approx(base["hr3_db"], abs=0.01)
    tau = np.sqrt(3) / (2 * np.pi * 3 * FC)         # |P(3 fc)| = 1/2 exactly
    big = predict.figures(ideal(r=200, tau_track_s={"B": tau, "S": tau}, t_track_s=5e-9),
                          FC, *PLAN)
    pf = abs(1 / (1 + 2j * np.pi * (FC + PLAN[0]) * tau))
    p3 = abs(1 / (1 + 2j * np.pi * (3 * FC + PLAN[1]) * tau))
    assert big["hr3_db"] - base["hr3_db"] == pytest.approx(20 * np.log10(pf / p3), abs=0.01)
    # |P(fc)| = 1/sqrt(1 + 1/3): 4.77 dB at the carriers, 4.72 dB at the tones' bins
    assert 20 * np.log10(pf / p3) == pytest.approx(4.72, abs=0.01)
    skewed = predict.figures(ideal(r=1e7, tau_track_s={"B": 40e-12, "S": 30e-12},
                                   t_track_s=5e-9), FC, *NEAR)
    assert skewed["hr3_db"] < weights_hr(3) - 10


def test_memory_term_closed_form():
    """Memory, huge Cb, near DC: a plate returns to the same node every period holding x' = H,
    so H = (1 - a) H + a (S0 + eps H) gives H = S0 / (1 - eps), and the tracked part of a tone at
    n fc is P v (1 - eps exp(-j 2 pi n fc t_track)). Gain moves by
    20 log10 |1 - eps exp(-j theta_1)| / (1 - eps), HR3 by 20 log10 |1 - eps e^-j theta_1| /
    |1 - eps e^-j theta_3| (tau tiny against 1/fc: the pole itself is common and about 1)."""
    t, tau = 300e-12, 100e-12
    eps = np.exp(-3)
    near = (1e-7 * FC,) * 3
    base = predict.figures(ideal(r=1e5, tau_track_s={"B": 1e-15, "S": 1e-15}, t_track_s=t),
                           FC, *near)
    got = predict.figures(ideal(r=1e5, tau_track_s={"B": tau, "S": tau}, t_track_s=t), FC,
                          *near)

    def mem(n):
        return abs(1 - eps * np.exp(-2j * np.pi * n * FC * t))

    def pole(n):
        return abs(1 / (1 + 2j * np.pi * n * FC * tau))
    assert got["gain_db"] - base["gain_db"] == pytest.approx(
        20 * np.log10(mem(1) * pole(1) / (1 - eps)), abs=0.005)
    assert got["hr3_db"] - base["hr3_db"] == pytest.approx(
        20 * np.log10(mem(1) * pole(1) / (mem(3) * pole(3))), abs=0.01)


def test_rf_path_ratio_raises_hr3_by_its_db():
    """A path of 1 below 2 fc and 1/2 above (|H(3 fc)/H(fc)| = |H(5 fc)/H(fc)| = -6.02 dB)
    raises HR3 and HR5 by 6.02 dB and leaves the gain at fc."""
    p = ideal(r=200)
    p.h_emf_s = np.where(p.freq_hz < 2 * FC, 1.0, 0.5).astype(complex)
    base = predict.figures(ideal(r=200), FC, *PLAN)
    got = predict.figures(p, FC, *PLAN)
    assert rfpath.ratio_db(p, FC, 3) == pytest.approx(-6.02, abs=0.01)
    assert got["hr3_db"] - base["hr3_db"] == pytest.approx(6.02, abs=0.01)
    assert got["hr5_db"] - base["hr5_db"] == pytest.approx(6.02, abs=0.01)
    assert got["gain_db"] == pytest.approx(base["gain_db"], abs=0.01)


def test_rf_path_gain_and_phase_interpolation():
    p = ideal(r=200)
    p.h_emf_s = 10.0 * np.exp(-2j * np.pi * p.freq_hz * 100e-12)   # 20 dB and a 100 ps delay
    got = predict.figures(p, FC, *PLAN)
    base = predict.figures(ideal(r=200), FC, *PLAN)
    assert got["gain_db"] - base["gain_db"] == pytest.approx(20.0, abs=0.01)
    # a pure delay is common to every cell: HR unchanged (interpolated phase on the log grid)
    assert got["hr3_db"] == pytest.approx(base["hr3_db"], abs=0.05)
    assert np.angle(rfpath.h(p, 1e9)) == pytest.approx(np.angle(np.exp(-2j * np.pi * 0.1)),
                                                        abs=0.01)


def test_injection_gain():
    """Equal gain on B and S: HR unchanged, gain up by 20 log10 1.05. Gain on B alone (huge Cb):
    the weights' closed form with C_B 12 x 1.02 units."""
    base = predict.figures(ideal(r=200), FC, *PLAN)
    eq = predict.figures(ideal(r=200, inj_gain={"B": 0.05, "S": 0.05}), FC, *PLAN)
    assert eq["hr_min_db"] == pytest.approx(base["hr_min_db"], abs=1e-6)
    assert eq["gain_db"] - base["gain_db"] == pytest.approx(20 * np.log10(1.05), abs=1e-6)
    b_only = predict.figures(ideal(r=1e7, inj_gain={"B": 0.02, "S": 0.0}), FC, *NEAR)
    assert b_only["hr3_db"] == pytest.approx(weights_hr(3, b=12 * 1.02), abs=0.01)
    assert b_only["hr3_db"] < weights_hr(3) - 5
