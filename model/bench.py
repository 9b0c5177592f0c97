"""The model bench (command bench `model`): block benches and the model only, at one corner.

model.blocks runs the corner's block benches (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) and
returns the model's parameters; model.predict evaluates the model over the band, over a mismatch
population and for noise, in both levels of the mode pin EQ from the one set of parameters.
Printed figures, mode EQ high (equal shares: the mode every row is judged in; the rows nf_dsb and
hr_population_mean, and the model's figures over the band for the datasheet):

    nf_dsb_db       DSB noise figure at 400 MHz at the mixer's wanted offset (an estimate from .noise
                    and kT/C: ngspice has no periodic noise analysis)
    hr_pop_mean_db  lowest over 100 to 400 MHz of the population mean of min(HR3, HR5)
    hr_pop_min_db   lowest single draw over the population and the band
    hr3_model_db, hr5_model_db, gain_model_db, ir_model_db   lowest over 100 to 400 MHz at the
                    mixer's tone plan (nw = 64, wanted fc + 4, 3rd 3 fc + 2, 5th 5 fc - 1 bins)
    noise_<part>_nv    each noise contribution at one differential output, nV/sqrt(Hz)

and the same in mode EQ low (C_D out: the core of the first landings) under names with _eqlow:
nf_dsb_eqlow_db, hr_pop_mean_eqlow_db, hr_pop_min_eqlow_db, hr3_eqlow_db, hr5_eqlow_db,
hr_min_eqlow_db (the lower of the two), gain_eqlow_db, ir_eqlow_db, noise_<part>_eqlow_nv; besides
hr_min_model_db in mode EQ high. model.json in $SIGNOFF_DIR holds the curves of mode EQ high at
its top level (read by docs/datasheet.py) and mode EQ low's under "eq_low".
"""

import json
import math
import os
import sys

import numpy as np

from measure.runpar import MeasureError
from model import spice
from model.params import EQ_HIGH, EQ_LOW

BAND_HZ = [float(f) for f in np.linspace(100e6, 400e6, 13)]
POP_HZ = [100e6, 200e6, 300e6, 400e6]
POP_N = 200
POP_SEED = 1
NF_FC = 400e6


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value}")
    return value


def evaluate(p, mode, report):
    """Figures and the record of one mode: (figures keyed without the mode's suffix, record)."""
    from model import predict
    band = predict.band(p, BAND_HZ, mode=mode)
    report.append(f"mode EQ {mode}:")
    nz = predict.noise(p, NF_FC, out=report.append, mode=mode)
    pop = predict.population(p, POP_HZ, POP_N, POP_SEED, mode=mode)
    hr3_draws, hr5_draws = np.asarray(pop["hr3_db"]), np.asarray(pop["hr5_db"])
    at_top = POP_HZ.index(max(POP_HZ))
    hr_min_top = np.minimum(hr3_draws[:, at_top], hr5_draws[:, at_top])
    # contributions at one differential output: the source's own noise at fc +/- d (the NF's
    # reference), the RF amplifier's there, the noise folded from 8m +/- 1 (summed and tail), from
    # other harmonics, kT/C of both history nodes, and both output buffers
    parts = {"source": nz["source_fc_v2hz"],
             "rfa": nz["fold_fundamental_v2hz"] - nz["source_fc_v2hz"],
             "folded_8m1": nz["fold_images_8m1_v2hz"] + nz["fold_tail_v2hz"],
             "folded_other": nz["fold_other_v2hz"],
             "ktc": nz["ktc_v2hz"], "buffers": nz["buffers_v2hz"]}
    fig = {
        "nf_dsb": finite("nf_dsb_db", nz["nf_dsb_db"]),
        "hr_pop_mean": finite("hr_pop_mean_db", pop["hr_pop_mean_db"]),
        "hr_pop_min": finite("hr_pop_min_db", pop["hr_lowest_db"]),
        "hr3": finite("hr3", min(band["hr3_db"])),
        "hr5": finite("hr5", min(band["hr5_db"])),
        "hr_min": finite("hr_min", min(band["hr_min_db"])),
        "gain": finite("gain", min(band["gain_db"])),
        "ir": finite("ir", min(band["ir_db"])),
    }
    for part, v2hz in parts.items():
        fig[f"noise_{part}"] = finite(part, math.sqrt(v2hz) * 1e9)
    record = {
        "mode": mode,
        "band": {"fc_hz": BAND_HZ, **{k: [float(x) for x in band[k]]
                                       for k in ("hr3_db", "hr5_db", "gain_db", "ir_db")}},
        "population": {"n": POP_N, "seed": POP_SEED, "fc_hz": POP_HZ,
                       "hr3_mean_db": [float(x) for x in pop["hr3_mean_db"]],
                       "hr5_mean_db": [float(x) for x in pop["hr5_mean_db"]],
                       "hr_min_draws_400_db": [float(x) for x in hr_min_top]},
        "noise": {"fc_hz": NF_FC, "offset_hz": float(nz["offset_hz"]),
                  "contributions_v2hz": {k: float(v) for k, v in parts.items()},
                  "sum_c_node_f": nz["sum_c_node_f"],
                  "nf_dsb_db": fig["nf_dsb"]},
    }
    return fig, record


# printed names: mode EQ high keeps the names of the rows and of the first landings
HIGH_NAMES = {"nf_dsb": "nf_dsb_db", "hr_pop_mean": "hr_pop_mean_db", "hr_pop_min": "hr_pop_min_db",
              "hr3": "hr3_model_db", "hr5": "hr5_model_db", "hr_min": "hr_min_model_db",
              "gain": "gain_model_db", "ir": "ir_model_db"}


def printed_name(key, mode):
    if mode == EQ_HIGH:
        return HIGH_NAMES.get(key, f"{key}_nv")
    return f"{key}_eqlow_nv" if key.startswith("noise_") else f"{key}_eqlow_db"


def run(env):
    from model import blocks
    p = blocks.measure(env)
    # the noise reports go to their own file: the bench's output carries the figures alone
    report = []
    fig, record, modes = {}, None, {}
    for mode in (EQ_HIGH, EQ_LOW):
        f, rec = evaluate(p, mode, report)
        fig.update({printed_name(k, mode): v for k, v in f.items()})
        modes[mode] = rec
    with open(os.path.join(env["SIGNOFF_DIR"], "model_noise.txt"), "w") as fh:
        fh.write("\n".join(report) + "\n")
    record = dict(modes[EQ_HIGH])
    record["noise"] = dict(record["noise"])
    record.update({"corner": p.corner, "netlist": p.netlist, "figures": fig,
                   "eq_low": modes[EQ_LOW], "sources": dict(p.sources),
                   "buffers": {k: float(v) for k, v in p.buf_figures.items()},
                   "c_hist_f": {k: float(v) for k, v in p.c_hist.items()},
                   "share": {"tau_share_d_s": float(p.tau_share_s["D"]),
                             "tau_reset_s": float(p.tau_reset_s)}})
    return fig, record


def main():
    try:
        _, _, run_dir = spice.env_paths(os.environ)
        fig, record = run(os.environ)
    except (RuntimeError, MeasureError, ValueError, KeyError, OSError) as exc:   # SpiceError, BlockError
        print(f"model: error: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(run_dir, "model.json"), "w") as fh:
        json.dump(record, fh, indent=1)
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
