"""The model's command benches refuse to run without their inputs, and print no figure then;
model.spice builds decks with the corner's files and exactly one setting of each parameter."""

import os
import subprocess
import sys

import pytest

from model import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(module, **env):
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=dict(base, **env),
                          capture_output=True, text=True)


def test_agreement_without_fc_fails_with_no_figure():
    res = run("model.agreement")
    assert res.returncode == 2 and "=" not in res.stdout


def test_agreement_without_the_corner_files_fails_with_no_figure(tmp_path):
    res = run("model.agreement", SIGNOFF_FC="4e8", SIGNOFF_DIR=str(tmp_path),
              SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "no.sp"))
    assert res.returncode == 1 and res.stdout == ""
    assert "no such file" in res.stderr


def test_model_bench_without_its_environment_fails_with_no_figure():
    res = run("model.bench")
    assert res.returncode == 1 and res.stdout == ""


def test_deck_text_sets_a_parameter_once_and_includes_the_corner(tmp_path):
    text = spice.deck_text("agreement.sp", "/h/header.spice", "/h/cells.spice", {"fc": 1e8})
    lines = text.splitlines()
    assert lines[0].startswith("agreement:")
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert ".param fc=100000000" in text and ".param fc=400e6" not in text
    assert "$ROOT" not in text and f"{ROOT}/benches/fixture_run.inc" in text


def test_deck_text_refuses_a_parameter_the_deck_does_not_set():
    with pytest.raises(spice.SpiceError):
        spice.deck_text("agreement.sp", "h", "n", {"nokey": 1})
