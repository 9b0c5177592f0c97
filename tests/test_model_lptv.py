"""model.lptv: known answers of the ideal charge-sharing core."""

import numpy as np
import pytest

from model import lptv
from model import weights as wt

NEAR_DC = dict(dw=1e-6, d3=1e-6, d5=1e-6)
BENCH = dict(dw=3 / 96, d3=1 / 96, d5=2 / 96)


def weights_only_hr(n):
    """HR of the weights alone: the table's DFT at the fundamental over that at harmonic n."""
    ks = np.arange(8)
    out = []
    for x in ("I", "Q"):
        w = wt.weights(x)
        out.append(20 * np.log10(abs(np.sum(w * np.exp(-2j * np.pi * ks / 8))) /
                                 abs(np.sum(w * np.exp(-2j * np.pi * n * ks / 8)))))
    return min(out)


def test_huge_cb_gives_the_weights_alone():
    f = lptv.figures(1e7, 0.0, **NEAR_DC)
    assert weights_only_hr(3) == pytest.approx(53.6, abs=0.1)
    assert f["hr3_db"] == pytest.approx(weights_only_hr(3), abs=0.05)
    assert f["hr5_db"] == pytest.approx(weights_only_hr(5), abs=0.05)


def test_mixing_gain_is_four_over_the_sum_of_weights():
    # |sum w_k exp(-j 2 pi k / 8)| / sum |w_k| = 52.0 / 68 -> -2.33 dB (the architecture's gain chain)
    w = wt.weights("I")
    ideal = 20 * np.log10(abs(np.sum(w * np.exp(-2j * np.pi * np.arange(8) / 8))) / 68)
    assert ideal == pytest.approx(-2.33, abs=0.01)
    assert lptv.figures(1e5, 0.0, **NEAR_DC)["gain_db"] == pytest.approx(ideal, abs=0.01)


@pytest.mark.parametrize("r,hr", [(100, 34.7), (200, 39.8), (400, 44.4), (500, 45.7)])
def test_architecture_ideal_figures(r, hr):
    f = lptv.figures(r, 0.0, **NEAR_DC)
    assert f["hr_min_db"] == pytest.approx(hr, abs=0.1)


def test_trim_recovers_hr_at_200():
    assert lptv.figures(200, 0.02, **NEAR_DC)["hr_min_db"] == pytest.approx(44.0, abs=0.3)
    assert lptv.figures(200, 0.02, **NEAR_DC)["hr_min_db"] > \
        lptv.figures(200, 0.0, **NEAR_DC)["hr_min_db"] + 3


@pytest.mark.parametrize("r", [100, 200, 400])
def test_droop_on_the_highest_bin_lowers_hr(r):
    at_bins, near_dc = lptv.figures(r, 0.0, **BENCH), lptv.figures(r, 0.0, **NEAR_DC)
    assert at_bins["hr3_db"] < near_dc["hr3_db"]
    assert at_bins["hr5_db"] < near_dc["hr5_db"]
    assert at_bins["gain_db"] < near_dc["gain_db"]


def test_ideal_core_rejects_the_image_with_the_table_sign():
    assert lptv.figures(200, 0.0, **BENCH)["ir_db"] > 100


def test_iir_corner_and_steady_state_at_dc():
    # sum of a = 4 (12/212 + 5/205) = 0.324 a period: corner 0.0516 fc (the architecture, Budgets)
    assert lptv.iir_corner(200) == pytest.approx(0.0516, abs=0.0005)
    # charge conservation: cells all at 1 V bring every slot of the node to exactly 1 V
    a, _ = lptv.share_coefficients("I", 200, 0.03)
    assert np.allclose(lptv.slot_levels(0.0, a, np.ones(8)), 1.0, atol=1e-12)


@pytest.mark.parametrize("n,k", [(1, 3), (3, 1), (5, 2)])
def test_steady_state_matches_a_time_step_run(n, k):
    """The recursion run period by period from rest, read on 64 points a period, one bin."""
    r, nw, settle = 200, 96, 48
    f = n + k / nw
    a, s = lptv.share_coefficients("I", r, 0.01)
    h, levels = 0.0, []
    for p in range(settle + nw):
        for m in range(8):
            h = (1 - a[m]) * h + a[m] * s[m] * np.cos(2 * np.pi * f * (p + m / 8 - 0.5))
            levels.append(h)
    wave = np.repeat(levels[8 * settle:], 8)           # 8 grid points a slot
    bin_k = abs(np.mean(wave * np.exp(-2j * np.pi * k * np.arange(wave.size) / wave.size))) * 2
    assert bin_k == pytest.approx(abs(lptv.baseband("I", f, n, r, 0.01)), rel=1e-3)
