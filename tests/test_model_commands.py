"""The model's command benches and the mixer bench's post refuse to run without their inputs, and
print no figure then; the post (model.agreement) prints measure.mixer's figures and then, in a
nominal run only, the model's agreement; model.spice builds decks with the corner's files and
exactly one setting of each parameter."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import mixer
from measure.synthetic import make_run, tones
from model import agreement, spice
from model.blocks import BlockError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FC, NW = 4e8, 96
T0 = 24 / FC
A = 0.05
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def run(module, **env):
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=dict(base, **env),
                          capture_output=True, text=True)


def db_down(x):
    return 10 ** (-x / 20)


def run_deck(process="tt", temp=27, vdd=1.2, mismatch=False):
    """The head of a signoff run deck (run.sp) as signoff writes it, then the deck."""
    sfx = "_mismatch" if mismatch else ""
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"),
                ("CAP", "cap_typ"), ("HBT", "hbt_typ")]
    lines = [f"* run at {process}, {vdd} V, {temp} C"]
    lines += [f".lib {KIT}/corner{lib}.lib {sec}{sfx}" for lib, sec in sections]
    lines += [f".lib {KIT}/cornerDIO.lib dio_{process}", f".include {KIT}/sg13g2_bondpad.lib",
              ".option seed=1 method=gear reltol=1e-3", f".temp {temp}", f".param vdd={vdd}",
              ".param fc=400000000.0", ".param eq=0", ".include cells.spice", ".param fc=400e6",
              ".end"]
    return "\n".join(lines) + "\n"


def mixer_run(path, eq=1, seed="", deck=None, **env_extra):
    """A mixer run folder from synthetic waveforms of known HR (HR3 41 / 43 dB on I / Q, HR5 44 /
    39 dB: the transistors' HR3 41 and HR5 39 dB) and the post's environment."""
    i = tones(T0, FC, NW, (A, 4, 0.1), (A * db_down(41.0), 2, 0.5), (A * db_down(44.0), 1, 0.2))
    q = tones(T0, FC, NW, (A, 4, 0.1 + np.pi / 2), (A * db_down(43.0), 2, 0.9),
              (A * db_down(39.0), 1, 1.2))
    make_run(path, i, q, kw=4, k3=2, k5=-1)
    par = path / "mixer.par"
    if eq is not None:
        par.write_text(par.read_text().strip() + f" eq={eq}\n")
    (path / "run.sp").write_text(deck if deck is not None else run_deck(mismatch=seed != ""))
    (path / "cells.spice").write_text("* cells\n")
    env = {"SIGNOFF_DIR": str(path), "SIGNOFF_FC": "400000000.0", "SIGNOFF_SEED": seed,
           "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
           "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(path / "header.spice"),
           "SIGNOFF_NETLIST": str(path / "cells.spice")}
    env.update(env_extra)
    return env


class Step:
    """The model step replaced by a known answer; records what it was given."""

    def __init__(self, fig=None, exc=None):
        self.fig = fig or {"hr3_db": 43.5, "hr5_db": 37.0, "gain_db": 9.1}
        self.exc = exc
        self.calls = []

    def __call__(self, env, par, mode):
        self.calls.append((dict(env), par, mode))
        if self.exc:
            raise self.exc
        return dict(self.fig), "model step: test"


def printed(out):
    return [tuple(line.split(" = ")) for line in out.splitlines()]


def test_post_prints_the_mixer_figures_then_the_model(tmp_path, capsys):
    """The model above the transistors on HR3 (43.5 against 41) and below on HR5 (37 against 39):
    unsigned errors 2.5 and 2, each against its own harmonic (a swap would read 4 and 4.5)."""
    env = mixer_run(tmp_path)
    ref, _ = mixer.measure(str(tmp_path), FC)
    step = Step()
    assert agreement.main(env, step) == 0
    lines = capsys.readouterr().out.splitlines()
    n = len(ref)
    assert lines[:n] == mixer.figure_lines(ref)          # the same names, values and format
    model = dict(printed("\n".join(lines[n:])))
    assert list(model) == ["hr3_model_db", "hr5_model_db", "gain_model_db", "model_hr3_err_db",
                           "model_hr5_err_db"]
    assert float(model["hr3_model_db"]) == 43.5 and float(model["gain_model_db"]) == 9.1
    assert float(model["model_hr3_err_db"]) == pytest.approx(2.5, abs=0.05)
    assert float(model["model_hr5_err_db"]) == pytest.approx(2.0, abs=0.05)
    (given_env, par, mode), = step.calls
    assert mode == "high" and (par["fc"], par["nw"], par["kw"], par["k3"], par["k5"]) == \
        (FC, NW, 4, 2, -1)
    header = open(given_env["SIGNOFF_HEADER"]).read()
    assert given_env["SIGNOFF_HEADER"] == str(tmp_path / "model" / "header.spice")
    assert "cornerMOSlv.lib mos_tt\n" in header and ".temp 27\n" in header
    assert ".param vdd=1.2\n" in header and "fc=" not in header and "eq=" not in header
    assert "cells.spice" not in header


@pytest.mark.parametrize("eq,signoff_eq,mode", [(0, "0", "low"), (1, "1", "high"),
                                                (0, None, "low")])
def test_post_evaluates_the_model_in_the_run_s_mode(tmp_path, capsys, eq, signoff_eq, mode):
    extra = {"SIGNOFF_EQ": signoff_eq} if signoff_eq is not None else {}
    env = mixer_run(tmp_path, eq=eq, **extra)
    step = Step()
    assert agreement.main(env, step) == 0
    assert step.calls[0][2] == mode


def test_a_mismatch_sample_leaves_the_model_out(tmp_path, capsys):
    env = mixer_run(tmp_path, seed="3")
    ref, _ = mixer.measure(str(tmp_path), FC)
    step = Step()
    assert agreement.main(env, step) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == mixer.figure_lines(ref) and step.calls == []
    assert "mismatch sample" in out.err


@pytest.mark.parametrize("seed,mismatch_deck", [(None, False), ("x", False), ("0", False),
                                                ("-1", True), ("", True), ("2", False)])
def test_a_run_that_cannot_be_told_fails(tmp_path, capsys, seed, mismatch_deck):
    """SIGNOFF_SEED missing or garbled, or a run deck that disagrees with it: no figure."""
    env = mixer_run(tmp_path, seed=seed or "", deck=run_deck(mismatch=mismatch_deck))
    if seed is None:
        del env["SIGNOFF_SEED"]
    else:
        env["SIGNOFF_SEED"] = seed
    step = Step()
    assert agreement.main(env, step) == 1
    out = capsys.readouterr()
    assert out.out == "" and step.calls == [] and "error" in out.err


def _no_raw(path, env):
    (path / "mixer.raw").unlink()


def _garbled_par(path, env):
    (path / "mixer.par").write_text("fc=4e8 nw=ninety\n")


def _no_eq(path, env):
    text = (path / "mixer.par").read_text()
    (path / "mixer.par").write_text(text.replace(" eq=1", ""))


def _eq_half(path, env):
    text = (path / "mixer.par").read_text()
    (path / "mixer.par").write_text(text.replace(" eq=1", " eq=0.5"))


def _eq_disagrees(path, env):
    env["SIGNOFF_EQ"] = "0"


def _no_deck(path, env):
    (path / "run.sp").unlink()


def _deck_without_cells(path, env):
    (path / "run.sp").write_text(run_deck().replace(".include cells.spice\n", ""))


def _other_process(path, env):
    (path / "run.sp").write_text(run_deck(process="ss"))


def _other_temp(path, env):
    (path / "run.sp").write_text(run_deck(temp=85))


def _no_dir(path, env):
    del env["SIGNOFF_DIR"]


def _other_fc(path, env):
    env["SIGNOFF_FC"] = "100000000.0"


@pytest.mark.parametrize("spoil", [_no_raw, _garbled_par, _no_eq, _eq_half, _eq_disagrees,
                                   _no_deck, _deck_without_cells, _other_process, _other_temp,
                                   _no_dir, _other_fc])
def test_a_missing_or_garbled_input_fails_with_no_figure(tmp_path, capsys, spoil):
    env = mixer_run(tmp_path)
    spoil(tmp_path, env)
    assert agreement.main(env, Step()) == 1
    out = capsys.readouterr()
    assert out.out == "" and "error" in out.err


@pytest.mark.parametrize("step", [Step(exc=BlockError("ngspice failed on model_rfa.sp")),
                                  Step(exc=spice.SpiceError("no such file: h")),
                                  Step(fig={"hr3_db": math.nan, "hr5_db": 37.0, "gain_db": 9.1}),
                                  Step(fig={"hr3_db": 43.5, "gain_db": 9.1})])
def test_a_failed_model_step_voids_the_run(tmp_path, capsys, step):
    env = mixer_run(tmp_path)
    assert agreement.main(env, step) == 1
    out = capsys.readouterr()
    assert out.out == "" and "error" in out.err


def test_the_post_without_its_environment_fails_with_no_figure():
    res = run("model.agreement")
    assert res.returncode == 1 and "=" not in res.stdout


def test_the_model_step_without_the_corner_files_fails_with_no_figure(tmp_path):
    """The real model step: the block benches cannot find the run's netlist."""
    env = mixer_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    res = run("model.agreement", **env)
    assert res.returncode == 1 and res.stdout == ""
    assert "no such file" in res.stderr


def test_the_mixer_deck_records_its_mode_for_the_post():
    with open(os.path.join(ROOT, "benches", "mixer.sp")) as fh:
        text = fh.read()
    assert ".csparam eqv={eq}" in text and " eq=$&eqv\" > mixer.par" in text


def test_model_bench_without_its_environment_fails_with_no_figure():
    res = run("model.bench")
    assert res.returncode == 1 and res.stdout == ""


def test_deck_text_sets_a_parameter_once_and_includes_the_corner(tmp_path):
    text = spice.deck_text("mixer.sp", "/h/header.spice", "/h/cells.spice", {"fc": 1e8})
    lines = text.splitlines()
    assert lines[0].startswith("mixer:")
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert ".param fc=100000000" in text and ".param fc=400e6" not in text
    assert "$ROOT" not in text and f"{ROOT}/benches/fixture_run.inc" in text


def test_deck_text_refuses_a_parameter_the_deck_does_not_set():
    with pytest.raises(spice.SpiceError):
        spice.deck_text("mixer.sp", "h", "n", {"nokey": 1})
