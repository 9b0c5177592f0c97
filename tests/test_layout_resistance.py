"""The layout script's path resistance, from geometry and the kit's sheet and via values."""
import pytest

from layout.apus_core_side import path_resistance


def test_known_wire():
    # 10 um of Metal2 at 0.2 um: 50 squares of 0.088 ohm
    assert path_resistance([('Metal2', 10.0, 0.2)]) == pytest.approx(4.4, rel=1e-6)


def test_factor_of_two_is_seen():
    r1 = path_resistance([('TopMetal1', 100.0, 2.0)])
    r2 = path_resistance([('TopMetal1', 100.0, 1.0)])
    assert r1 == pytest.approx(0.9, rel=1e-6)
    assert r2 == pytest.approx(2 * r1, rel=1e-6)


def test_series_and_parallel_cuts():
    # two Via1 cuts in parallel (4.5 ohm) in series with 5 squares of Metal1 (0.55 ohm)
    r = path_resistance([('Via1', 2), ('Metal1', 1.0, 0.2)])
    assert r == pytest.approx(4.5 + 0.55, rel=1e-6)


def test_unknown_layer_raises():
    with pytest.raises(KeyError):
        path_resistance([('Metal9', 1.0, 1.0)])
    with pytest.raises(KeyError):
        path_resistance([('Via9', 1)])


def test_garbled_items_raise():
    with pytest.raises(ValueError):
        path_resistance([('Metal2', 1.0, 0.0)])
    with pytest.raises(ValueError):
        path_resistance([('Via1', 0)])
    with pytest.raises(ValueError):
        path_resistance([('Metal2',)])
