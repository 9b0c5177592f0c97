"""model.sharing and model.predict: the exact LPTV steady state against known answers."""

import numpy as np
import pytest

from model import lptv, predict, sharing, tracking
from model import weights as wt
from tests.model_ideal import CU, ideal

FC = 400e6
PLAN = dict(dw=4 / 96, d3=2 / 96, d5=-1 / 96)


@pytest.mark.parametrize("r", [100, 200, 400])
@pytest.mark.parametrize("fc", [100e6, 400e6])
def test_ideal_limit_reproduces_lptv(r, fc):
    """Equal caps, no skew, flat path, no time constants: model.lptv's figures to 0.01 dB."""
    want = lptv.figures(r, 0.0, **PLAN)
    got = predict.figures(ideal(r=r), fc, *(PLAN[k] * fc for k in ("dw", "d3", "d5")))
    for key in ("hr3_db", "hr5_db", "gain_db"):
        assert got[key] == pytest.approx(want[key], abs=0.01)
    assert got["ir_db"] > 100


def test_ideal_200_figures():
    """Cb = 200 Cu at the mixer's bins: HR3 38.4, HR5 37.9, gain -4.45 dB (IIR droop at the wanted
    bin on top of the -2.33 dB weighted mixing); 8m +/- 1 pass with the fundamental's weight."""
    f = predict.band(ideal(r=200), [100e6, 400e6])
    assert f["hr3_db"] == pytest.approx([38.40, 38.40], abs=0.01)
    assert f["hr5_db"] == pytest.approx([37.91, 37.91], abs=0.01)
    assert f["gain_db"] == pytest.approx([-4.45, -4.45], abs=0.01)
    assert np.allclose(f["hr7_db"], 0, atol=0.01) and np.allclose(f["hr9_db"], 0, atol=0.01)


def test_unequal_cap_on_one_node_equals_lptv_trim():
    """C_B 2 % larger on every plate equals lptv's trim of +2 % (a ratio change, exactly)."""
    p = ideal(r=200)
    p.c_plate = {k: v * (1.02 if k[2] == "B" else 1.0) for k, v in p.c_plate.items()}
    got = predict.figures(p, FC, 1e-6 * FC, 1e-6 * FC, 1e-6 * FC)
    assert got["hr_min_db"] == pytest.approx(lptv.figures(200, 0.02, 1e-6, 1e-6, 1e-6)
                                             ["hr_min_db"], abs=0.01)
    assert got["hr_min_db"] == pytest.approx(44.0, abs=0.3)     # the architecture, Budgets


def test_one_plate_off_breaks_image_rejection_only_a_little():
    """One C_S plate 1 % off: a finite image, and HR no better than the nominal."""
    p = ideal(r=200)
    p.c_plate[("P", 1, "S")] *= 1.01
    f0 = predict.figures(ideal(r=200), FC, 4 / 96 * FC, 2 / 96 * FC, -1 / 96 * FC)
    f1 = predict.figures(p, FC, 4 / 96 * FC, 2 / 96 * FC, -1 / 96 * FC)
    assert 40 < f1["ir_db"] < 100
    assert f1["hr_min_db"] < f0["hr_min_db"] + 0.5


def test_incomplete_share_scales_a():
    """No memory: a share reaching a fraction g acts as a -> g a in lptv's recursion."""
    t_share, tau = 250e-12, 100e-12
    g = 1 - np.exp(-t_share / tau)
    p = ideal(r=200, tau_share_s={"B": tau, "S": tau}, t_share_s=t_share)
    pl = sharing.plates(p, FC)
    f = 1 + 1 / 96
    h = sharing.levels(p, pl, [f * FC])[0]
    a, s = lptv.share_coefficients("I", 200)
    want = lptv.slot_levels(f, g * a, s)
    assert np.allclose(h[0] - h[1], want, atol=1e-12)


