"""In-band IIP3 of the whole circuit from two tones (bench iip3, a stretch row).

Inputs in $SIGNOFF_DIR: iip3.raw and iip3.par (fc, nw, tstart, tstop, k1, k2, pin_dbm). Two tones
of equal available power pin_dbm each sit at fc + k1 and fc + k2 bins (a bin is fc/nw); their
third-order products come out at the baseband bins 2 k1 - k2 and 2 k2 - k1. On each output X in
(I, Q), with amplitudes read on the uniform grid of measure.spectrum:

    IIP3 (lower product) = pin_dbm + 20 log10(|X[k1]| / |X[2 k1 - k2]|) / 2
    IIP3 (upper product) = pin_dbm + 20 log10(|X[k2]| / |X[2 k2 - k1]|) / 2

iip3_dbm is the lowest of the four; im3_dbc the highest product relative to its tone. The
formula holds while both tones are well below compression: the bench drives them 14 dB below the
stretch row's -6 dBm.
"""

import math
import os
import sys

from measure import runpar, spectrum
from measure.mixer import outputs, vector
from measure.rawfile import RawFileError, read_raw
from measure.runpar import MeasureError

PAR_KEYS = ("fc", "nw", "tstart", "tstop", "k1", "k2", "pin_dbm")
INT_KEYS = ("nw", "k1", "k2")


def read_par(path):
    par = runpar.read_par(path, PAR_KEYS, INT_KEYS)
    k1, k2, nw = par["k1"], par["k2"], par["nw"]
    if not (0 < 2 * k1 - k2 and k1 < k2 and 2 * k2 - k1 < nw // 2):
        raise MeasureError(f"{path}: bins k1 = {k1}, k2 = {k2} put a product outside 1..nw/2")
    if par["fc"] <= 0:
        raise MeasureError(f"{path}: fc must be positive")
    return par


def measure(run_dir):
    par = read_par(os.path.join(run_dir, "iip3.par"))
    try:
        data = read_raw(os.path.join(run_dir, "iip3.raw"))
    except OSError as exc:
        raise MeasureError(f"cannot read iip3.raw: {exc.strerror}") from None
    time = vector(data, "time")
    grid = spectrum.uniform_grid(par["fc"], par["tstart"], par["nw"])
    k1, k2 = par["k1"], par["k2"]
    results = []
    for wave in outputs(data).values():
        x = spectrum.resample(time, wave, grid)
        a = {k: spectrum.real_amplitude(x, k) for k in (k1, k2, 2 * k1 - k2, 2 * k2 - k1)}
        for tone, product in ((k1, 2 * k1 - k2), (k2, 2 * k2 - k1)):
            if a[tone] <= 0 or a[product] <= 0:
                raise MeasureError(f"no tone or no product on bins {tone}, {product}")
            results.append(20 * math.log10(a[tone] / a[product]))
    worst = min(results)
    return {"iip3_dbm": par["pin_dbm"] + worst / 2, "im3_dbc": -worst}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = measure(run_dir)
    except (MeasureError, RawFileError, spectrum.WindowError) as exc:
        print(f"iip3: error: {exc}", file=sys.stderr)
        return 1
    for key, value in fig.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
