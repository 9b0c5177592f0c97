"""model.bench: both modes of the pin EQ from one set of parameters, under their printed names."""

import json
import math

import pytest

from model import bench, blocks
from tests.model_ideal import ideal


@pytest.fixture
def ran(monkeypatch, tmp_path):
    p = ideal(r=175, d=7, tau_track_s={"B": 40e-12, "S": 40e-12}, buf_noise_v2hz=2e-17,
              skew_sigma_s=0.2e-12, buf_figures={"current": 0.38e-3, "vgs": 0.44, "headroom": 0.36})
    p.c_plate[("P", 1, "S")] *= 1.005                      # a finite image
    p.noise_s_v2hz = 2 * p.noise_s_v2hz                    # an amplifier as noisy as the source
    monkeypatch.setattr(blocks, "measure", lambda env: p)
    monkeypatch.setattr(bench, "POP_N", 4)
    fig, record = bench.run({"SIGNOFF_DIR": str(tmp_path)})
    return fig, record, tmp_path


def test_names_of_both_modes(ran):
    fig, record, tmp_path = ran
    high = ["nf_dsb_db", "hr_pop_mean_db", "hr_pop_min_db", "hr3_model_db", "hr5_model_db",
            "hr_min_model_db", "gain_model_db", "ir_model_db"]
    low = ["nf_dsb_eqlow_db", "hr_pop_mean_eqlow_db", "hr_pop_min_eqlow_db", "hr3_eqlow_db",
           "hr5_eqlow_db", "hr_min_eqlow_db", "gain_eqlow_db", "ir_eqlow_db"]
    parts = ["source", "rfa", "folded_8m1", "folded_other", "ktc", "buffers"]
    want = high + [f"noise_{x}_nv" for x in parts] + low + [f"noise_{x}_eqlow_nv" for x in parts]
    assert list(fig) == want
    assert all(math.isfinite(v) for v in fig.values())
    assert "mode EQ high" in (tmp_path / "model_noise.txt").read_text()
    assert "mode EQ low" in (tmp_path / "model_noise.txt").read_text()
    json.dumps(record)                                     # the record is plain data
    assert record["eq_low"]["mode"] == "low" and record["mode"] == "high"
    assert record["figures"] is fig


def test_modes_differ_as_the_equal_shares_do(ran):
    """Mode EQ high: HR at the 12:5 limit (about 53 dB at the bins), gain and kT/C density lower;
    mode EQ low: the unequal shares' HR, under 45 dB at Cb = 175 units."""
    fig, record, _ = ran
    assert fig["hr_min_model_db"] > 50 > 45 > fig["hr_min_eqlow_db"] > 35
    assert -3.1 < fig["gain_model_db"] - fig["gain_eqlow_db"] < -1.5
    assert fig["noise_ktc_nv"] < fig["noise_ktc_eqlow_nv"]
    assert fig["noise_buffers_nv"] == pytest.approx(fig["noise_buffers_eqlow_nv"])
    assert fig["noise_buffers_nv"] == pytest.approx(math.sqrt(2e-17) * 1e9, rel=1e-6)
    hi, lo = (list(r["noise"]["sum_c_node_f"].values()) for r in (record, record["eq_low"]))
    assert min(hi) / max(lo) == pytest.approx(96 / 68, rel=0.01)
