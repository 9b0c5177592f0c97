"""The parameter file that a bench writes beside its raw file, and the errors of a measure.

A bench's .control block echoes one line of key=value pairs separated by blanks, numbers as ngspice
prints them (e.g. `fc=4E+08 nw=96`). read_par returns them by lower-case key as floats (the keys
named integer as int, those named signed as int of either sign), and refuses a missing file, a
garbled token, a number that doesn't parse, a missing key, an integer key that is not a positive
whole number and a signed key that is not a non-zero whole number. post_main is the main of a
bench's post that prints a measure's figures as "name = number".
"""

import os
import sys


class MeasureError(ValueError):
    """An input is missing or garbled, or a measure found nothing."""


def read_par(path, required, integers=(), signed=()):
    try:
        with open(path) as fh:
            tokens = fh.read().split()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc.strerror}") from None
    par = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if not sep:
            raise MeasureError(f"{path}: garbled token {token!r}")
        try:
            par[key.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {key} is not a number: {value!r}") from None
    missing = [k for k in required if k not in par]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    for key in integers:
        if par[key] != round(par[key]) or par[key] < 1:
            raise MeasureError(f"{path}: {key} = {par[key]} is not a positive integer")
        par[key] = int(round(par[key]))
    for key in signed:
        if par[key] != round(par[key]) or par[key] == 0:
            raise MeasureError(f"{path}: {key} = {par[key]} is not a non-zero whole number")
        par[key] = int(round(par[key]))
    return par


def post_main(prog, measure, errors):
    """Run measure(SIGNOFF_DIR) -> (figures, notes) and print its notes and figures; a failure in
    `errors` prints its reason on stderr and returns 1 with no figure printed."""
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, notes = measure(run_dir)
    except errors as exc:
        print(f"{prog}: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
