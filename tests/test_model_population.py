"""model.population: fixed-seed mismatch draws."""

import numpy as np
import pytest

from model import population as pop
from model import predict
from tests.model_ideal import ideal

FC = 400e6


def test_instances_read_from_the_netlists():
    u = pop.cmim_instances()
    assert u["B"] == [(3.2, 3.2)] * 12                        # 12 units, no trim unit
    assert u["S"] == [(3.2, 3.2)] * 5
    assert u["hist"] == (45.9, 45.9)


def test_unit_sigma_is_one_percent_over_root_area():
    # 3.2 x 3.2 um: 15.36 fF area + 0.512 fF perimeter, sigma 1 % / 3.2 = 0.3125 %
    assert pop.cmim_sigma_f(3.2, 3.2) == pytest.approx(15.872e-15 * 0.003125, rel=1e-6)


def test_drawn_plate_spread():
    """A C_S plate (5 units) spreads by sqrt(5) unit sigmas: 1.109e-16 F, to 8 % over 1500 draws."""
    p = ideal()
    d = pop.draws(p, 1500, seed=11)
    dev = np.array([x["c_plate"][("P", 2, "S")] - p.c_plate[("P", 2, "S")] for x in d])
    assert np.std(dev) == pytest.approx(np.sqrt(5) * 15.872e-15 * 0.003125, rel=0.08)
    assert abs(np.mean(dev)) < 0.1 * np.std(dev)


def test_sigma_zero_gives_every_draw_the_nominal():
    p = ideal(r=200, skew_sigma_s=0.0, inj_gain={"B": 0.01, "S": 0.02})
    r = pop.population(p, [100e6, 400e6], 5, seed=1, cap_sigma_um=0.0, inj_gain_rel=0.0,
                       inj_offset_rel=0.0)
    nom = predict.band(p, [100e6, 400e6])
    assert np.allclose(r["hr3_db"], [nom["hr3_db"]] * 5, atol=1e-9)
    assert np.allclose(r["hr5_db"], [nom["hr5_db"]] * 5, atol=1e-9)
    assert r["hr_pop_mean_db"] == pytest.approx(min(nom["hr_min_db"]), abs=1e-9)


def test_fixed_seed_repeats_and_another_differs():
    p = ideal(r=200, skew_sigma_s=1e-12)
    a = predict.population(p, [FC], 6, seed=5)
    b = predict.population(p, [FC], 6, seed=5)
    c = predict.population(p, [FC], 6, seed=6)
    assert a["hr3_db"] == b["hr3_db"] and a["hr3_db"] != c["hr3_db"]
    assert a["hr_lowest_db"] <= min(a["hr_min_mean_db"])


def test_skew_sigma_scales_the_residue():
    """Huge Cb, skew only (4 and 8 ps at 400 MHz, far above the weights' 53.6 dB floor): the same
    seed draws the same normals, so doubling sigma doubles every residue: mean HR5 6 dB lower."""
    kw = dict(cap_sigma_um=0.0, inj_gain_rel=0.0, inj_offset_rel=0.0)
    r1 = pop.population(ideal(r=1e7, skew_sigma_s=4e-12), [FC], 40, seed=2, **kw)
    r2 = pop.population(ideal(r=1e7, skew_sigma_s=8e-12), [FC], 40, seed=2, **kw)
    assert r1["hr5_mean_db"][0] - r2["hr5_mean_db"][0] == pytest.approx(6.0, abs=0.5)
    assert r1["hr5_mean_db"][0] < 45


def test_corner_cmim_value_scales_the_sigma():
    """Params.cmim_f (the corner's value of one instance) replaces the typical formula: 10 % more
    capacitance, 10 % more sigma; a garbled value raises."""
    assert pop.cmim_sigma_f(3.2, 3.2, cmim_f={(3.2, 3.2): 1.1 * 15.872e-15}) == pytest.approx(
        1.1 * pop.cmim_sigma_f(3.2, 3.2), rel=1e-9)
    with pytest.raises(ValueError):
        pop.cmim_sigma_f(3.2, 3.2, cmim_f={(3.2, 3.2): float("nan")})


def test_share_capacitor_draws_its_units():
    """C_D (the 7 units of the core cell's net D, no trim) draws each instance's mismatch: its
    spread is the root sum of 7 unit sigmas, to 8 % over 1500 draws; a core without C_D (zero)
    draws nothing there."""
    u = pop.cmim_instances()
    assert sorted(u["D"]) == [(3.2, 3.2)] * 7
    p = ideal(d=7)
    d = pop.draws(p, 1500, seed=12)
    dev = np.array([x["c_plate"][("N", 6, "D")] - p.c_plate[("N", 6, "D")] for x in d])
    want = np.sqrt(7) * pop.cmim_sigma_f(3.2, 3.2)
    assert np.std(dev) == pytest.approx(want, rel=0.08)
    d0 = pop.draws(ideal(d=0), 3, seed=12)
    assert all(x["c_plate"][("P", 1, "D")] == 0.0 for x in d0)


def test_equal_share_population_falls_from_the_weighting_limit():
    """Mode EQ high, capacitor mismatch alone at Cb = 175 units: the draws spread about the
    nominal (52.7 dB at the mixer's bins; a draw's random error may also offset 12:5's own), their
    mean under it (52.3 dB), the lowest 1.5 dB under (the draws follow the schematic's instances:
    7 units of C_D, no trim); mode EQ low's mean stays near its nominal
    (37.3 dB at 400 MHz here), where the charge sharing sets HR."""
    kw = dict(inj_gain_rel=0.0, inj_offset_rel=0.0)
    p = ideal(r=175, d=7)
    hi = pop.population(p, [FC], 30, seed=4, nw=96, **kw)         # the first landings' window
    nom = predict.band(p, [FC], nw=96)["hr_min_db"][0]
    assert nom == pytest.approx(52.71, abs=0.01)
    assert hi["hr_pop_mean_db"] == pytest.approx(52.27, abs=0.01)
    assert hi["hr_lowest_db"] == pytest.approx(51.19, abs=0.01)
    lo = pop.population(p, [FC], 30, seed=4, mode="low", nw=96, **kw)
    assert abs(lo["hr_pop_mean_db"] - predict.band(p, [FC], mode="low", nw=96)["hr_min_db"][0]) < 0.5
