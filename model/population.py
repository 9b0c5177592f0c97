"""Mismatch populations: HR3 and HR5 of fixed-seed draws over the band.

Each draw (numpy's default_rng(seed), so a seed gives the same population every time) perturbs:
- every cap_cmim instance of the plates and the history nodes: dC = C sigma N(0, 1) with
  sigma = 1 % / sqrt(area in um^2) (the kit's cmim mismatch, per instance; a 3.2 x 3.2 um unit
  draws 0.31 %), C from Params.cmim_f at the corner where given, else 1.5 fF/um^2 x area +
  40 aF/um x perimeter (typical); the instances and their sizes are
  read from the core side's and the history caps' netlists (spice/apus_core_side.spice,
  spice/apus_hist.spice), so a 12-unit C_B with its trim unit draws 13 instances, and C_D (7 units
  and its trim, net D of the cell) 8, which breaks the equal shares at random;
- the sampling instant of each of the 8 phase lines: skew_sigma_s N(0, 1), shared by both sides;
- each plate's injection: inj_gain[c] (1 + INJ_GAIN_REL_SIGMA N) and inj_offset_v[c]
  (1 + INJ_OFFSET_REL_SIGMA N). The stated sigma, 10 % of the nominal per plate, stands for the
  switches' threshold and size mismatch until a mismatch run of the core measures it.
Every draw is evaluated at the mixer's tone plan (bins of fc/nw: wanted kw, 3rd k3, 5th k5).
"""

import re
from pathlib import Path

import numpy as np

from model import sharing

SPICE = Path(__file__).resolve().parents[1] / "spice"
CMIM_AREA = 1.5e-15        # F/um^2 (the kit's cap_cmim)
CMIM_PERIM = 0.04e-15      # F/um
CMIM_SIGMA_UM = 0.01       # relative sigma x sqrt(area in um^2)
INJ_GAIN_REL_SIGMA = 0.10
INJ_OFFSET_REL_SIGMA = 0.10

_CMIM = re.compile(r"^X\S+\s+(\S+)\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)


def _subckt_caps(path, name):
    """(node, w, l) of each cap_cmim line of subcircuit name in a netlist."""
    text = Path(path).read_text().splitlines()
    caps, inside = [], False
    for line in text:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == name
        elif low.startswith(".ends"):
            inside = False
        elif inside:
            m = _CMIM.match(line.strip())
            if m:
                caps.append((m.group(1), float(m.group(2)), float(m.group(3))))
    if not caps:
        raise ValueError(f"no cap_cmim found in {name} of {path}")
    return caps


def cmim_instances(spice_dir=SPICE):
    """{'B': [(w, l), ...], 'S': [...], 'hist': (w, l)} from the netlists."""
    cell = _subckt_caps(Path(spice_dir) / "apus_core_side.spice", "apus_core_cell")
    units = {"B": [(w, l) for node, w, l in cell if node.upper() == "B"],
             "S": [(w, l) for node, w, l in cell if node.upper() == "C"],
             "D": [(w, l) for node, w, l in cell if node.upper() == "D"]}
    hist = _subckt_caps(Path(spice_dir) / "apus_hist.spice", "apus_hist")
    if not units["B"] or not units["S"] or len({(w, l) for _, w, l in hist}) != 1:
        raise ValueError("unexpected cap_cmim instances in the core cell or the history caps")
    units["hist"] = (hist[0][1], hist[0][2])
    return units


def cmim_sigma_f(w, l, sigma_um=CMIM_SIGMA_UM, cmim_f=None):
    """Sigma (F) of one cap_cmim instance of w x l um: its value from cmim_f ((w, l) -> F at the
    corner, Params' optional field) when it holds that size, else the kit's typical formula."""
    c = CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)
    for (wk, lk), v in (cmim_f or {}).items():
        if abs(wk - w) < 1e-6 and abs(lk - l) < 1e-6:
            if not (np.isfinite(v) and v > 0):
                raise ValueError(f"cmim_f of {w} x {l} um is not a positive capacitance")
            c = v
    return c * sigma_um / np.sqrt(w * l)


