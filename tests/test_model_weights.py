"""model.weights: the table against its angles (the architecture, Clock and weight plan)."""

import numpy as np
import pytest

from model import weights as wt


@pytest.mark.parametrize("k", range(8))
def test_each_cell_follows_its_angle(k):
    c, s = np.cos(np.radians(wt.angle_deg(k))), np.sin(np.radians(wt.angle_deg(k)))
    out_b, val_b, out_s, val_s = ("I", c, "Q", s) if abs(c) > abs(s) else ("Q", s, "I", c)
    assert wt.target(k, "B") == (out_b, int(np.sign(val_b)))
    assert wt.target(k, "S") == (out_s, int(np.sign(val_s)))
    assert wt.target(k, "B", "N") == (out_b, -int(np.sign(val_b)))
    assert wt.transfer_phase(k) == (k + 4) % 8


def test_weights_approximate_cos_and_sin():
    ang = np.radians([wt.angle_deg(k) for k in range(8)])
    # 12:5 stands for (1 + sqrt 2):1; 12 / cos(22.5 deg) = 12.99, 5 / sin(22.5 deg) = 13.07
    assert np.allclose(wt.weights("I") / 13.0, np.cos(ang), atol=0.01)
    assert np.allclose(wt.weights("Q") / 13.0, np.sin(ang), atol=0.01)


def test_sideband_sign_and_its_reversal():
    assert wt.sideband_sign() == +1
    assert wt.sideband_sign(order=[7 - k for k in range(8)]) == -1
