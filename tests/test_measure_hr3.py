"""measure.hr3 (the agreement bench's transistor HR3) on synthetic runs with known answers."""

import os

import numpy as np
import pytest

from measure import hr3, tones
from measure.rawfile import write_raw
from measure.runpar import MeasureError

FC, NW, KW, K3 = 4e8, 24, 1, -2
T0 = 20 / FC
A = 0.05


def write_run(path, hr_i=40.0, hr_q=43.0, par_text=None, emf_amp=0.0283, k3=K3, omit=()):
    t = np.linspace(0, T0 + (NW + 1) / FC, (NW + 21) * 80)
    b = FC / NW
    ph = 2 * np.pi * b * (t - T0)
    i = A * np.cos(KW * ph) + A * 10 ** (-hr_i / 20) * np.cos(abs(k3) * ph + 0.4)
    q = A * np.sin(KW * ph) + A * 10 ** (-hr_q / 20) * np.cos(abs(k3) * ph + 1.1)
    emf = emf_amp * (np.cos(2 * np.pi * (FC + KW * b) * t) + np.cos(2 * np.pi * (3 * FC + k3 * b) * t))
    vec = {"time": t, "v(ip)": 0.6 + i / 2, "v(in)": 0.6 - i / 2, "v(qp)": 0.6 + q / 2,
           "v(qn)": 0.6 - q / 2, "v(emfp)": emf / 2, "v(emfn)": -emf / 2}
    for name in omit:
        del vec[name]
    write_raw(os.path.join(path, "agreement.raw"), vec)
    if par_text is None:
        par_text = f"fc={FC:.6G} nw={NW} tstart={T0:.6G} tstop={T0 + NW / FC:.6G} kw={KW} k3={k3}"
    with open(os.path.join(path, "agreement.par"), "w") as fh:
        fh.write(par_text + "\n")


@pytest.mark.parametrize("hr_i,hr_q", [(40.0, 43.0), (43.0, 40.0)])
def test_known_hr3_lower_of_i_and_q_in_both_orders(tmp_path, hr_i, hr_q):
    write_run(tmp_path, hr_i, hr_q)
    fig = hr3.measure(str(tmp_path), FC)
    assert fig["hr3_i_db"] == pytest.approx(hr_i, abs=0.02)
    assert fig["hr3_q_db"] == pytest.approx(hr_q, abs=0.02)
    assert fig["hr3_db"] == pytest.approx(40.0, abs=0.02)
    assert fig["gain_db"] == pytest.approx(20 * np.log10(A / 0.0283), abs=0.02)


def test_the_bench_plan_is_clean_and_a_dirty_one_fails():
    assert tones.two_tone_collisions(1, -2) == []
    with pytest.raises(MeasureError):
        hr3.check_plan(1, 2, 24)         # 2 fw - f3 on DC, 4 fw - f3 on bin 2
    with pytest.raises(MeasureError):
        hr3.check_plan(2, -2, 24)        # the residue on the wanted's bin


def test_the_deck_sets_the_clean_plan():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "agreement.sp")) as fh:
        text = fh.read()
    assert ".param kw=1 k3=-2" in text and ".param nw=24 nset=20" in text
    hr3.check_plan(1, -2, 24)


def test_missing_or_garbled_inputs_fail(tmp_path):
    write_run(tmp_path, par_text="fc=4E+08 nw=24 tstart=5E-08 kw=1 k3=-2")   # no tstop
    with pytest.raises(MeasureError):
        hr3.measure(str(tmp_path))
    write_run(tmp_path, par_text="fc=4E+08 nw=24 tstart=5E-08 tstop=1.1E-07 kw=1 k3=x")
    with pytest.raises(MeasureError):
        hr3.measure(str(tmp_path))
    write_run(tmp_path, omit=("v(qn)",))
    with pytest.raises(MeasureError):
        hr3.measure(str(tmp_path))
    os.remove(os.path.join(tmp_path, "agreement.raw"))
    with pytest.raises(MeasureError):
        hr3.measure(str(tmp_path))


def test_a_run_at_another_fc_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError):
        hr3.measure(str(tmp_path), 1e8)
