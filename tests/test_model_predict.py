"""model.predict: the interface's functions and the refusal of a missing or garbled Params."""

import numpy as np
import pytest

from model import predict
from tests.model_ideal import ideal

FC = 400e6


def test_band_lists_over_fcs():
    f = predict.band(ideal(), [100e6, 200e6, 400e6])
    assert f["fc_hz"] == [100e6, 200e6, 400e6]
    for key in ("hr3_db", "hr5_db", "hr_min_db", "gain_db", "ir_db"):
        assert len(f[key]) == 3


def test_noise_and_population_keys():
    p = ideal(tau_track_s={"B": 40e-12, "S": 40e-12})
    n = predict.noise(p)
    assert {"nf_dsb_db", "ktc_v2hz", "buffers_v2hz", "total_v2hz"} <= set(n)
    assert n["offset_hz"] == pytest.approx(4 * FC / 64)          # the mixer's wanted: fc + 4 bins of fc/64
    r = predict.population(p, [100e6, 400e6], 3, seed=1)
    assert np.shape(r["hr3_db"]) == (3, 2) and "hr_pop_mean_db" in r


def test_image_sign_follows_the_table():
    """A 1 % error on one plate leaves a finite image; the wanted sits on +dw of I - jQ (the
    table's sign), so the rejection is positive, and a tone below the carrier (dw < 0) too."""
    p = ideal()
    p.c_plate[("N", 6, "B")] *= 1.01
    assert predict.figures(p, FC, 4 / 96 * FC, 2 / 96 * FC, -FC / 96)["ir_db"] > 30
    assert predict.figures(p, FC, -4 / 96 * FC, 2 / 96 * FC, -FC / 96)["ir_db"] > 30


@pytest.mark.parametrize("field", ["corner", "c_plate", "h_emf_s", "tau_track_s", "edge_s",
                                   "buf_gain", "sources"])
def test_missing_field_raises(field):
    p = ideal()
    delattr(p, field)
    with pytest.raises(ValueError, match=field):
        predict.figures(p, FC, 1e7, 1e7, 1e7)


@pytest.mark.parametrize("garble", [
    lambda p: p.c_plate.__setitem__(("P", 3, "S"), float("nan")),
    lambda p: p.c_plate.pop(("N", 0, "B")),
    lambda p: p.c_hist.__setitem__("QN", 0.0),
    lambda p: setattr(p, "h_emf_s", np.where(p.freq_hz > 1e9, np.nan, 1.0)),
    lambda p: setattr(p, "noise_s_v2hz", p.noise_s_v2hz[:-1]),
    lambda p: setattr(p, "freq_hz", p.freq_hz[: len(p.freq_hz) // 2]),
    lambda p: setattr(p, "edge_s", np.zeros(7)),
    lambda p: setattr(p, "t_track_s", float("nan")),
    lambda p: p.tau_share_s.pop("S"),
    lambda p: setattr(p, "netlist", "extracted?"),
])
def test_garbled_params_raise(garble):
    p = ideal()
    garble(p)
    with pytest.raises(ValueError):
        predict.band(p, [FC])
    with pytest.raises(ValueError):
        predict.noise(p)
