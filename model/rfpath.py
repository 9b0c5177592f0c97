"""The RF path ahead of the core: source EMF to the plates' input v(SP) - v(SN).

The model's input at the plates is h_emf_s(f) x EMF, with h_emf_s the RF bench's complex transfer
from the differential EMF of the 100 ohm source to v(SP) - v(SN), the RFA loaded by the core. It is
read on the bench's log grid and interpolated against log f: log |h| and the unwrapped phase
linearly. Outside the grid the end values are held (the grid runs from 1 MHz to at least 40 GHz,
beyond the tracking pole's band). The noise PSD at SP - SN is interpolated likewise, linearly in
V^2/Hz against log f (so a band-limited test source with zeros stays finite), held beyond the ends.

Because the path is linear and time-invariant and every cell sees it, it scales the tone at n fc
by h_emf_s(n fc) for all cells alike: HRn moves by 20 log10 |h(fc)| / |h(n fc)| exactly, and the
RFA's roll-off at 3 fc and 5 fc against fc enters HR this way.

The design review, L5: the schematic reads HR about 41.2 dB at 100 MHz at every corner against
41.6 to 44.6 dB at 400 MHz. What the model shows: the charge-sharing core alone, with ideal
switches and a flat path, the cap values of the kit's cmim formula for the netlists' instances
(C_B 12 units plus the trim unit, +1.46 %; Cb 199.6 Cu) and the mixer's bins (4, 2, -1 of fc/96),
gives HR3 41.9 dB and HR5 41.4 dB at every fc (model.predict.band on those values; model figures,
no corner): the 100 MHz figure is the core's own limit (charge sharing and IIR droop at the
bins), which no corner moves, with a flat RF path there (3 fc = 300 MHz is far below the RFA's
roll-off). At 400 MHz the path's |h(3 fc)| / |h(fc)| and |h(5 fc)| / |h(fc)| below 0 dB (1.2 and
2 GHz against 400 MHz) add their dB to HR3 and HR5, and the amount follows the corner: that is the
first suspect for the 41.6 to 44.6 dB spread. `ratio_db` prints it from a corner's RF bench.
"""

import numpy as np


def _grid(p):
    f = np.asarray(p.freq_hz, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("freq_hz must be a rising positive grid")
    return np.log(f)


def h(p, f):
    """Complex h_emf_s at frequencies f (Hz, any shape, |f| used; negative f gives the conjugate)."""
    lf = _grid(p)
    hs = np.asarray(p.h_emf_s, dtype=complex)
    if hs.shape != lf.shape:
        raise ValueError("h_emf_s and freq_hz differ in length")
    if np.any(hs == 0):
        raise ValueError("h_emf_s has a zero: log magnitude undefined")
    f = np.asarray(f, dtype=float)
    x = np.log(np.maximum(np.abs(f), 1e-300))
    mag = np.exp(np.interp(x, lf, np.log(np.abs(hs))))
    ph = np.interp(x, lf, np.unwrap(np.angle(hs)))
    out = mag * np.exp(1j * ph)
    return np.where(f < 0, np.conj(out), out)


def psd(p, f):
    """noise_s_v2hz (one-sided, V^2/Hz) at frequencies f >= 0."""
    lf = _grid(p)
    s = np.asarray(p.noise_s_v2hz, dtype=float)
    if s.shape != lf.shape:
        raise ValueError("noise_s_v2hz and freq_hz differ in length")
    if np.any(s < 0):
        raise ValueError("noise_s_v2hz has a negative PSD")
    x = np.log(np.maximum(np.abs(np.asarray(f, dtype=float)), 1e-300))
    return np.interp(x, lf, s)


def ratio_db(p, fc, n):
    """20 log10 |h(n fc)| / |h(fc)|: what the RF path adds to HRn is minus this."""
    return 20 * np.log10(abs(h(p, n * fc)) / abs(h(p, fc)))
