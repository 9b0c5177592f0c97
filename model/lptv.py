"""Exact periodic steady state of the charge-sharing core with ideal switches (an LPTV system).

Time is in carrier periods (fc = 1, T = 1). Per side, cell k samples the RF node at the falling edge
of Lk, time k/8, and shares with the history capacitor Cb of its target node during
L((k+4) mod 8), half a period later. On a differential output (I = I+ - I-, Q likewise) the two
sides add, so one history node driven by the differential RF voltage v(t) describes it. In slot
m = 0..7 of period n the node shares with cell k_m = (m + 4) mod 8, whose capacitor C_m (C_B or C_S,
from the weight table) still holds its sample of half a period earlier; the share is complete
(charge conservation between C_m and Cb):

    h[n, m] = (1 - a_m) h[n, m-1] + a_m s_m v(n + m/8 - 1/2),     a_m = C_m / (C_m + Cb)

with s_m the polarity from the table, and h[n, -1] = h[n-1, 7]. The node is read continuously: h[n, m]
holds from n + m/8 to n + (m+1)/8 (a piecewise-constant waveform).

For v(t) = exp(j 2 pi f t) the steady state is h[n, m] = H_m z^n, z = exp(j 2 pi f):

    H_m = (1 - a_m) H_{m-1} + a_m s_m exp(j 2 pi f (m/8 - 1/2)),   H_{-1} = H_7 / z

which is linear in H_7: H_m = alpha_m H_7 + beta_m, so H_7 = beta_7 / (1 - alpha_7). The output holds
every frequency f - n; its component at f - n (the baseband image of harmonic n) is

    c_n = sum_m H_m integral_{m/8}^{(m+1)/8} exp(-j 2 pi (f - n) tau) d tau

and a real input cos(2 pi f t) gives Re(c_n exp(j 2 pi (f - n) t)) there: amplitude |c_n|. On
Z = I - jQ the +d bin is (c_I - j c_Q)/2 and the -d bin (conj c_I - j conj c_Q)/2.

Equal shares (the architecture, Beyond the specification): with a share capacitor of D units per
cell, reset to zero and shared together with C_S, a slot of C_S moves C_S + D units onto the node
but brings the sample of C_S alone:

    h[n, m] = (1 - a_m) h[n, m-1] + b_m s_m v(n + m/8 - 1/2),
    a_m = (C_m + D_m) / (C_m + D_m + Cb),   b_m = C_m / (C_m + D_m + Cb)

(D_m = D for a C_S slot, 0 for C_B). With D = 12 - 5 every a_m is the same: a time-invariant IIR
after the 12:5 weighting. `d_units` gives D; 0 is the core of the first landings.

Run `python3 -m model.lptv` for the table of HR3, HR5, gain and image rejection against Cb/Cu and a
fractional trim t of C_B (C_B = 12 (1 + t) Cu).
"""

import numpy as np

from model import weights as wt

NSLOTS = wt.NCELLS


