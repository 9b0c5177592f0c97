"""Tests of measure.settle (start-up settling) on synthetic runs with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import settle
from measure.rawfile import write_raw

FC = 100e6
TSTOP = 1.5e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_run(path, nodes, fc=FC, tstop=TSTOP, par=True, t_first=0.0):
    t = np.linspace(0.0, tstop, int(tstop * fc) * 64 + 1)
    t[0] = t_first
    vectors = {"time": t}
    for name, fn in nodes.items():
        vectors[f"v({name})"] = fn(t)
    write_raw(os.path.join(path, "startup.raw"), vectors)
    if par:
        with open(os.path.join(path, "startup.par"), "w") as fh:
            fh.write(f"fc={fc:E} tramp=1E-07 tstop={tstop:E}\n")


def exp_node(final, step, tau, ripple=0.0):
    # a first-order settle plus a clock ripple whose period mean is zero
    return lambda t: final - step * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * FC * t)


def run_main(path):
    env = dict(os.environ, SIGNOFF_DIR=str(path))
    return subprocess.run([sys.executable, "-m", "measure.settle"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_known_time_constant(tmp_path):
    # 0.3 V step, tau = 100 ns: |error| = 5 mV at tau ln(60) = 409.4 ns; a period mean lags its
    # start, so the settled time lands within one period (10 ns) of it
    write_run(tmp_path, {"xt.hip": exp_node(0.3, 0.3, 100e-9, ripple=0.05)})
    fig, reasons = settle.measure(str(tmp_path))
    assert reasons == []
    assert 409.4 - 10 <= fig["settle_ns"] <= 409.4 + 10
    assert fig["final_xt_hip_v"] == pytest.approx(0.3, abs=1e-3)


def test_worst_node_in_both_orders(tmp_path):
    slow = exp_node(0.3, 0.3, 150e-9)      # 614 ns
    fast = exp_node(0.6, 0.6, 50e-9)       # 50 ns ln(120) = 239 ns
    for a, b in ((slow, fast), (fast, slow)):
        write_run(tmp_path, {"xt.a": a, "xt.b": b})
        fig, _ = settle.measure(str(tmp_path))
        # the slow node is the worst whichever comes first
        assert fig["settle_ns"] == pytest.approx(150 * np.log(60), abs=10)
        assert fig["settle_ns"] == max(fig["settle_xt_a_ns"], fig["settle_xt_b_ns"])


def test_sign_of_the_approach_does_not_matter(tmp_path):
    write_run(tmp_path, {"xt.sp": exp_node(0.3, -0.3, 100e-9)})   # settles from above
    fig, _ = settle.measure(str(tmp_path))
    assert fig["settle_ns"] == pytest.approx(100 * np.log(60), abs=10)


def test_a_node_still_drifting_never_passes(tmp_path):
    # tau = 1 us: still moving by far more than 5 mV over the last quarter of the run; a settled
    # node beside it, in both orders of the names, must not hide it
    for names in (("xt.a", "xt.b"), ("xt.b", "xt.a")):
        write_run(tmp_path, {names[0]: exp_node(0.3, 0.3, 1e-6),
                             names[1]: exp_node(0.3, 0.3, 50e-9)})
        with pytest.raises(settle.MeasureError, match=rf"v\({names[0]}\) still moves"):
            settle.measure(str(tmp_path))
    res = subprocess.run([sys.executable, "-m", "measure.settle"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert res.returncode == 1 and "settle_ns" not in res.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    write_run(tmp_path, {"xt.hip": exp_node(0.3, 0.3, 100e-9)}, par=False)
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    with open(tmp_path / "startup.par", "w") as fh:
        fh.write("fc=1E+08 tramp tstop=1.5E-06\n")
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    with open(tmp_path / "startup.par", "w") as fh:
        fh.write("fc=1E+08 tramp=1E-07 tstop=3E-06\n")    # longer than the data
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout
    (tmp_path / "startup.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    res = run_main(tmp_path)
    assert res.returncode != 0 and "=" not in res.stdout


def test_good_run_through_main(tmp_path):
    write_run(tmp_path, {"xt.hip": exp_node(0.3, 0.3, 100e-9)})
    res = run_main(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "settle_ns = " in res.stdout


def test_a_run_whose_first_point_is_after_zero(tmp_path):
    # ngspice with uic writes its first point one step after 0: the first period is skipped,
    # and the answer is that of the whole run
    write_run(tmp_path, {"xt.hip": exp_node(0.3, 0.3, 100e-9)}, t_first=6.25e-12)
    fig, _ = settle.measure(str(tmp_path))
    assert fig["settle_ns"] == pytest.approx(100 * np.log(60), abs=10)


def test_period_means_reach_a_run_that_ends_on_a_whole_period_at_100_mhz():
    """40 periods of 10 ns end on 400 ns exactly: the last period's end must not round past the
    data (39/fc + 1/fc is 4.0000000000000003e-07 in floating point, 40/fc is 4e-07)."""
    fc, tstop = 1e8, 4e-7
    time = np.linspace(0.0, tstop, 40 * 64 + 1)
    v = 0.25 + 0.01 * np.exp(-time / 20e-9)
    starts, means = settle.period_means(time, v, fc, tstop)
    assert len(starts) == 40
    exact = 0.25 + 0.01 * 20e-9 * fc * (np.exp(-starts / 20e-9) - np.exp(-(starts + 1 / fc) / 20e-9))
    assert np.allclose(means, exact, rtol=0, atol=1e-7)
