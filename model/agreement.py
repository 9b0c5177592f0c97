"""The agreement bench: the model's HR3 against a short whole-circuit transient (command bench).

At the corner and carrier that signoff gives (SIGNOFF_FC), it
  1. runs benches/agreement.sp, the whole circuit (every block as transistors, the core side as
     signoff's netlist: extracted in a sign-off) with the wanted at fc + kw bins and the 3rd-harmonic
     tone at 3 fc + k3 bins, and reads HR3 with measure.hr3;
  2. runs the model's block benches at the same corner (model.blocks) and evaluates the model at the
     same two tones and bins (model.predict.figures);
and prints both and hr3_err_db = |model - transistors| (the row: at most 3 dB at both band edges of
every corner). It reads no other bench's results. Any failed simulation or measure exits non-zero.
"""

import os
import sys

from measure import hr3
from measure.runpar import MeasureError
from model import spice

BENCH = "agreement.sp"


def transistors(env, fc):
    from model import blocks
    runner = blocks.Runner(env)
    text = spice.deck_text(BENCH, runner.header, runner.netlist, {"fc": fc})
    runner.run("agreement", text, outputs=("agreement.raw", "agreement.par"))
    folder = runner.folder("agreement")
    fig = hr3.measure(folder, fc)
    par = hr3.read_par(os.path.join(folder, "agreement.par"))
    return fig, par


def model_hr3(env, fc, par):
    from model import blocks, predict
    p = blocks.measure(env)
    b = fc / par["nw"]
    # the 5th-harmonic tone is not applied; the model's figures need one, and its HR5 is not used
    fig = predict.figures(p, fc, par["kw"] * b, par["k3"] * b, -b)
    return fig


def main():
    env = os.environ
    try:
        fc = float(env["SIGNOFF_FC"])
    except (KeyError, ValueError):
        print("agreement: error: SIGNOFF_FC is not set to a number (the row's `at` gives fc)",
              file=sys.stderr)
        return 2
    try:
        tran, par = transistors(env, fc)
        mod = model_hr3(env, fc, par)
    except (RuntimeError, MeasureError, ValueError, OSError) as exc:   # SpiceError, BlockError too
        print(f"agreement: error: {exc}", file=sys.stderr)
        return 1
    err = abs(mod["hr3_db"] - tran["hr3_db"])
    print(f"hr3_tran_db = {tran['hr3_db']:.6g}")
    print(f"hr3_tran_i_db = {tran['hr3_i_db']:.6g}")
    print(f"hr3_tran_q_db = {tran['hr3_q_db']:.6g}")
    print(f"gain_tran_db = {tran['gain_db']:.6g}")
    print(f"hr3_model_db = {mod['hr3_db']:.6g}")
    print(f"gain_model_db = {mod['gain_db']:.6g}")
    print(f"hr3_err_db = {err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
