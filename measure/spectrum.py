"""Coherent spectra of a window of Nw carrier periods.

The simulator's adaptive time points are interpolated (linearly) onto a uniform grid of
POINTS_PER_PERIOD points per carrier period over exactly [tstart, tstart + Nw/fc). The grid is
never the clock rate: the history nodes carry 3fc and 5fc products at 2fc and 4fc, which a grid at
the clock rate would fold onto the residue bins (the design review, R6). With all tones coherent with
the window, a single-bin DFT reads each tone with no window function and no leakage:

    X[k] = (1/N) sum_n x[n] exp(-j 2 pi k n / N),   N = Nw * POINTS_PER_PERIOD

A bin is fc/Nw. A real tone A cos(2 pi k t / Tw + phi) has |X[k]| = A/2; a complex signal's bin
k (k may be negative) is read as |X[k]| itself.
"""

import numpy as np

POINTS_PER_PERIOD = 64


class WindowError(ValueError):
    """The data do not cover the window, or the window is not whole periods."""


def uniform_grid(fc, tstart, nw, points_per_period=POINTS_PER_PERIOD):
    """Grid times tstart + n Tw/N, n = 0..N-1 (tstart + Tw itself is excluded)."""
    if fc <= 0 or nw < 1 or int(nw) != nw:
        raise WindowError(f"bad window: fc={fc}, nw={nw}")
    n = int(nw) * points_per_period
    return tstart + np.arange(n) * (nw / fc) / n


def resample(time, y, grid):
    """Linear interpolation of (time, y) onto grid; the data must cover every grid point."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise WindowError("fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise WindowError("time is not monotonic")
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise WindowError(f"grid [{grid[0]:.6g}, {grid[-1]:.6g}] s is not inside the "
                          f"data [{time[0]:.6g}, {time[-1]:.6g}] s")
    return np.interp(grid, time, np.asarray(y, dtype=float))


def dft_bin(x, k):
    """(1/N) sum x[n] exp(-j 2 pi k n / N) for one bin k (negative k allowed)."""
    x = np.asarray(x)
    n = np.arange(x.size)
    return np.dot(x, np.exp(-2j * np.pi * k * n / x.size)) / x.size


def real_amplitude(x, k):
    """Peak amplitude of the real tone on bin k (0 < k < N/2)."""
    if not 0 < k < len(x) / 2:
        raise ValueError(f"bin {k} is not a tone bin of a real signal of {len(x)} points")
    return 2.0 * abs(dft_bin(x, k))


def complex_amplitude(z, k):
    """Amplitude of the complex exponential on bin k (k signed) of a complex signal."""
    return abs(dft_bin(z, k))


def window_mean(time, y, t0, t1):
    """Exact mean over [t0, t1] of the piecewise-linear waveform through (time, y).

    Used for DC figures (offsets, supply power): the simulator's own points are integrated, so a
    current spike narrower than the grid pitch still counts in full.
    """
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t1 > t0:
        raise WindowError("empty window")
    if time[0] > t0 or time[-1] < t1:
        raise WindowError(f"window [{t0:.6g}, {t1:.6g}] s is not inside the data "
                          f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t1 - t0))
