"""measure.spectrum and measure.edges: amplitudes, grid, means and edge times with known answers."""

import numpy as np
import pytest

from measure import edges, spectrum


def test_grid_is_64_points_a_period_over_the_half_open_window():
    g = spectrum.uniform_grid(4e8, 1e-8, 96)
    assert g.size == 96 * 64 and spectrum.POINTS_PER_PERIOD >= 32
    assert g[0] == 1e-8 and g[-1] == pytest.approx(1e-8 + 96 / 4e8 - 1 / (64 * 4e8))
    with pytest.raises(spectrum.WindowError):
        spectrum.uniform_grid(4e8, 0.0, 95.5)


def test_real_and_complex_amplitudes():
    n = np.arange(96 * 64)
    x = 0.37 * np.cos(2 * np.pi * 5 * n / n.size + 1.0) + 0.1 * np.cos(2 * np.pi * 3 * n / n.size)
    assert spectrum.real_amplitude(x, 5) == pytest.approx(0.37, rel=1e-12)
    assert spectrum.real_amplitude(x, 3) == pytest.approx(0.1, rel=1e-12)
    z = 0.2 * np.exp(-2j * np.pi * 4 * n / n.size) + 0.05 * np.exp(2j * np.pi * 4 * n / n.size)
    assert spectrum.complex_amplitude(z, -4) == pytest.approx(0.2, rel=1e-12)
    assert spectrum.complex_amplitude(z, 4) == pytest.approx(0.05, rel=1e-12)


def test_resample_interpolates_and_refuses_a_short_record():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 0.0])
    assert np.allclose(spectrum.resample(t, y, np.array([0.5, 2.0])), [1.0, 1.0])
    with pytest.raises(spectrum.WindowError):
        spectrum.resample(t, y, np.array([0.5, 3.5]))
    with pytest.raises(spectrum.WindowError):
        spectrum.resample(np.array([0.0, 2.0, 1.0]), y, np.array([0.5]))


def test_window_mean_counts_a_narrow_spike_in_full():
    t = np.array([0.0, 1.0, 1.001, 1.002, 4.0])
    y = np.array([1.0, 1.0, 1001.0, 1.0, 1.0])      # area of the spike: 1000 x 0.001 = 1
    assert spectrum.window_mean(t, y, 0.0, 4.0) == pytest.approx(1.25)
    assert spectrum.window_mean(t, -y, 2.0, 4.0) == pytest.approx(-1.0)


def test_falling_edges_are_downward_crossings_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 0.0])
    assert np.allclose(edges.falling_edges(t, v, 0.6, 0.0, 10.0), [1.5, 4.5])
    assert np.allclose(edges.falling_edges(t, v, 0.6, 2.0, 10.0), [4.5])