def slot_cells():
    """Cell k_m that shares in slot m (on phase L_m)."""
    return [(m + NSLOTS // 2) % NSLOTS for m in range(NSLOTS)]


def share_coefficients(output, cb_over_cu, trim=0.0, d_units=0.0, b_units=None):
    """(a_m, s_m) of slots m = 0..7 on the differential output 'I' or 'Q'; with d_units (or
    b_units, C_B's units before the trim, not 12) also b_m: (a_m, s_m, b_m)."""
    size = {"B": (wt.B_UNITS if b_units is None else b_units) * (1.0 + trim),
            "S": float(wt.S_UNITS)}
    a, s, b = np.zeros(NSLOTS), np.zeros(NSLOTS), np.zeros(NSLOTS)
    for m, k in enumerate(slot_cells()):
        cap, pol = wt.cap_to(output, k)
        d = d_units if cap == "S" else 0.0
        a[m] = (size[cap] + d) / (size[cap] + d + cb_over_cu)
        b[m] = size[cap] / (size[cap] + d + cb_over_cu)
        s[m] = pol
    if d_units == 0 and b_units is None:
        return a, s
    return a, s, b


def slot_levels(f, a, s, b=None):
    """H_0..H_7 of the steady state for v(t) = exp(j 2 pi f t), f in units of fc; b, the drive
    coefficients, default to a (no share capacitor)."""
    b = a if b is None else b
    z = np.exp(2j * np.pi * f)
    alpha, beta = 1.0 / z, 0.0j                  # H_{-1} = H_7 / z
    levels = []
    for m in range(NSLOTS):
        drive = b[m] * s[m] * np.exp(2j * np.pi * f * (m / NSLOTS - 0.5))
        alpha, beta = (1 - a[m]) * alpha, (1 - a[m]) * beta + drive
        levels.append((alpha, beta))
    h7 = levels[-1][1] / (1 - levels[-1][0])
    return np.array([al * h7 + be for al, be in levels])


def baseband(output, f, n, cb_over_cu, trim=0.0, d_units=0.0, b_units=None):
    """c_n: complex amplitude at f - n of the output for a unit input cos(2 pi f t)."""
    a, s, b = share_coefficients(output, cb_over_cu, trim, d_units, b_units if b_units is not None
                                 else wt.B_UNITS)
    h = slot_levels(f, a, s, b)
    delta = f - n
    edges = np.arange(NSLOTS + 1) / NSLOTS
    if abs(delta) < 1e-15:
        hold = np.diff(edges)
    else:
        e = np.exp(-2j * np.pi * delta * edges)
        hold = (e[:-1] - e[1:]) / (2j * np.pi * delta)
    return np.sum(h * hold)


def figures(cb_over_cu, trim=0.0, dw=3 / 96, d3=1 / 96, d5=2 / 96, d_units=0.0, b_units=None):
    """HR3, HR5 (lower over I and Q), core gain (RF node to output, lower over I and Q) and image
    rejection, for the wanted at fc + dw, the 3rd at 3 fc + d3, the 5th at 5 fc + d5 (units of fc);
    d_units: the share capacitor (0: none); b_units: C_B's units (12)."""
    kw = dict(d_units=d_units, b_units=b_units)
    c = {x: {1: baseband(x, 1 + dw, 1, cb_over_cu, trim, **kw),
             3: baseband(x, 3 + d3, 3, cb_over_cu, trim, **kw),
             5: baseband(x, 5 + d5, 5, cb_over_cu, trim, **kw)} for x in ("I", "Q")}

    def db(x):
        return 20 * np.log10(x)

    hr3 = min(db(abs(c[x][1]) / abs(c[x][3])) for x in ("I", "Q"))
    hr5 = min(db(abs(c[x][1]) / abs(c[x][5])) for x in ("I", "Q"))
    gain = min(db(abs(c[x][1])) for x in ("I", "Q"))
    sign = wt.sideband_sign()
    ci, cq = c["I"][1], c["Q"][1]
    z_up = abs(ci - 1j * cq)
    z_dn = abs(np.conj(ci) - 1j * np.conj(cq))
    # The ideal core's Q node is its I node a quarter period later, so the image is zero to
    # rounding: an image below 1e-12 of the wanted reads as infinite rejection.
    ir = sign * (db(z_up / z_dn) if z_dn > 1e-12 * z_up else np.inf)
    return {"hr3_db": hr3, "hr5_db": hr5, "hr_min_db": min(hr3, hr5), "gain_db": gain,
            "ir_db": ir}


def iir_corner(cb_over_cu, trim=0.0):
    """IIR corner in units of fc: (sum of a over a period) / (2 pi)."""
    a, _ = share_coefficients("I", cb_over_cu, trim)
    return np.sum(a) / (2 * np.pi)


def best_trim(cb_over_cu, dw=3 / 96, d3=1 / 96, d5=2 / 96, lo=-0.02, hi=0.10, steps=241):
    """Trim (on a grid of steps points in [lo, hi]) that maximises the lower of HR3 and HR5."""
    trims = np.linspace(lo, hi, steps)
    hr = [figures(cb_over_cu, t, dw, d3, d5)["hr_min_db"] for t in trims]
    j = int(np.argmax(hr))
    return trims[j], hr[j]


def main():
    nw, kw, k3, k5 = 96, 3, 1, 2
    bins = dict(dw=kw / nw, d3=k3 / nw, d5=k5 / nw)
    near_dc = dict(dw=1e-6, d3=1e-6, d5=1e-6)
    print(f"LPTV core, ideal switches; bins of fc/{nw}: wanted {kw}, 3rd {k3}, 5th {k5}")
    print("Cb/Cu  trim   HR3    HR5    gain   IR     | at d -> 0: HR3   HR5   | corner/fc "
          "kw/corner")
    for r in (100, 200, 300, 400, 500):
        for t in (0.0, 0.01, 0.02, 0.03):
            f = figures(r, t, **bins)
            g = figures(r, t, **near_dc)
            corner = iir_corner(r, t)
            print(f"{r:5d} {100 * t:+4.0f}%  {f['hr3_db']:5.1f}  {f['hr5_db']:5.1f}  "
                  f"{f['gain_db']:5.2f}  {f['ir_db']:5.1f}  |          {g['hr3_db']:5.1f} "
                  f"{g['hr5_db']:5.1f}  | {corner:.4f}    {bins['dw'] / corner:.2f}")
    print("best trim (lower of HR3 and HR5, at the bins; at d -> 0):")
    for r in (100, 200, 300, 400, 500):
        tb, hb = best_trim(r, **bins)
        t0, h0 = best_trim(r, **near_dc)
        print(f"{r:5d}  {100 * tb:+5.2f}% -> {hb:5.1f} dB   {100 * t0:+5.2f}% -> {h0:5.1f} dB")


if __name__ == "__main__":
    main()
