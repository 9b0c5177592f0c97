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
    """Cb = 200 Cu at the first landings' bins (4, 2, -1 of fc/96), no share capacitor: HR3 38.4,
    HR5 37.9, gain -4.45 dB (IIR droop at the wanted bin on top of the -2.33 dB weighted mixing); 8m +/- 1
    pass with the fundamental's weight."""
    f = predict.band(ideal(r=200), [100e6, 400e6], nw=96)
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
    p = ideal(r=200, tau_share_s={"B": tau, "S": tau, "D": tau}, t_share_s=t_share)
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
              tau_share_s={"B": 70e-12, "S": 50e-12, "D": 60e-12}, t_share_s=200e-12,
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
    f = predict.band(p, [100e6, 400e6], mode="low", nw=96)     # the first landings' window
    assert f["hr3_db"] == pytest.approx([41.87, 41.87], abs=0.05)
    assert f["hr5_db"] == pytest.approx([41.36, 41.36], abs=0.05)


# ---------------------------------------------------------------- equal shares (mode EQ high)

EQUAL = dict(dw=2 / 96, d3=2 / 96, d5=2 / 96)       # equal offsets: the IIR is the same for all


def weighting_limit_db(n):
    """HRn of the 12:5 weights sampled ideally: |sum w_k e^(j 2 pi k/8)| / |sum w_k e^(j 2 pi n k/8)|,
    53.59 dB for n = 3 and 5 (the specification, The IP: the ratio error alone, near 53 dB)."""
    w, k = wt.weights("I"), np.arange(8)
    return 20 * np.log10(abs(np.sum(w * np.exp(2j * np.pi * k / 8)))
                         / abs(np.sum(w * np.exp(2j * np.pi * n * k / 8))))


@pytest.mark.parametrize("r", [50, 175, 400, 1e4])
@pytest.mark.parametrize("fc", [100e6, 400e6])
def test_equal_shares_reach_the_weighting_limit_whatever_cb(r, fc):
    """C_D = 7 units, complete shares and resets, no memory, flat path: every share moves 12 units,
    the core is the 12:5 weighting and a time-invariant IIR, and HR3 = HR5 = 53.59 dB at equal
    offsets for any history capacitance (the first landings' core: 34.7 to 53.5 dB over these)."""
    assert weighting_limit_db(3) == pytest.approx(53.59, abs=0.005)
    assert weighting_limit_db(5) == pytest.approx(53.59, abs=0.005)
    got = predict.figures(ideal(r=r, d=7), fc, *(EQUAL[k] * fc for k in ("dw", "d3", "d5")))
    assert got["hr3_db"] == pytest.approx(weighting_limit_db(3), abs=1e-6)
    assert got["hr5_db"] == pytest.approx(weighting_limit_db(5), abs=1e-6)
    assert got["ir_db"] > 100
    low = predict.figures(ideal(r=r, d=7), fc, *(EQUAL[k] * fc for k in ("dw", "d3", "d5")),
                          mode="low")
    assert low["hr_min_db"] < 53.5                       # the unequal shares' limit, mode EQ low


def test_exact_weights_with_equal_shares_cancel_the_residues():
    """C_B = (1 + sqrt 2) C_S and C_D = C_B - C_S: the 3rd and 5th residues vanish (to rounding),
    at Cb = 175 units; without C_D the same plates leave the charge-sharing error (about 43 dB)."""
    cb = (1 + np.sqrt(2)) * 5
    p = ideal(r=175, d=cb - 5)
    p.c_plate = {k: (cb * CU if k[2] == "B" else v) for k, v in p.c_plate.items()}
    got = predict.figures(p, FC, *(EQUAL[k] * FC for k in ("dw", "d3", "d5")))
    assert got["hr_min_db"] > 150
    low = predict.figures(p, FC, *(EQUAL[k] * FC for k in ("dw", "d3", "d5")), mode="low")
    assert 40 < low["hr_min_db"] < 46


