"""model.noise: kT/C and folded noise against known answers."""

import numpy as np
import pytest

from model import noise, predict
from tests.model_ideal import CU, K_B, ideal

FC = 400e6
HUGE = 1e6 * CU          # caps scaled up together: ratios kept, kT/C negligible
QUIET = dict(out=None)


def band_limited(p, f_stop):
    p.noise_s_v2hz = np.where(p.freq_hz < f_stop, 4 * K_B * p.temp_k * 100.0, 0.0)
    return p


def test_ktc_line_of_the_design_review():
    """68 Cu of 10 fF per period at 400 MHz: 6.1e-17 V^2/Hz per node (the design review, R7)."""
    p = ideal(cu=10e-15)
    r = noise.noise(band_limited(p, 1.0), FC, nw=96000, kw=1, **QUIET)
    node = r["ktc_node_v2hz"]
    assert set(node) == {"IP", "IN"} or set(node) == {"QP", "QN"}
    assert all(v == pytest.approx(6.1e-17, rel=0.01) for v in node.values())


def test_ktc_output_is_both_nodes_through_buf_gain_squared():
    """Near DC (no droop): buf_gain^2 x (4kT/(68 Cu fc)) x 2 nodes, and nothing else."""
    p = band_limited(ideal(buf_gain=2.0), 1.0)
    r = noise.noise(p, FC, nw=960000, kw=1, **QUIET)
    one = 4 * K_B * 300.0 / (68 * CU * FC)
    assert r["ktc_v2hz"] == pytest.approx(4 * 2 * one, rel=1e-3)
    assert r["total_v2hz"] == pytest.approx(r["ktc_v2hz"], rel=1e-9)


def test_ktc_formula_against_a_time_step_run():
    """Node I+ with Cb = 200 Cu run share by share with its two kT/C mechanisms (fixed seed):
    each plate samples with variance kT/C_p, and each share leaves a switch-noise step of variance
    kT C_p / (Cb (C_p + Cb)) on the node (the difference kT (1/C_p + 1/Cb) split by charge
    conservation). The held waveform's one-sided PSD near DC, 2 T var(mean over a block of T),
    matches 4 kT / (sum C fc) within 8 %."""
    kt = K_B * 300.0
    cp = np.array([12, 5, 5, 12, 12, 5, 5, 12][::-1], float) * CU      # any order of a period
    cb = 200 * CU
    a = cp / (cp + cb)
    rng = np.random.default_rng(7)
    chains, block, nblocks, settle = 400, 300, 8, 60
    h = np.zeros(chains)
    means = []
    acc = np.zeros(chains)
    for n in range(settle + block * nblocks):
        for m in range(8):
            x = np.sqrt(kt / cp[m]) * rng.standard_normal(chains)
            h = (1 - a[m]) * h + a[m] * x + np.sqrt(kt * cp[m] / (cb * (cp[m] + cb))) * \
                rng.standard_normal(chains)
            acc += h / 8
        if n >= settle and (n - settle + 1) % block == 0:
            means.append(acc / block)
            acc = np.zeros(chains)
        elif n < settle:
            acc = np.zeros(chains)
    psd = 2 * (block / FC) * np.var(np.concatenate(means))
    want = 4 * kt / (np.sum(cp) * FC)
    assert psd == pytest.approx(want, rel=0.08)


def test_band_limited_source_below_2fc_gives_0_db():
    """tau_track = 0, white source noise only below 2 fc, huge caps, quiet buffers: only the
    source at fc +/- d reaches the output, so NF = 0 dB (the 3rd and 5th are rejected, the even
    harmonics cancel, and above 2 fc there is no noise)."""
    p = band_limited(ideal(cu=HUGE), 2 * FC)
    assert predict.noise(p, FC)["nf_dsb_db"] == pytest.approx(0.0, abs=0.01)


def test_band_limited_source_below_8fc_gives_3_db():
    """The same source up to 7.5 fc: 7 fc +/- d folds onto the wanted with the fundamental's weight
    (7 = 8 - 1), so the output holds two bands of source noise: NF = 10 log10 2 = 3.01 dB (plus
    the rejected 3rd and 5th, 1e-5 of a band)."""
    p = band_limited(ideal(cu=HUGE), 7.5 * FC)
    r = noise.noise(p, FC, **QUIET)
    assert r["nf_dsb_db"] == pytest.approx(3.01, abs=0.01)
    assert r["fold_images_8m1_v2hz"] == pytest.approx(r["fold_fundamental_v2hz"], rel=1e-3)
    assert r["remainder_bound_v2hz"] == 0.0


def test_white_source_through_the_tracking_pole():
    """White source noise (flat path, S = 4kT 100 everywhere), one pole tau on every plate, no
    memory (t_track = 40 tau), huge caps: each harmonic n = 8m + 1 (m any integer, so n = 1, 7, 9,
    15, 17, ...) folds with the fundamental's weight times |P(n fc)|^2 / |P(fc)|^2, so

        F = (1 + a^2) sum_m 1 / (1 + a^2 (8m + 1)^2),   a = 2 pi fc tau
          = (1 + a^2) pi sinh(2 pi c) / (64 a^2 c (cosh(2 pi c) - cos(pi/4))),   c = 1/(8a)

    (sum_m 1/(c^2 + (m + b)^2) = (pi/c) sinh(2 pi c)/(cosh(2 pi c) - cos(2 pi b))). At 400 MHz
    and 50 ps: F = 3.18, 5.03 dB."""
    tau = 50e-12
    a = 2 * np.pi * FC * tau
    c = 1 / (8 * a)
    f_closed = (1 + a * a) * np.pi * np.sinh(2 * np.pi * c) / (
        64 * a * a * c * (np.cosh(2 * np.pi * c) - np.cos(np.pi / 4)))
    assert 10 * np.log10(f_closed) == pytest.approx(5.03, abs=0.01)
    p = ideal(cu=HUGE, tau_track_s={"B": tau, "S": tau}, t_track_s=40 * tau)
    r = noise.noise(p, FC, nw=96000, kw=4, **QUIET)
    assert r["nf_dsb_db"] == pytest.approx(10 * np.log10(f_closed), abs=0.01)
    assert r["nf_dsb_upper_db"] > r["nf_dsb_db"]