def draws(p, n, seed, units=None, cap_sigma_um=CMIM_SIGMA_UM, inj_gain_rel=INJ_GAIN_REL_SIGMA,
          inj_offset_rel=INJ_OFFSET_REL_SIGMA):
    """n draws (dicts for sharing.plates) from one fixed seed."""
    units = units or cmim_instances()
    rng = np.random.default_rng(seed)
    cmim_f = getattr(p, "cmim_f", None)
    sig = {cap: np.array([cmim_sigma_f(w, l, cap_sigma_um, cmim_f) for w, l in units[cap]])
           for cap in units if cap != "hist"}
    if any(key[2] not in sig or not sig[key[2]].size for key in p.c_plate):
        raise ValueError("a plate kind of Params.c_plate has no cap_cmim instances in the netlist")
    sig_h = cmim_sigma_f(*units["hist"], cap_sigma_um, cmim_f)
    keys = sorted(p.c_plate)
    # a plate of zero capacitance (no C_D: a core without share capacitors) draws nothing
    per_plate = [sig[key[2]] if p.c_plate[key] > 0 else np.zeros(sig[key[2]].size) for key in keys]
    split = np.cumsum([s.size for s in per_plate])[:-1]
    flat = np.concatenate(per_plate)
    hists = sorted(p.c_hist)
    out = []
    for _ in range(n):
        dc = np.split(flat * rng.standard_normal(flat.size), split)
        c_plate = {key: p.c_plate[key] + float(np.sum(d)) for key, d in zip(keys, dc)}
        c_hist = dict(zip(hists, [p.c_hist[x] + sig_h * z
                                  for x, z in zip(hists, rng.standard_normal(len(hists)))]))
        skew_s = p.skew_sigma_s * rng.standard_normal(8)
        zg, zo = rng.standard_normal((2, len(keys)))
        inj_gain = {key: p.inj_gain[key[2]] * (1 + inj_gain_rel * z)
                    for key, z in zip(keys, zg) if key[2] in p.inj_gain}
        inj_off = {key: p.inj_offset_v[key[2]] * (1 + inj_offset_rel * z)
                   for key, z in zip(keys, zo) if key[2] in p.inj_offset_v}
        out.append({"c_plate": c_plate, "c_hist": c_hist, "skew_s": skew_s,
                    "inj_gain": inj_gain, "inj_offset_v": inj_off})
    return out


def population(p, fcs, n, seed, nw=64, kw=4, k3=2, k5=-1, units=None, mode="high", **sigmas):
    """HR3, HR5 of n draws at each fc in mode EQ `mode`; sigmas (draws' keywords) override the
    stated sigmas."""
    from model.predict import figures_at          # predict imports this module
    if n < 1:
        raise ValueError("a population needs at least one draw")
    fcs = [float(fc) for fc in fcs]
    hr3 = np.zeros((n, len(fcs)))
    hr5 = np.zeros((n, len(fcs)))
    for i, dr in enumerate(draws(p, n, seed, units, **sigmas)):
        for j, fc in enumerate(fcs):
            f = figures_at(p, sharing.plates(p, fc, dr, mode=mode), fc, kw * fc / nw,
                           k3 * fc / nw, k5 * fc / nw)
            hr3[i, j], hr5[i, j] = f["hr3_db"], f["hr5_db"]
    hr_min = np.minimum(hr3, hr5)
    mean_min = hr_min.mean(axis=0)
    return {"fc_hz": fcs, "n": n, "seed": seed, "hr3_db": hr3.tolist(), "hr5_db": hr5.tolist(),
            "hr3_mean_db": hr3.mean(axis=0).tolist(), "hr5_mean_db": hr5.mean(axis=0).tolist(),
            "hr_min_mean_db": mean_min.tolist(), "hr_lowest_db": float(hr_min.min()),
            "hr_lowest_per_fc_db": hr_min.min(axis=0).tolist(),
            "hr_pop_mean_db": float(mean_min.min())}
