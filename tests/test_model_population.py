"""model.population: fixed-seed mismatch draws."""

import numpy as np
import pytest

from model import population as pop
from model import predict
from tests.model_ideal import ideal

FC = 400e6


def test_instances_read_from_the_netlists():
    u = pop.cmim_instances()
    assert len(u["B"]) == 13 and (3.2, 3.2) in u["B"]          # 12 units and the trim unit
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