def test_buffers_are_the_pairs_differential_noise():
    """buf_noise_v2hz is the two pins' differential noise (model_obuf measures the pair): added
    once, whatever the mode."""
    for mode in ("high", "low"):
        p = band_limited(ideal(cu=HUGE, d=7, buf_noise_v2hz=2e-17), 2 * FC)
        r = noise.noise(p, FC, mode=mode, **QUIET)
        assert r["buffers_v2hz"] == pytest.approx(2e-17)
        assert r["nf_dsb_db"] == pytest.approx(
            10 * np.log10((r["source_fc_v2hz"] + 2e-17) / r["source_fc_v2hz"]), abs=1e-3)


def test_unbounded_white_noise_with_no_pole_has_no_finite_bound():
    r = noise.noise(ideal(), FC, **QUIET)
    assert r["remainder_bound_v2hz"] == np.inf and r["nf_dsb_upper_db"] == np.inf


def test_contributions_are_printed():
    lines = []
    noise.noise(ideal(tau_track_s={"B": 40e-12, "S": 40e-12}), FC, out=lines.append)
    text = "\n".join(lines)
    for word in ("ktc_v2hz", "fold_images_8m1_v2hz", "buffers_v2hz", "remainder_bound_v2hz",
                 "nf_dsb_db", "estimate"):
        assert word in text


def test_ktc_equal_shares_is_96_units_a_period():
    """Mode EQ high: C_S's shares carry C_D too, 96 units a period leave each node (4 x 12 of C_B
    and 4 x (5 + 7)): 4kT/(96 Cu fc), 1.5 dB under the 68 units of mode EQ low (the architecture,
    Equal shares); near DC, both nodes, through buf_gain^2."""
    p = band_limited(ideal(d=7, cu=10e-15), 1.0)
    hi = noise.noise(p, FC, nw=96000, kw=1, mode="high", **QUIET)
    lo = noise.noise(p, FC, nw=96000, kw=1, mode="low", **QUIET)
    one = 4 * K_B * 300.0 / (96 * 10e-15 * FC)
    assert all(v == pytest.approx(one, rel=1e-9) for v in hi["ktc_node_v2hz"].values())
    assert hi["ktc_v2hz"] == pytest.approx(2 * one, rel=1e-3)
    assert 10 * np.log10(lo["ktc_v2hz"] / hi["ktc_v2hz"]) == pytest.approx(
        10 * np.log10(96 / 68), abs=1e-3)


def test_ktc_equal_shares_against_a_time_step_run():
    """One output's two nodes X (side P's shares) and X~ (side N's), Cb = 200 Cu, run share by
    share with every kT/C mechanism (fixed seed): each C_B and C_S samples with variance kT/C;
    before each C_S share the cell's C_D on both sides is reset by shorting the pair: their mean
    stays (charge) and their difference takes variance kT/(C_D/2); C_S and C_D share together
    (one plate of C_S + C_D) and each share adds its switch-noise step kT C_p/(Cb (C_p + Cb)).
    The PSD of X - X~ near DC matches 2 x 4kT/(96 Cu fc), the model's kT/C part, within 8 %."""
    kt = K_B * 300.0
    cap = ["B", "S", "S", "B", "B", "S", "S", "B"]
    cs, cd, cbu = 5 * CU, 7 * CU, 12 * CU
    cx = 200 * CU
    rng = np.random.default_rng(11)
    chains, block, nblocks, settle = 300, 300, 8, 60
    h = np.zeros((2, chains))                  # X, X~
    dlev = np.zeros((2, chains))               # each side's C_D after its last share
    acc = np.zeros(chains)
    means = []
    for n in range(settle + block * nblocks):
        for m in range(8):
            if cap[m] == "B":
                cp = cbu
                plate = np.sqrt(kt / cbu) * rng.standard_normal((2, chains))
            else:
                cp = cs + cd
                mean = dlev.mean(axis=0)
                diff = np.sqrt(kt / (cd / 2)) * rng.standard_normal(chains)
                r = np.stack([mean + diff / 2, mean - diff / 2])
                x = np.sqrt(kt / cs) * rng.standard_normal((2, chains))
                plate = (cs * x + cd * r) / cp
            a = cp / (cp + cx)
            h = (1 - a) * h + a * plate + np.sqrt(kt * cp / (cx * (cp + cx))) * \
                rng.standard_normal((2, chains))
            if cap[m] == "S":
                dlev = h.copy()
            acc += (h[0] - h[1]) / 8
        if n >= settle and (n - settle + 1) % block == 0:
            means.append(acc / block)
            acc = np.zeros(chains)
        elif n < settle:
            acc = np.zeros(chains)
    psd = 2 * (block / FC) * np.var(np.concatenate(means))
    want = 2 * 4 * kt / (96 * CU * FC)
    assert psd == pytest.approx(want, rel=0.08)
    # the model's kT/C at one differential output near DC, Cb = 200 Cu
    p = band_limited(ideal(r=200, d=7), 1.0)
    assert noise.noise(p, FC, nw=960000, kw=1, **QUIET)["ktc_v2hz"] == pytest.approx(want, rel=1e-3)