@pytest.mark.parametrize("r", [100, 200])
def test_no_share_capacitor_or_mode_low_is_the_first_landings_core(r):
    """C_D = 0 in mode EQ high, and C_D = 7 units in mode EQ low, both give model.lptv's figures
    of the core without share capacitors (today's answers)."""
    want = lptv.figures(r, 0.0, **PLAN)
    for p, mode in ((ideal(r=r, d=0), "high"), (ideal(r=r, d=7), "low")):
        got = predict.figures(p, FC, *(PLAN[k] * FC for k in ("dw", "d3", "d5")), mode=mode)
        for key in ("hr3_db", "hr5_db", "gain_db"):
            assert got[key] == pytest.approx(want[key], abs=1e-6)


@pytest.mark.parametrize("r, d, hr_want", [(200, 6, 50.18), (200, 8, 56.65), (100, 6, 47.58),
                                           (100, 8, 55.81)])
def test_share_capacitor_one_unit_off(r, d, hr_want):
    """C_D one unit short (6) leaves C_S's shares lighter than C_B's: HR falls below 53.59 dB, by
    3.4 dB at Cb = 200 units and 6.0 dB at 100. One unit over (8) moves the other way and, since
    12:5 is 0.6 % heavy on C_S against 1 + sqrt 2, partly cancels the ratio error: HR rises above
    the 12:5 limit at these Cb. The figures at equal offsets (2 bins of fc/96), against
    model.lptv's equal-share
    recursion (a slot-by-slot solution, independent of sharing.py's linear system)."""
    got = predict.figures(ideal(r=r, d=d), FC, *(EQUAL[k] * FC for k in ("dw", "d3", "d5")))
    ref = lptv.figures(r, 0.0, d_units=d, **EQUAL)
    assert got["hr_min_db"] == pytest.approx(ref["hr_min_db"], abs=1e-6)
    assert got["hr_min_db"] == pytest.approx(hr_want, abs=0.01)
    assert (got["hr_min_db"] < weighting_limit_db(3)) == (d < 7)


@pytest.mark.parametrize("r", [50, 175, 1000])
def test_gain_is_the_weights_over_96_units(r):
    """Near DC an equal-share node settles to its shares' mean: |sum w_k e^(j 2 pi k/8)| / 96
    units, -5.33 dB (the weighted mixing's -2.33 dB and 20 log10(68/96) = -3.0 dB) for any Cb."""
    near = dict(dw=1e-6, d3=1e-6, d5=1e-6)
    w, k = wt.weights("I"), np.arange(8)
    want = 20 * np.log10(abs(np.sum(w * np.exp(2j * np.pi * k / 8))) / 96)
    assert want == pytest.approx(-5.33, abs=0.005)
    hi = predict.figures(ideal(r=r, d=7), FC, *(near[k] * FC for k in ("dw", "d3", "d5")))
    assert hi["gain_db"] == pytest.approx(want, abs=1e-4)


def test_sum_c_is_96_units_in_mode_high_and_68_in_low():
    p = ideal(d=7)
    for mode, units in (("high", 96), ("low", 68)):
        sc = sharing.sum_c(sharing.plates(p, FC, mode=mode))
        assert all(v == pytest.approx(units * CU) for v in sc.values())


def test_reset_partner_is_the_other_sides_cap_of_the_same_cell():
    pl = sharing.plates(ideal(d=7), FC)
    for j in range(32):
        if pl["cap"][j] == "S":
            o = pl["partner"][j]
            assert pl["k"][o] == pl["k"][j] and pl["side"][o] != pl["side"][j]
            assert pl["cap"][o] == "S" and o // 8 != j // 8          # on another node
            assert pl["c_d"][j] == 7 * CU
        else:
            assert pl["c_d"][j] == 0.0


