"""The mixer bench's post: the transistors' figures and the model's agreement on the same run
(the architecture, Benches, mixer; the design review, N6).

In the mixer's run folder $SIGNOFF_DIR (mixer.raw, mixer.par, run.sp, cells.spice) it
  1. reads the whole-circuit transient with measure.mixer and keeps every figure that it prints,
     under the same names and in the same format (the rows read them);
  2. in a nominal run only, runs the model's block benches at the run's own corner (model.blocks,
     about 1 CPU minute) and evaluates the model at the run's carrier, tones and bins (fc, nw, kw,
     k3, k5 of mixer.par) in the run's mode (eq of mixer.par: high unless the run set eq = 0),
     with model.predict.figures;
and prints, after measure.mixer's figures,

    hr3_model_db, hr5_model_db, gain_model_db   the model's (each the lower over I and Q)
    model_hr3_err_db = |HR3 model - HR3 transistors|   (the row model_agreement: at most 3 dB at
                                                        both band edges of every corner)
    model_hr5_err_db = |HR5 model - HR5 transistors|   (printed beside it, no row)

A mismatch sample (SIGNOFF_SEED a whole number from 1) prints measure.mixer's figures alone: no
row reads the model there, and the model's block benches would run at the sample's mismatch
draw, which the model does not describe. A nominal run has SIGNOFF_SEED set and empty. signoff
sets it so for a deck bench's post (seen on a toy configuration of one cell: empty in the nominal
runs, 1, 2, 3 in the samples, whose run.sp takes the kit's *_mismatch library sections); a post
that finds it missing or anything else cannot tell the two apart and fails, and so does one whose
run.sp disagrees with it.

The corner's header. A deck bench's post gets $SIGNOFF_HEADER, but signoff writes that file only
for a command bench; the deck's own run.sp starts with the same lines (the title comment, the
kit's .lib sections, the bond-pad include, .option, .temp and .param vdd), then the `at`
parameters and `.include cells.spice`. When $SIGNOFF_HEADER is not a file, the post writes those
lines, the `at` parameters left out, to model/header.spice in the run folder and gives it to the
block benches; the header must name the run's process, temperature and supply, or the post
fails.

Any missing or garbled input, a failed block bench or a model figure that is not a finite number
exits non-zero with no figure printed: the run is void then. The model step's CPU time goes to
stderr (the run's post.log).
"""

import math
import os
import re
import resource
import sys
import time

from measure import mixer, spectrum
from measure.rawfile import RawFileError
from measure.runpar import MeasureError
from model.params import EQ_HIGH, EQ_LOW

PROG = "agreement"
NOMINAL, SAMPLE = "nominal", "sample"


class PostError(RuntimeError):
    """The post cannot tell what the run is, or its inputs disagree."""


def run_kind(env):
    """NOMINAL or SAMPLE from SIGNOFF_SEED: empty in a nominal run, a whole number from 1 in a
    mismatch sample. Missing or anything else raises PostError."""
    if "SIGNOFF_SEED" not in env:
        raise PostError("SIGNOFF_SEED is not set: cannot tell a nominal run from a mismatch sample")
    seed = env["SIGNOFF_SEED"].strip()
    if seed == "":
        return NOMINAL
    if re.fullmatch(r"[0-9]+", seed) and int(seed) >= 1:
        return SAMPLE
    raise PostError(f"SIGNOFF_SEED = {seed!r} is neither empty (nominal) nor a sample's number")


def mode_of(par, env):
    """The run's mode EQ from mixer.par's eq (1 high, 0 low), checked against SIGNOFF_EQ when the
    run sets it."""
    if "eq" not in par:
        raise PostError("mixer.par has no eq: the run's mode is not recorded")
    if par["eq"] not in (0.0, 1.0):
        raise PostError(f"mixer.par: eq = {par['eq']:g}, neither 1 (high) nor 0 (low)")
    if "SIGNOFF_EQ" in env:
        try:
            asked = float(env["SIGNOFF_EQ"])
        except ValueError:
            raise PostError(f"SIGNOFF_EQ = {env['SIGNOFF_EQ']!r} is not a number") from None
        if asked != par["eq"]:
            raise PostError(f"the run set eq = {asked:g}, mixer.par has eq = {par['eq']:g}")
    return EQ_HIGH if par["eq"] == 1.0 else EQ_LOW


def header_lines(run_sp):
    """The corner's lines at the head of a signoff run deck: everything before its first
    `.include cells.spice`, less the .param lines other than vdd (the run's `at` parameters)."""
    try:
        with open(run_sp) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise PostError(f"cannot read {run_sp}: {exc.strerror}") from None
    out = []
    for line in lines:
        if re.fullmatch(r"\.include\s+(\S*/)?cells\.spice\s*", line.strip(), flags=re.I):
            break
        param = re.match(r"\.param\s+(\w+)\s*=", line.strip(), flags=re.I)
        if param and param.group(1).lower() != "vdd":
            continue
        out.append(line)
    else:
        raise PostError(f"{run_sp}: no `.include cells.spice` line ends the corner's header")
    return out


