"""PNG of a mixer run's output spectrum: I and Q differential outputs, baseband bins.

Reads mixer.raw and mixer.par of a run folder (or the raw file's folder), resamples the window as
measure.mixer does, and plots the amplitude of every bin from 0 to NBINS carrier-offset bins in dB
relative to the wanted tone on I, marking the wanted bin and the 3rd- and 5th-harmonic residue
bins. The figures themselves come from measure.mixer; this only draws them.
"""

import argparse
import os
import sys

import numpy as np

from measure import spectrum
from measure.mixer import MeasureError, outputs, read_par, vector
from measure.rawfile import RawFileError, read_raw

NBINS = 16


def bin_amplitudes(run_dir):
    par = read_par(os.path.join(run_dir, "mixer.par"))
    data = read_raw(os.path.join(run_dir, "mixer.raw"))
    time = vector(data, "time")
    grid = spectrum.uniform_grid(par["fc"], par["tstart"], par["nw"])
    out = {}
    for name, wave in outputs(data).items():
        x = spectrum.resample(time, wave, grid)
        out[name] = np.array([spectrum.real_amplitude(x, k) for k in range(1, NBINS + 1)])
    return par, out


def plot(run_dir, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    par, amps = bin_amplitudes(run_dir)
    ref = amps["I"][par["kw"] - 1]
    bins = np.arange(1, NBINS + 1)
    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for name, style in (("I", "o-"), ("Q", "s--")):
        ax.plot(bins, 20 * np.log10(amps[name] / ref), style, ms=3, lw=1, label=name)
    for label, k in marker_bins(par).items():
        ax.axvline(k, color="grey", lw=0.5)
        ax.text(k, 3, label, rotation=90, fontsize=7, va="bottom", ha="right")
    ax.set_xlabel(f"baseband bin (fc/{par['nw']} = {par['fc'] / par['nw'] / 1e6:.3g} MHz)")
    ax.set_ylabel("dB re wanted on I")
    ax.set_ylim(-90, 20)
    ax.set_title(f"output spectrum, fc = {par['fc'] / 1e6:.0f} MHz", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    return png


def marker_bins(par):
    """Output bins of the wanted and the two residues: a tone at 3 fc + k3 or 5 fc + k5 bins (k
    signed) leaves its residue on bin |k| of the real outputs, as measure.mixer reads it."""
    return {"wanted": par["kw"], "3rd residue": abs(par["k3"]), "5th residue": abs(par["k5"])}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a run folder, or the mixer.raw in it")
    ap.add_argument("--out", required=True, help="the PNG to write")
    args = ap.parse_args(argv)
    run_dir = os.path.dirname(args.run) if args.run.endswith(".raw") else args.run
    try:
        print(plot(run_dir, args.out))
    except (MeasureError, RawFileError, spectrum.WindowError) as exc:
        print(f"plot_spectrum: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