def test_steady_state_matches_a_time_step_run():
    """Memory, incomplete share, skew, injection gain and unequal caps: the solved levels equal
    the equations run slot by slot from rest with exp(j 2 pi f t), read after settling."""
    rng = np.random.default_rng(3)
    p = ideal(r=150, tau_track_s={"B": 60e-12, "S": 40e-12}, t_track_s=150e-12,
              tau_share_s={"B": 70e-12, "S": 50e-12}, t_share_s=200e-12,
              edge_s=rng.normal(0, 2e-12, 8), inj_gain={"B": 0.02, "S": -0.01})
    p.c_plate = {k: v * (1 + 0.02 * rng.standard_normal()) for k, v in p.c_plate.items()}
    p.c_hist = {k: v * (1 + 0.02 * rng.standard_normal()) for k, v in p.c_hist.items()}
    f = 3.02 * FC
    pl = sharing.plates(p, FC)
    want = sharing.levels(p, pl, [f])[0].reshape(32)
    u = sharing.drive(p, pl, [f])[0]                      # phasor of the tracked part at n = 0
    base = pl["sign"] * p.h_emf_s[0] * tracking.pole(pl["tau"], f)
    assert np.allclose(np.abs(u), np.abs(base) * np.abs(1 - pl["eps"] * np.exp(
        -2j * np.pi * f * pl["t_track"])))
    h = np.zeros(4, complex)
    xp = np.zeros(32, complex)
    periods = 120
    for n in range(periods):
        z = np.exp(2j * np.pi * f / FC * n)
        for m in range(8):
            for i in range(4):
                j = 8 * i + m
                s = pl["q"][j] * (u[j] * z + pl["eps"][j] * xp[j])
                ga, gb = pl["g"][j] * pl["a"][j], pl["g"][j] * (1 - pl["a"][j])
                xp[j] = s - gb * (s - h[i])
                h[i] = h[i] + ga * (s - h[i])
                if n == periods - 1:
                    assert h[i] / z == pytest.approx(want[j], rel=1e-6, abs=1e-9)


def test_sum_c_is_68_units():
    pl = sharing.plates(ideal(), FC)
    assert all(v == pytest.approx(68 * CU) for v in sharing.sum_c(pl).values())


def test_every_plate_shares_with_one_node():
    pl = sharing.plates(ideal(), FC)
    keys = set(zip(pl["side"], pl["k"], pl["cap"]))
    assert len(keys) == 32
    # node IP in slot 0 takes cell 4's I cap (C_B, I- on side P) from side N
    assert (pl["side"][0], pl["k"][0], pl["cap"][0]) == ("N", 4, "B")
    assert wt.target(4, "B", "N") == ("I", +1)


def test_injection_offset_is_a_pedestal_at_dc_gain_one():
    """Equal offsets on every plate bring every node to that offset (the IIR passes a pedestal at
    DC gain 1: the design review, R11): no differential offset; one plate kind off shifts both."""
    p = ideal(r=200, inj_offset_v={"B": 5e-3, "S": 5e-3})
    lv = sharing.dc_levels(sharing.plates(p, FC))
    assert np.allclose(lv, 5e-3, atol=1e-15)
    p = ideal(r=200, inj_offset_v={"B": 5e-3, "S": 0.0})
    lv = sharing.dc_levels(sharing.plates(p, FC))
    # a node's mean weights the offset by its B share of charge, 4 x 12 of 68 units
    assert np.mean(lv[0]) == pytest.approx(5e-3 * 48 / 68, rel=0.02)
    assert np.allclose(lv[0] - lv[1], 0.0, atol=1e-15)


def test_built_caps_explain_the_flat_hr_at_100_mhz():
    """The netlists' caps by the kit's cmim formula (C_B 12 units + the trim unit, Cb one 45.9 um
    square): HR3 41.9, HR5 41.4 dB at the mixer's bins with a flat path, the same at 100 and
    400 MHz (the design review, L5: the schematic's 41.2 dB at 100 MHz at every corner)."""
    def cmim(w, l):
        return 1.5e-15 * w * l + 0.04e-15 * 2 * (w + l)
    cu = cmim(3.2, 3.2)
    p = ideal(r=cmim(45.9, 45.9) / cu, cu=cu)
    p.c_plate = {k: (12 * cu + cmim(1.31, 1.31) if k[2] == "B" else 5 * cu) for k in p.c_plate}
    f = predict.band(p, [100e6, 400e6])
    assert f["hr3_db"] == pytest.approx([41.87, 41.87], abs=0.05)
    assert f["hr5_db"] == pytest.approx([41.36, 41.36], abs=0.05)
