"""Tests of measure.iip3 on a synthetic cubic amplifier with a known intercept."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import iip3
from measure.rawfile import write_raw

FC, NW, K1, K2 = 4e8, 96, 2, 3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_run(path, a3_i, a3_q, amp=0.05, pin_dbm=-20.0, par=None):
    # y = x + a3 x^3 on a two-tone input of amplitude amp a tone: IM3 = 3/4 a3 amp^3, so the
    # product sits 20 log10(3/4 |a3| amp^2) below the tone, and IIP3 = pin + half of that gap
    t0 = 4 / FC
    t = np.linspace(0, t0 + (NW + 1) / FC, (NW + 5) * 80)
    x = amp * (np.cos(2 * np.pi * K1 * FC / NW * (t - t0)) + np.cos(2 * np.pi * K2 * FC / NW * (t - t0) + 0.7))
    i_out, q_out = x + a3_i * x ** 3, 0.9 * x + a3_q * x ** 3
    write_raw(os.path.join(path, "iip3.raw"),
              {"time": t, "v(ip)": 0.6 + i_out / 2, "v(in)": 0.6 - i_out / 2,
               "v(qp)": 0.6 + q_out / 2, "v(qn)": 0.6 - q_out / 2})
    text = par or (f"fc={FC:E} nw={NW} tstart={t0:E} tstop={t0 + NW / FC:E} k1={K1} k2={K2} "
                   f"pin_dbm={pin_dbm}")
    with open(os.path.join(path, "iip3.par"), "w") as fh:
        fh.write(text + "\n")


def expected(a3, gain=1.0, amp=0.05, pin=-20.0):
    # tone: amp (gain + 9/4 a3 amp^2) (the cubic term also compresses the tone); product:
    # 3/4 |a3| amp^3; IIP3 = pin + half the ratio in dB
    tone = abs(gain + 2.25 * a3 * amp ** 2)
    return pin + 20 * math.log10(tone / (0.75 * abs(a3) * amp ** 2)) / 2


def test_known_intercept(tmp_path):
    write_run(tmp_path, a3_i=-4.0, a3_q=-4.0)
    fig = iip3.measure(str(tmp_path))
    # Q = 0.9 x - 4 x^3 has the larger product relative to its tone, so Q is the worst:
    # about +1.5 dBm, against +2.0 dBm on I
    assert expected(-4.0, gain=0.9) < expected(-4.0) - 0.3
    assert fig["iip3_dbm"] == pytest.approx(expected(-4.0, gain=0.9), abs=0.02)


def test_worst_output_in_both_orders(tmp_path):
    for a3_i, a3_q in ((-8.0, -1.0), (-1.0, -8.0)):
        write_run(tmp_path, a3_i=a3_i, a3_q=a3_q)
        fig = iip3.measure(str(tmp_path))
        worst = min(expected(a3_i), expected(a3_q, gain=0.9))
        assert fig["iip3_dbm"] == pytest.approx(worst, abs=0.02)


def test_a_factor_of_two_in_amplitude_is_seen(tmp_path):
    write_run(tmp_path, a3_i=-4.0, a3_q=-0.01, amp=0.05)
    low = iip3.measure(str(tmp_path))["iip3_dbm"]
    write_run(tmp_path, a3_i=-4.0, a3_q=-0.01, amp=0.1)
    high = iip3.measure(str(tmp_path))["iip3_dbm"]
    # the same amplifier at twice the amplitude with the same pin claimed reads about 6 dB lower
    assert low == pytest.approx(expected(-4.0), abs=0.02)
    assert high == pytest.approx(expected(-4.0, amp=0.1), abs=0.02)
    assert 5.5 < low - high < 6.5


@pytest.mark.parametrize("par", [
    "fc=4E+08 nw=96 tstart=1E-08 tstop=2.5E-07 k1=2 k2=3",            # no pin_dbm
    "fc=4E+08 nw=96 tstart=1E-08 tstop=2.5E-07 k1=3 k2=2 pin_dbm=-20",  # bins in the wrong order
    "fc=4E+08 nw=96 tstart=1E-08 tstop=2.5E-07 k1=2 k2 pin_dbm=-20",    # garbled
])
def test_garbled_par_fails(tmp_path, par):
    write_run(tmp_path, a3_i=-4.0, a3_q=-4.0, par=par)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, "-m", "measure.iip3"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and "=" not in res.stdout


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path, a3_i=-4.0, a3_q=-4.0)
    os.remove(tmp_path / "iip3.raw")
    with pytest.raises(iip3.MeasureError):
        iip3.measure(str(tmp_path))