def test_mode_high_refuses_params_without_share_capacitors():
    p = ideal(d=7)
    for key in [k for k in p.c_plate if k[2] == "D"][:1]:
        del p.c_plate[key]
    with pytest.raises(ValueError, match="C_D"):
        predict.figures(p, FC, 1e7, 1e7, 1e7)
    predict.figures(p, FC, 1e7, 1e7, 1e7, mode="low")             # mode low needs none
    q = ideal(d=7, tau_reset_s=float("nan"))
    with pytest.raises(ValueError, match="tau_reset_s"):
        predict.figures(q, FC, 1e7, 1e7, 1e7)
    with pytest.raises(ValueError, match="mode"):
        predict.figures(ideal(), FC, 1e7, 1e7, 1e7, mode="EQ")


def rc_share(c_p, c_d, c_x, tau_p, tau_d, t, steps=4000):
    """The share as an RC network, run by RK4 from each unit start: the map (3 x 3) from
    (S, r, H) to (x', d', H') and the node's waveform for each unit start (steps + 1 points).
    R_p = tau_p / (C_p C_X / (C_p + C_X)), R_D likewise (tau_share_s's definition)."""
    r_p = tau_p * (c_p + c_x) / (c_p * c_x)
    r_d = tau_d * (c_d + c_x) / (c_d * c_x) if c_d > 0 else np.inf

    def deriv(v):
        i_p, i_d = (v[0] - v[2]) / r_p, (v[1] - v[2]) / r_d if c_d > 0 else 0.0
        return np.array([-i_p / c_p, -i_d / c_d if c_d > 0 else 0.0, (i_p + i_d) / c_x])

    h = t / steps
    out, waves = np.zeros((3, 3)), []
    for col in range(3):
        v = np.eye(3)[col]
        wave = [v[2]]
        for _ in range(steps):
            k1 = deriv(v)
            k2 = deriv(v + h / 2 * k1)
            k3 = deriv(v + h / 2 * k2)
            k4 = deriv(v + h * k3)
            v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            wave.append(v[2])
        out[:, col] = v
        waves.append(np.array(wave))
    return out, np.array(waves)


