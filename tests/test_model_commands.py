"""The model's command benches refuse to run without their inputs, and print no figure then;
model.spice builds decks with the corner's files and exactly one setting of each parameter."""

import os
import subprocess
import sys

import pytest

from measure import tones
from measure.runpar import MeasureError
from model import agreement, spice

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


def agreement_deck():
    with open(os.path.join(ROOT, "benches", "agreement.sp")) as fh:
        return fh.read()


def test_agreement_deck_is_on_the_mixer_plan_below_the_iir_corner():
    """The wanted on the highest bin, the 3rd and 5th tones both applied, no product on a read bin,
    the wanted below the equal-share IIR corner (about 0.08 fc) and a window of 32 to 64 periods."""
    text = agreement_deck()
    kw, k3, k5, nw = tones.bench_plan(text)
    with open(os.path.join(ROOT, "benches", "mixer.sp")) as fh:
        mkw, mk3, mk5, _ = tones.bench_plan(fh.read())
    assert (kw, k3, k5) == (mkw, mk3, mk5)
    tones.check_plan(kw, k3, k5, nw)
    assert tones.collisions(kw, k3, k5) == []
    assert 32 <= nw <= 64 and kw / nw < 0.08
    for source in ("VWP", "V3P", "V5P", "VWN", "V3N", "V5N"):
        assert f"\n{source} " in text
    assert ".include $ROOT/benches/fixture_run.inc" in text
    assert "write agreement.raw\n" in text and "> agreement.par" in text
    assert "k5=$&k5v" in text and "vdd=$&vddv" in text   # measure.mixer's parameter file


def tran_fig(hr3=47.0, hr5=45.0):
    return {"hr3_db": hr3, "hr5_db": hr5, "gain_db": 8.2, "drift_i_mv": 0.004,
            "drift_q_mv": -0.002, "drift_frac": 0.03}


@pytest.mark.parametrize("hr3_m,hr5_m", [(49.5, 43.0), (44.5, 47.0)])
def test_agreement_errors_are_unsigned_in_both_orders(hr3_m, hr5_m):
    """The model above and below the transistors, on HR3 and HR5 oppositely: unsigned errors, each
    against its own harmonic (a swap of HR3 and HR5 would read 4.5 and 2 dB)."""
    out = agreement.report(tran_fig(), {"hr3_db": hr3_m, "hr5_db": hr5_m, "gain_db": 9.0})
    assert out["hr3_err_db"] == pytest.approx(2.5)
    assert out["hr5_err_db"] == pytest.approx(2.0)
    assert out["hr3_tran_db"] == 47.0 and out["hr5_tran_db"] == 45.0
    assert out["hr3_model_db"] == hr3_m and out["hr5_model_db"] == hr5_m
    assert out["gain_tran_db"] == 8.2 and out["gain_model_db"] == 9.0
    assert out["drift_i_mv"] == 0.004 and out["drift_q_mv"] == -0.002
    assert out["drift_frac"] == 0.03


def test_agreement_refuses_a_figure_that_is_not_finite_or_missing():
    with pytest.raises(MeasureError):
        agreement.report(tran_fig(), {"hr3_db": float("nan"), "hr5_db": 45.0, "gain_db": 9.0})
    with pytest.raises(MeasureError):
        agreement.report(tran_fig(hr5=float("inf")), {"hr3_db": 47.0, "hr5_db": 45.0,
                                                      "gain_db": 9.0})
    with pytest.raises(KeyError):
        agreement.report({"hr3_db": 47.0}, {"hr3_db": 47.0, "hr5_db": 45.0, "gain_db": 9.0})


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
