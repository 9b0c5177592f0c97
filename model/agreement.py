"""The agreement bench: the model's HR3 and HR5 against a short whole-circuit transient (command
bench).

At the corner and carrier that signoff gives (SIGNOFF_FC), it
  1. runs benches/agreement.sp, the whole circuit (every block as transistors, the core side as
     signoff's netlist: extracted in a sign-off) on the mixer's tone plan: the wanted at fc + kw
     bins, the 3rd-harmonic tone at 3 fc + k3 bins and the 5th at 5 fc + k5 bins (the plan checked
     by measure.tones), and reads it with measure.mixer's code (agreement.raw, agreement.par),
     which also prints the window's drift figure (no row judges it here yet);
  2. runs the model's block benches at the same corner (model.blocks) and evaluates the model at the
     same three tones and bins (model.predict.figures);
and prints

    hr3_err_db = |HR3 model - HR3 transistors|   (the row: at most 3 dB at both band edges of every
                                                  corner)
    hr5_err_db = |HR5 model - HR5 transistors|   (printed beside it, no row)

with both sides' HR3, HR5 and gain (each the lower over I and Q, as the mixer defines them) and the
transistor run's drift figures. It reads no other bench's results. Any failed simulation or measure
exits non-zero with no figure printed.
"""

import math
import os
import sys

from measure import mixer
from measure.runpar import MeasureError
from model import spice

BENCH = "agreement.sp"
NAME = "agreement"                  # the run's files: agreement.raw, agreement.par


def transistors(env, fc):
    from model import blocks
    runner = blocks.Runner(env)
    text = spice.deck_text(BENCH, runner.header, runner.netlist, {"fc": fc})
    runner.run(NAME, text, outputs=(f"{NAME}.raw", f"{NAME}.par"))
    folder = runner.folder(NAME)
    fig, notes = mixer.measure(folder, fc, name=NAME)
    par = mixer.read_par(os.path.join(folder, f"{NAME}.par"))
    return fig, par, notes


def model_figures(env, fc, par):
    from model import blocks, predict
    p = blocks.measure(env)
    b = fc / par["nw"]
    return predict.figures(p, fc, par["kw"] * b, par["k3"] * b, par["k5"] * b)


def report(tran, mod):
    """The printed figures, in order, from the transistors' and the model's figures."""
    out = {
        "hr3_tran_db": tran["hr3_db"],
        "hr5_tran_db": tran["hr5_db"],
        "gain_tran_db": tran["gain_db"],
        "drift_i_mv": tran["drift_i_mv"],
        "drift_q_mv": tran["drift_q_mv"],
        "drift_frac": tran["drift_frac"],
        "hr3_model_db": mod["hr3_db"],
        "hr5_model_db": mod["hr5_db"],
        "gain_model_db": mod["gain_db"],
        "hr3_err_db": abs(mod["hr3_db"] - tran["hr3_db"]),
        "hr5_err_db": abs(mod["hr5_db"] - tran["hr5_db"]),
    }
    out = {k: float(v) for k, v in out.items()}
    bad = [k for k, v in out.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"not a finite number: {', '.join(bad)}")
    return out


def main():
    env = os.environ
    try:
        fc = float(env["SIGNOFF_FC"])
    except (KeyError, ValueError):
        print("agreement: error: SIGNOFF_FC is not set to a number (the row's `at` gives fc)",
              file=sys.stderr)
        return 2
    try:
        tran, par, notes = transistors(env, fc)
        figures = report(tran, model_figures(env, fc, par))
    except (RuntimeError, ValueError, KeyError, OSError) as exc:   # SpiceError, BlockError,
        # MeasureError, RawFileError and a figure missing from a measure's answer
        print(f"agreement: error: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"agreement: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