def test_equal_share_steady_state_matches_a_time_step_run():
    """Mode EQ high with memory, incomplete shares (C_S, C_D, C_B each its own tau), an
    incomplete reset, unequal C_D on the two sides, skew and injection gain: the solved levels
    equal the module's equations run slot by slot from rest, read after settling, with each share
    run as its RC network (rc_share: the plate and C_D through their own resistances into the
    node, which couples them), and the output's c_1 equals the node's waveform (each share's RC
    waveform, then the level held to the slot's end) integrated over the last period. Within a
    slot every C_D pair is reset from its levels of the period before, then every node shares."""
    rng = np.random.default_rng(5)
    p = ideal(r=150, d=7, tau_track_s={"B": 60e-12, "S": 40e-12}, t_track_s=150e-12,
              tau_share_s={"B": 70e-12, "S": 50e-12, "D": 90e-12}, t_share_s=200e-12,
              tau_reset_s=60e-12, edge_s=rng.normal(0, 2e-12, 8),
              inj_gain={"B": 0.02, "S": -0.01})
    p.c_plate = {k: v * (1 + 0.03 * rng.standard_normal()) for k, v in p.c_plate.items()}
    p.c_hist = {k: v * (1 + 0.02 * rng.standard_normal()) for k, v in p.c_hist.items()}
    f = 1.03 * FC
    pl = sharing.plates(p, FC)
    assert 0.05 < pl["e_r"] < 0.2 and np.all(pl["g_d"][pl["cap"] == "S"] < 0.95)
    want = sharing.levels(p, pl, [f])[0].reshape(32)
    want_c1 = sharing.baseband(p, pl, [f], 1, buf=False)
    u = sharing.drive(p, pl, [f])[0]
    e_r, part = pl["e_r"], pl["partner"]
    t_sh = p.t_share_s
    maps = [rc_share(pl["c_p"][j], pl["c_d"][j], pl["c_x"][j],
                     p.tau_share_s[pl["cap"][j]], p.tau_share_s["D"], t_sh, steps=400)
            for j in range(32)]
    h = np.zeros(4, complex)
    xp = np.zeros(32, complex)
    dp = np.zeros(32, complex)
    periods = 150
    node_int = np.zeros(4, complex)
    om = 2 * np.pi * (f - FC)
    for n in range(periods):
        z = np.exp(2j * np.pi * f / FC * n)
        for m in range(8):
            js = [8 * i + m for i in range(4)]
            r = {}
            for j in js:                                        # resets first, from d' of n - 1
                if pl["c_d"][j] > 0:
                    o = part[j]
                    lr = (pl["c_d"][j] * dp[j] + pl["c_d"][o] * dp[o]) / (pl["c_d"][j] + pl["c_d"][o])
                    r[j] = lr + e_r * (dp[j] - lr)
            for i, j in enumerate(js):
                s = pl["q"][j] * (u[j] * z + pl["eps"][j] * xp[j])
                start = np.array([s, r.get(j, 0.0), h[i]])
                mp, waves = maps[j]
                xp[j], d_new, h_new = mp @ start
                if pl["c_d"][j] > 0:
                    dp[j] = d_new
                if n == periods - 1:
                    assert h_new / z == pytest.approx(want[j], rel=1e-6, abs=1e-9)
                    # the node over the slot, from the period's start (trapezoid on the RK4 grid)
                    wave = (waves.T @ start) / z
                    t = m / (8 * FC) + np.linspace(0, t_sh, wave.size)
                    y = wave * np.exp(-1j * om * t)
                    node_int[i] += FC * np.sum((y[1:] + y[:-1]) / 2 * np.diff(t))
                    t1, t2 = m / (8 * FC) + t_sh, (m + 1) / (8 * FC)
                    node_int[i] += FC * wave[-1] * (np.exp(-1j * om * t1) - np.exp(-1j * om * t2)) / (1j * om)
                h[i] = h_new
    assert node_int[0] - node_int[1] == pytest.approx(want_c1["I"][0], rel=1e-5)
    assert node_int[2] - node_int[3] == pytest.approx(want_c1["Q"][0], rel=1e-5)


# Known answers of the share's node waveform: the ideal-switch RC network of model_ideal's
# elements (C_B 12, C_S 5, C_D 7, Cb 200 units of 15.9 fF; every switch an ideal resistor, the
# tracking, reset and mode switches 1 mohm, each transfer switch sized to its tau; phases on for
# 287.5 ps of each 312.5 ps slot at 400 MHz), solved as a piecewise-linear network by matrix
# exponentials with the node read continuously over the period (400 steps a phase), tones at
# 4, 2 and -1 bins of fc/96. The same network read as a staircase (each slot's settled level
# held over the slot) gives 44.91 / 44.66, 55.18 / 54.93 and 45.84 / 45.59 dB.
@pytest.mark.parametrize("taus, hr3, hr5", [
    ({"B": 60e-12, "S": 0.0, "D": 0.0}, 40.04, 39.84),
    ({"B": 0.0, "S": 50e-12, "D": 80e-12}, 53.71, 54.52),
    ({"B": 60e-12, "S": 50e-12, "D": 80e-12}, 44.66, 44.42)])
def test_share_waveform_against_the_rc_network(taus, hr3, hr5):
    """C_B's slow shares alone move the node's steps later than C_S's: a slot-dependent delay
    that costs about 5 dB of HR against the staircase; C_S's and C_D's unequal time constants
    move the S-slots' steps and couple through the node."""
    p = ideal(d=7, t_track_s=287.5e-12, t_share_s=287.5e-12, tau_share_s=dict(taus))
    got = predict.figures(p, FC, 4 * FC / 96, 2 * FC / 96, -FC / 96)
    assert got["hr3_db"] == pytest.approx(hr3, abs=0.12)
    assert got["hr5_db"] == pytest.approx(hr5, abs=0.12)