def check_header(lines, env, kind):
    """The header names the run's process (the MOS section), temperature and supply, and takes the
    kit's mismatch sections exactly when the run is a sample."""
    text = "\n".join(lines)
    mos = re.findall(r"^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", text, flags=re.M | re.I)
    temp = re.findall(r"^\.temp\s+(\S+)", text, flags=re.M | re.I)
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, flags=re.M | re.I)
    if len(mos) != 1 or len(temp) != 1 or len(vdd) != 1:
        raise PostError("the run deck's header has not one MOS section, .temp and .param vdd each")
    process = env.get("SIGNOFF_PROCESS", "")
    section = mos[0].lower()
    if not re.fullmatch(rf"mos_{re.escape(process.lower())}(_mismatch)?", section) or not process:
        raise PostError(f"the run deck takes {mos[0]}, the run's process is {process!r}")
    try:
        same = (float(temp[0]) == float(env["SIGNOFF_TEMP"]) and
                float(vdd[0]) == float(env["SIGNOFF_VDD"]))
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers, and the header's") from None
    if not same:
        raise PostError(f"the run deck has .temp {temp[0]} and vdd {vdd[0]}, the run "
                        f"{env['SIGNOFF_TEMP']} and {env['SIGNOFF_VDD']}")
    mismatch = [ln for ln in lines if ln.lower().startswith(".lib") and "_mismatch" in ln.lower()]
    if bool(mismatch) != (kind == SAMPLE):
        raise PostError(f"SIGNOFF_SEED says a {kind} run, the run deck takes "
                        f"{'the' if mismatch else 'no'} mismatch sections")


def corner_header(run_dir, env, kind):
    """The path of the corner's header for the block benches (see the module's text)."""
    lines = header_lines(os.path.join(run_dir, "run.sp"))
    check_header(lines, env, kind)
    given = env.get("SIGNOFF_HEADER", "")
    if given and os.path.isfile(given):
        return given
    folder = os.path.join(run_dir, "model")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def model_step(env, par, mode):
    """The model's figures at the run's corner, carrier, tones, bins and mode; (figures, note)."""
    from model import blocks, predict
    cpu0 = resource.getrusage(resource.RUSAGE_SELF)
    wall0 = time.monotonic()
    p = blocks.measure(env)
    b = par["fc"] / par["nw"]
    fig = predict.figures(p, par["fc"], par["kw"] * b, par["k3"] * b, par["k5"] * b, mode=mode)
    cpu1 = resource.getrusage(resource.RUSAGE_SELF)
    own = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    note = (f"model step at {env.get('SIGNOFF_CORNER', '?')}, mode EQ {mode}: "
            f"{p.cpu_s + own:.1f} CPU s ({p.cpu_s:.1f} in the block benches' ngspice), "
            f"{time.monotonic() - wall0:.0f} s wall")
    return fig, note


def report(tran, mod):
    """The model's printed figures, in order, from the transistors' and the model's figures."""
    out = {
        "hr3_model_db": mod["hr3_db"],
        "hr5_model_db": mod["hr5_db"],
        "gain_model_db": mod["gain_db"],
        "model_hr3_err_db": abs(mod["hr3_db"] - tran["hr3_db"]),
        "model_hr5_err_db": abs(mod["hr5_db"] - tran["hr5_db"]),
    }
    out = {k: float(v) for k, v in out.items()}
    bad = [k for k, v in out.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"not a finite number: {', '.join(bad)}")
    return out


def post(env, step=model_step):
    """(lines, notes) of one run; `step(env, par, mode)` gives the model's (figures, note)."""
    run_dir = env.get("SIGNOFF_DIR")
    if not run_dir:
        raise PostError("SIGNOFF_DIR is not set")
    kind = run_kind(env)
    fc_env = env.get("SIGNOFF_FC")
    tran, notes = mixer.measure(run_dir, float(fc_env) if fc_env else None)
    lines = mixer.figure_lines(tran)
    if kind == SAMPLE:
        corner_header(run_dir, env, kind)        # the deck must agree that this is a sample
        notes.append("a mismatch sample: the model is left out (no row reads it)")
        return lines, notes
    par = mixer.read_par(os.path.join(run_dir, "mixer.par"))
    mode = mode_of(par, env)
    header = corner_header(run_dir, env, kind)
    mod, note = step(dict(env, SIGNOFF_HEADER=header), par, mode)
    notes.append(note)
    lines += [f"{k} = {v:.6g}" for k, v in report(tran, mod).items()]
    return lines, notes


def main(env=None, step=model_step):
    env = dict(os.environ) if env is None else env
    try:
        lines, notes = post(env, step)
    except (RuntimeError, ValueError, KeyError, OSError, RawFileError,
            spectrum.WindowError) as exc:
        # PostError, MeasureError, BlockError, SpiceError and a figure missing from an answer
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{PROG}: {note}", file=sys.stderr)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
