"""Tests of measure.cm_settle (the common-mode time constant) on synthetic runs with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import cm_settle
from measure.rawfile import write_raw
from measure.runpar import MeasureError

FC = 400e6
TSTOP = 400e-9
TFIT = 20e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def settle(final, step, tau, ripple=0.0):
    # a first-order return plus a clock ripple whose period mean is zero
    return lambda t: final + step * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * 8 * FC * t)


def write_run(path, s, h, vcm=lambda t: 0.25 + 0 * t, drop=(), tstop=TSTOP, par=True):
    # tstop: the data's end; the parameter file always says TSTOP
    t = np.linspace(0.0, tstop, int(round(tstop * FC)) * 64 + 1)
    vectors = {"time": t, "v(xt.sp)": s(t), "v(xt.sn)": s(t),
               "v(xt.hip)": h(t), "v(xt.hin)": h(t), "v(xt.hqp)": h(t), "v(xt.hqn)": h(t),
               "v(xt.vcm)": vcm(t)}
    for name in drop:
        del vectors[name]
    write_raw(os.path.join(path, "cm_settle.raw"), vectors)
    if par:
        with open(os.path.join(path, "cm_settle.par"), "w") as fh:
            fh.write(f"fc={FC:E} tstop={TSTOP:E} tfit={TFIT:E} dv=3E-02\n")


def run_main(path):
    env = dict(os.environ, SIGNOFF_DIR=str(path))
    return subprocess.run([sys.executable, "-m", "measure.cm_settle"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_known_time_constants(tmp_path):
    # S returns with 20 ns, the history nodes with 25 ns: each comes back within 1 %, and the
    # slower of the two is tau_cm_ns
    write_run(tmp_path, settle(0.25, 0.02, 20e-9, ripple=0.03), settle(0.23, 0.03, 25e-9))
    fig, notes = cm_settle.measure(str(tmp_path))
    assert fig["tau_s_ns"] == pytest.approx(20.0, rel=0.01)
    assert fig["tau_h_ns"] == pytest.approx(25.0, rel=0.01)
    assert fig["tau_cm_ns"] == pytest.approx(25.0, rel=0.01)
    assert fig["final_s_v"] == pytest.approx(0.25, abs=1e-5)
    assert fig["final_h_v"] == pytest.approx(0.23, abs=1e-5)
    # the amplitude at tfit, with its sign: 30 mV e^(-20/25)
    assert fig["amp_h_mv"] == pytest.approx(30 * np.exp(-20 / 25), rel=0.01)
    assert fig["vcm_v"] == pytest.approx(0.25, abs=1e-9)
    assert notes == []


def test_slow_constant_and_approach_from_below(tmp_path):
    # the present design's 150 ns, approached from below: a longer constant than the fitted
    # span would be noted, this one is not
    write_run(tmp_path, settle(0.25, -0.03, 150e-9), settle(0.23, -0.03, 150e-9))
    fig, notes = cm_settle.measure(str(tmp_path))
    assert fig["tau_cm_ns"] == pytest.approx(150.0, rel=0.01)
    assert fig["amp_s_mv"] < 0
    assert notes == []


def test_fast_mode_before_tfit_is_left_out(tmp_path):
    # a 3 ns mode (the IIR) on top of the 20 ns one: the fit from tfit reads the slow one
    fast_slow = lambda t: 0.25 + 0.05 * np.exp(-t / 3e-9) + 0.02 * np.exp(-t / 20e-9)
    write_run(tmp_path, fast_slow, settle(0.23, 0.02, 20e-9))
    fig, _ = cm_settle.measure(str(tmp_path))
    assert fig["tau_s_ns"] == pytest.approx(20.0, rel=0.02)


def test_fit_exp_refuses_a_constant_at_the_edge_of_the_search():
    t = np.arange(100) / FC
    with pytest.raises(MeasureError):
        cm_settle.fit_exp(t, 0.25 + 0.01 * np.exp(-t / 1e-3), 0.1 / FC, 10 * t[-1])
    with pytest.raises(MeasureError):
        cm_settle.fit_exp(t[:5], 0.25 + 0 * t[:5], 0.1 / FC, 10 * t[-1])


def test_no_disturbance_fails(tmp_path):
    write_run(tmp_path, settle(0.25, 1e-5, 20e-9), settle(0.23, 1e-5, 20e-9))
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    good = (settle(0.25, 0.02, 20e-9), settle(0.23, 0.02, 20e-9))
    write_run(tmp_path, *good, par=False)
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    with open(tmp_path / "cm_settle.par", "w") as fh:
        fh.write("fc=4E+08 tstop tfit=2E-08 dv=3E-02\n")
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    write_run(tmp_path, *good, drop=("v(xt.hqn)",))
    res = run_main(tmp_path)
    assert res.returncode != 0 and "hqn" in res.stderr
    write_run(tmp_path, *good, tstop=300e-9)     # the run stops short of tstop
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    (tmp_path / "cm_settle.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout


def test_good_run_through_main(tmp_path):
    write_run(tmp_path, settle(0.25, 0.02, 20e-9), settle(0.23, 0.02, 22e-9))
    res = run_main(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "tau_cm_ns = 22" in res.stdout
