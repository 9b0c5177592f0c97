"""measure.mixer on synthetic runs with known answers (the specification, Sign-off: measurements)."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import mixer, spectrum
from measure.rawfile import read_raw, write_raw
from measure.synthetic import make_run, tones
from model import weights

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FC, NW = 4e8, 96
T0 = 4 / FC
A = 0.05                                   # wanted amplitude on I and Q, V differential


def db_down(x):
    return 10 ** (-x / 20)


def iq(hr3_i=40.0, hr3_q=42.0, hr5_i=45.0, hr5_q=47.0, off_i=0.004, off_q=-0.002, qa=A):
    """I = cos, Q = -sin of the wanted (I - jQ = exp(+j w t): +d), with residues and offsets."""
    i = tones(T0, FC, NW, (A, 3, 0.1), (A * db_down(hr3_i), 1, 0.5),
              (A * db_down(hr5_i), 2, 0.2), (off_i, 0, 0))
    q = tones(T0, FC, NW, (qa, 3, 0.1 + np.pi / 2), (A * db_down(hr3_q), 1, 0.9),
              (A * db_down(hr5_q), 2, 1.2), (off_q, 0, 0))
    return i, q


def run_cli(path):
    env = dict(os.environ, SIGNOFF_DIR=str(path), SIGNOFF_FC="4e8", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "-m", "measure.mixer"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_known_answers_through_the_command(tmp_path):
    make_run(tmp_path, *iq(), power_w=0.0123)
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert fig["hr3_db"] == pytest.approx(40.0, abs=0.05)
    assert fig["hr5_db"] == pytest.approx(45.0, abs=0.05)
    assert fig["hr_min_db"] == pytest.approx(40.0, abs=0.05)
    # I = cos, Q = -sin: I - jQ = exp(+j w t), the wanted at +kw of I - jQ
    assert fig["ir_db"] > 60
    assert fig["gain_db"] == pytest.approx(20 * np.log10(A / 0.0283), abs=0.02)
    assert fig["offset_i_mv"] == pytest.approx(4.0, abs=0.01)
    assert fig["offset_q_mv"] == pytest.approx(-2.0, abs=0.01)
    assert fig["power_mw"] == pytest.approx(12.3, rel=1e-3)
    assert fig["phase_order"] == 1
    assert abs(fig["phase_skew_ps"]) < 0.01
    assert abs(fig["phase_jitter_max_ps"]) < 0.01


@pytest.mark.parametrize("sign", [+1, -1])
def test_ir_known_answer_with_gain_and_phase_error(tmp_path, sign):
    """I = cos, Q = -sign sin with 1 % gain and 0.02 rad phase error: a finite, signed ir_db."""
    # Q = qa cos(w t + phi_q); I - jQ on +d: A e^{j phi_i} - j qa e^{j phi_q}, on -d: conjugates
    phi_i, phi_q, qa = 0.1, 0.1 + sign * np.pi / 2 + 0.02, 1.01 * A
    i = tones(T0, FC, NW, (A, 3, phi_i), (A * 1e-2, 1, 0.0), (A * 1e-2, 2, 0.0))
    q = tones(T0, FC, NW, (qa, 3, phi_q), (A * 1e-2, 1, 0.0), (A * 1e-2, 2, 0.0))
    make_run(tmp_path, i, q)
    fig, _ = mixer.measure(str(tmp_path))
    z_plus = abs(A * np.exp(1j * phi_i) - 1j * qa * np.exp(1j * phi_q))
    z_minus = abs(A * np.exp(-1j * phi_i) - 1j * qa * np.exp(-1j * phi_q))
    expected = 20 * np.log10(z_plus / z_minus)
    assert sign * expected > 35
    assert fig["ir_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("worst", ["I", "Q"])
def test_worst_of_i_and_q_in_both_orders(tmp_path, worst):
    lo, hi = (38.0, 44.0) if worst == "I" else (44.0, 38.0)
    lo5, hi5 = (46.0, 41.0) if worst == "I" else (41.0, 46.0)   # the other output worst for HR5
    make_run(tmp_path, *iq(hr3_i=lo, hr3_q=hi, hr5_i=lo5, hr5_q=hi5))
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["hr3_db"] == pytest.approx(38.0, abs=0.05)
    assert fig["hr5_db"] == pytest.approx(41.0, abs=0.05)
    assert fig["hr_min_db"] == pytest.approx(38.0, abs=0.05)


@pytest.mark.parametrize("hr3,hr5", [(36.0, 43.0), (43.0, 36.0)])
def test_hr_min_in_both_orders(tmp_path, hr3, hr5):
    make_run(tmp_path, *iq(hr3_i=hr3, hr3_q=hr3 + 5, hr5_i=hr5, hr5_q=hr5 + 5))
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["hr3_db"] == pytest.approx(hr3, abs=0.05)
    assert fig["hr5_db"] == pytest.approx(hr5, abs=0.05)
    assert fig["hr_min_db"] == pytest.approx(36.0, abs=0.05)


@pytest.mark.parametrize("q_gain", [0.5, 2.0])
def test_gain_is_the_lower_of_i_and_q(tmp_path, q_gain):
    make_run(tmp_path, *iq(qa=A * q_gain), emf_amp=0.02)
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["gain_db"] == pytest.approx(20 * np.log10(A * min(1, q_gain) / 0.02), abs=0.02)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_odd_even_skew(tmp_path, skew):
    shifts = [skew if k % 2 else 0.0 for k in range(8)]
    make_run(tmp_path, *iq(), phase_shift=shifts)
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["phase_order"] == 1
    assert fig["phase_skew_ps"] == pytest.approx(skew * 1e12, abs=0.02)
    assert fig["phase_jitter_max_ps"] == pytest.approx(1.5, abs=0.02)


def test_one_late_edge_is_the_jitter(tmp_path):
    make_run(tmp_path, *iq(), phase_shift=[0, 0, 0, 0, 0, 8e-12, 0, 0])
    fig, _ = mixer.measure(str(tmp_path))
    # mean offset 1 ps; L5 sits 7 ps late of it
    assert fig["phase_jitter_max_ps"] == pytest.approx(7.0, abs=0.02)


def test_missing_edge_gives_order_zero_and_a_reason(tmp_path):
    make_run(tmp_path, *iq(), skip_edges={3: (30,)})     # period 30: inside the window
    res = run_cli(tmp_path)
    assert res.returncode == 0
    fig = figures(res.stdout)
    assert fig["phase_order"] == 0
    assert "phase_skew_ps" not in fig
    assert "L3: 95" in res.stderr


def test_swapped_phases_give_order_zero(tmp_path):
    shifts = [0.0] * 8
    shifts[2], shifts[3] = 0.3 / FC / 8 * 4, -0.3 / FC / 8 * 4   # L2 after L3
    make_run(tmp_path, *iq(), phase_shift=shifts)
    fig, notes = mixer.measure(str(tmp_path))
    assert fig["phase_order"] == 0
    assert any("out of cyclic order" in n for n in notes)


def test_iir_droop_only_lowers_hr(tmp_path):
    """Design review R4: the wanted sits on the highest bin, so droop makes HR pessimistic."""
    a = 0.3                                  # per-period IIR coefficient, near Cb/Cu = 200

    def droop(k):
        h = a / (1 - (1 - a) * np.exp(-2j * np.pi * k / NW))
        return abs(h), np.angle(h)

    res = {}
    for name, filt in (("flat", lambda k: (1.0, 0.0)), ("droop", droop)):
        specs_i, specs_q = [], []
        for amp, k in ((A, 3), (A * db_down(40), 1), (A * db_down(45), 2)):
            g, ph = filt(k)
            specs_i.append((amp * g, k, ph))
            specs_q.append((amp * g, k, ph + np.pi / 2))
        make_run(tmp_path / name, tones(T0, FC, NW, *specs_i), tones(T0, FC, NW, *specs_q))
        res[name], _ = mixer.measure(str(tmp_path / name))
    assert res["droop"]["hr3_db"] <= res["flat"]["hr3_db"] - 0.5
    assert res["droop"]["hr5_db"] <= res["flat"]["hr5_db"] - 0.2
    assert res["flat"]["hr3_db"] == pytest.approx(40.0, abs=0.05)


def weighted_iq(offset_bins, order):
    """Ideal 8-phase sampling of a tone at fc + offset_bins bins, weighted by the table.

    order[k] is the eighth of the period at which cell k samples. The output at time t is the
    weighted sum of each cell's latest sample (the history node read continuously, no IIR).
    """
    w_i, w_q = weights.weights("I"), weights.weights("Q")
    f = FC + offset_bins * FC / NW
    slots = np.asarray(order) / 8

    # residues about 32 dB below the wanted: the drift figure needs residues to judge against
    residues = tones(T0, FC, NW, (2e-4, 1, 0.3), (2e-4, 2, 0.7))

    def sampled(w):
        def wave(t):
            s = (np.floor(t[:, None] * FC - slots[None, :]) + slots[None, :]) / FC
            return 0.01 * (np.cos(2 * np.pi * f * s) @ w) / 68 + residues(t)
        return wave
    return sampled(w_i), sampled(w_q)


@pytest.mark.parametrize("sideband,order,sign", [(+3, range(8), +1), (-3, range(8), -1),
                                                 (+3, range(7, -1, -1), -1),
                                                 (-3, range(7, -1, -1), +1)])
def test_ir_sign_from_the_weight_table(tmp_path, sideband, order, sign):
    """Design review R5: fc + d gives large positive ir_db, fc - d large negative, in table order;
    a reversed phase order flips both."""
    i, q = weighted_iq(sideband, list(order))
    make_run(tmp_path, i, q)
    fig, _ = mixer.measure(str(tmp_path))
    assert sign * fig["ir_db"] > 60


def test_second_harmonic_product_does_not_move_hr3(tmp_path):
    """Design review R6: a 2fc + d3 product 36 dB below the wanted (as on the history nodes)."""
    assert spectrum.POINTS_PER_PERIOD >= 32
    res = {}
    for name, amp in (("clean", 0.0), ("2fc", A * db_down(36))):
        def i_wave(t, amp=amp):
            base = tones(T0, FC, NW, (A, 3, 0.1), (A * db_down(44), 1, 0.5),
                         (A * db_down(46), 2, 0.2))(t)
            return base + amp * np.cos(2 * np.pi * (2 * FC + FC / NW) * (t - T0) + 0.4)

        def q_wave(t, amp=amp):
            base = tones(T0, FC, NW, (A, 3, 0.1 + np.pi / 2), (A * db_down(44), 1, 0.5),
                         (A * db_down(46), 2, 0.2))(t)
            return base + amp * np.sin(2 * np.pi * (2 * FC + FC / NW) * (t - T0) + 0.4)
        make_run(tmp_path / name, i_wave, q_wave)
        res[name], _ = mixer.measure(str(tmp_path / name))
    assert res["2fc"]["hr3_db"] == pytest.approx(res["clean"]["hr3_db"], abs=0.1)
    assert res["clean"]["hr3_db"] == pytest.approx(44.0, abs=0.05)


def test_ascii_raw_reads_the_same(tmp_path):
    nw = 32                                   # short, and long enough for the drift fit
    i = tones(T0, FC, nw, (A, 3, 0.1), (A * 1e-2, 1, 0.5), (A * 1e-2, 2, 0.2))
    q = tones(T0, FC, nw, (A, 3, 1.7), (A * 1e-2, 1, 0.9), (A * 1e-2, 2, 1.2))
    make_run(tmp_path / "b", i, q, nw=nw, kw=3, k3=1, k5=2)
    make_run(tmp_path / "a", i, q, nw=nw, kw=3, k3=1, k5=2, ascii_format=True)
    fa, _ = mixer.measure(str(tmp_path / "a"))
    fb, _ = mixer.measure(str(tmp_path / "b"))
    assert fa == pytest.approx(fb, rel=1e-9, abs=1e-9)


def test_negative_power_is_an_error(tmp_path):
    make_run(tmp_path, *iq(), power_w=-0.005)
    res = run_cli(tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    assert "negative" in res.stderr


@pytest.mark.parametrize("case", ["no_raw", "no_par", "no_vector", "no_phase", "garbled_header",
                                  "short_raw", "window_too_long", "par_missing_key",
                                  "par_garbled", "par_window_mismatch", "coarse_data",
                                  "no_signal", "wrong_fc"])
def test_bad_inputs_fail_with_no_figure(tmp_path, case):
    kwargs = {}
    if case == "no_vector":
        kwargs["omit"] = ("v(qn)",)
    if case == "no_phase":
        kwargs["omit"] = ("v(xt.l6)",)
    if case == "window_too_long":
        kwargs["extra_periods"] = 0
        kwargs["par_text"] = (f"fc=4E+08 nw=96 tstart={T0 + 0.5 / FC:.6G} "
                              f"tstop={T0 + 96.5 / FC:.6G} vdd=1.2 kw=3 k3=1 k5=2")
    if case == "par_missing_key":
        kwargs["par_text"] = f"fc=4E+08 nw=96 tstart={T0:.6G} tstop={T0 + 96 / FC:.6G} vdd=1.2 kw=3"
    if case == "par_garbled":
        kwargs["par_text"] = "fc=4E+08 nw=96 tstart=oops"
    if case == "par_window_mismatch":
        kwargs["par_text"] = (f"fc=4E+08 nw=96 tstart={T0:.6G} tstop={T0 + 90 / FC:.6G} "
                              "vdd=1.2 kw=3 k3=1 k5=2")
    make_run(tmp_path, *iq(), **kwargs) if case != "no_signal" else \
        make_run(tmp_path, lambda t: 0 * t, lambda t: 0 * t)
    if case == "no_raw":
        os.remove(tmp_path / "mixer.raw")
    if case == "no_par":
        os.remove(tmp_path / "mixer.par")
    if case == "garbled_header":
        raw = (tmp_path / "mixer.raw").read_bytes()
        (tmp_path / "mixer.raw").write_bytes(raw.replace(b"No. Points:", b"No. Pionts:", 1))
    if case == "short_raw":
        raw = (tmp_path / "mixer.raw").read_bytes()
        (tmp_path / "mixer.raw").write_bytes(raw[: len(raw) - 800])
    if case == "coarse_data":                 # keep one simulator point in eight
        data = read_raw(tmp_path / "mixer.raw")
        write_raw(tmp_path / "mixer.raw", {k: v[::8] for k, v in data.items()})
    env_fc = "1e8" if case == "wrong_fc" else "4e8"
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FC=env_fc, SIGNOFF_CORNER="tt")
    res = subprocess.run([sys.executable, "-m", "measure.mixer"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "error" in res.stderr


def test_run_ending_at_tstop_is_whole(tmp_path):
    make_run(tmp_path, *iq(), extra_periods=0)
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["hr3_db"] == pytest.approx(40.0, abs=0.05)
    assert fig["phase_order"] == 1


def iq_plan(kw=4, k3=2, k5=-1, hr3=(41.0, 43.0), hr5=(44.0, 39.0), imd=None):
    """The corrected plan: wanted on bin kw, residues on |k3| and |k5|; imd = (bin, dBc I, dBc Q)."""
    extra_i, extra_q = [], []
    if imd:
        b, di, dq = imd
        extra_i.append((A * db_down(-di), b, 0.4))
        extra_q.append((A * db_down(-dq), b, 1.1))
    i = tones(T0, FC, NW, (A, kw, 0.1), (A * db_down(hr3[0]), abs(k3), 0.5),
              (A * db_down(hr5[0]), abs(k5), 0.2), *extra_i)
    q = tones(T0, FC, NW, (A, kw, 0.1 + np.pi / 2), (A * db_down(hr3[1]), abs(k3), 0.9),
              (A * db_down(hr5[1]), abs(k5), 1.2), *extra_q)
    return i, q


def test_signed_fifth_bin_reads_its_residue(tmp_path):
    make_run(tmp_path, *iq_plan(), kw=4, k3=2, k5=-1)
    fig, _ = mixer.measure(str(tmp_path))
    assert fig["hr3_db"] == pytest.approx(41.0, abs=0.05)
    assert fig["hr5_db"] == pytest.approx(39.0, abs=0.05)
    assert fig["gain_db"] == pytest.approx(20 * np.log10(A / 0.0283), abs=0.02)


@pytest.mark.parametrize("di,dq", [(-50.0, -44.0), (-44.0, -50.0)])
def test_largest_product_in_both_orders(tmp_path, di, dq):
    make_run(tmp_path, *iq_plan(imd=(3, di, dq)), kw=4, k3=2, k5=-1)
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert fig["imd_max_dbc"] == pytest.approx(-44.0, abs=0.05)
    assert fig["imd_bin"] == 3
    assert fig["hr3_db"] == pytest.approx(41.0, abs=0.05)


@pytest.mark.parametrize("bins", ["kw=4 k3=2 k5=0", "kw=4 k3=2 k5=-1.5", "kw=2 k3=4 k5=-1",
                                  "kw=4 k3=-4 k5=1"])
def test_bad_signed_bins_fail(tmp_path, bins):
    make_run(tmp_path, *iq_plan(), kw=4, k3=2, k5=-1,
             par_text=f"fc=4E+08 nw=96 tstart={T0:.6G} tstop={T0 + 96 / FC:.6G} vdd=1.2 {bins}")
    with pytest.raises(mixer.MeasureError):
        mixer.measure(str(tmp_path))


# ---- drift over the window (the design review, M2) ---------------------------------------------

TW = NW / FC


def ramp(wave, d):
    """wave plus a straight line rising by d volts over the window."""
    return lambda t: wave(t) + d * (t - T0) / TW


def residues(hr3=(41.0, 43.0), hr5=(44.0, 39.0)):
    """The smaller of each output's 3rd and 5th residue amplitudes in iq_plan (I: the 5th on bin
    1, Q: the 3rd on bin 2)."""
    return (A * db_down(max(hr3[0], hr5[0])), A * db_down(max(hr3[1], hr5[1])))


@pytest.mark.parametrize("di,dq", [(20e-6, -12e-6), (-12e-6, 20e-6)])
def test_known_drift_in_both_orders(tmp_path, di, dq):
    i, q = iq_plan()
    make_run(tmp_path, ramp(i, di), ramp(q, dq), kw=4, k3=2, k5=-1)
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert fig["drift_i_mv"] == pytest.approx(di * 1e3, rel=0.03)
    assert fig["drift_q_mv"] == pytest.approx(dq * 1e3, rel=0.03)
    ri, rq = residues()
    assert fig["drift_frac"] == pytest.approx(max(abs(di) / ri, abs(dq) / rq), rel=0.03)
    assert fig["hr3_db"] == pytest.approx(41.0, abs=0.1)


@pytest.mark.parametrize("output", ["I", "Q"])
@pytest.mark.parametrize("frac", [0.095, 0.105])
def test_drift_against_a_tenth_of_the_smaller_residue(tmp_path, output, frac):
    """I's smaller residue is its 5th (bin 1), Q's its 3rd (bin 2): a drift just under a tenth of
    it reads as such with no note; just over, the figures are printed with drift_frac above 0.1
    (the row mixer_drift judges it) and a note says that the window drifts."""
    i, q = iq_plan()
    ri, rq = residues()
    if output == "I":
        i = ramp(i, -frac * ri)
    else:
        q = ramp(q, frac * rq)
    make_run(tmp_path, i, q, kw=4, k3=2, k5=-1)
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    # against the measured residue, which the drift itself lowers by up to 1/(10 pi) on bin 1
    assert fig["drift_frac"] == pytest.approx(frac, rel=0.04)
    assert (fig["drift_frac"] > 0.1) == (frac > 0.1)
    assert ("the window drifts" in res.stderr) == (frac > 0.1)


def test_no_drift_reads_near_zero(tmp_path):
    make_run(tmp_path, *iq_plan(), kw=4, k3=2, k5=-1)
    fig, _ = mixer.measure(str(tmp_path))
    assert abs(fig["drift_i_mv"]) < 2e-4 and abs(fig["drift_q_mv"]) < 2e-4
    assert fig["drift_frac"] < 2e-3


def test_tones_do_not_leak_into_the_drift(tmp_path):
    """A wanted of 1 V and a product of 20 mV on bin 3, with the residues of about 0.3 mV: no
    drift. Without the tones in the fit, the wanted alone would read as hundreds of mV."""
    big = 1.0
    extra = [(big, 4, 0.3), (0.02, 3, 1.0)]
    i = tones(T0, FC, NW, *extra, (A * db_down(41), 2, 0.5), (A * db_down(44), 1, 0.2))
    q = tones(T0, FC, NW, (big, 4, 0.3 + np.pi / 2), (0.02, 3, 2.0), (A * db_down(43), 2, 0.9),
              (A * db_down(39), 1, 1.2))
    make_run(tmp_path, i, q, kw=4, k3=2, k5=-1)
    fig, _ = mixer.measure(str(tmp_path))
    assert abs(fig["drift_i_mv"]) < 5e-4 and abs(fig["drift_q_mv"]) < 5e-4
    # the same per-period means fitted with a constant and a line only
    u = (np.arange(NW) + 0.5) / NW - 0.5
    wave = tones(T0, FC, NW, (big, 4, 0.3))(T0 + (u + 0.5) * TW)
    naive = np.polyfit(u, wave, 1)[0]
    assert abs(naive) > 0.05


def test_drift_known_answer_and_refusals():
    """p pairs of periods one window apart: tones on whole bins cancel, a ramp reads as its rise
    over one window, noise as sigma sqrt(2/p) of standard error."""
    nw, p, k = 40, 12, 8                                   # k grid points a period
    t = np.arange((nw + p) * k) / k                        # time in periods from p before the window
    waves = 0.3 + 0.2 * np.cos(2 * np.pi * 4 * t / nw + 0.4) + 0.01 * np.sin(2 * np.pi * t / nw)
    x = waves + 7e-3 * t / nw                              # 7 mV over a window
    d, se = mixer.drift(x, nw, p)
    assert d == pytest.approx(7e-3, rel=1e-9) and se < 1e-12
    assert mixer.drift(waves - 7e-3 * t / nw, nw, p)[0] == pytest.approx(-7e-3, rel=1e-9)
    assert abs(mixer.drift(waves, nw, p)[0]) < 1e-12
    # a decay: the change over one window, taken before the window
    tau = 5.0
    d, _ = mixer.drift(waves + 1e-3 * np.exp(-(t + 20) / tau), nw, p)
    means = (1e-3 * np.exp(-(t + 20) / tau)).reshape(nw + p, k).mean(axis=1)
    assert d == pytest.approx(np.mean(means[nw:] - means[:p]), rel=1e-9) and d < 0
    sigma = 1e-4
    noise = np.repeat(np.random.default_rng(3).normal(0, sigma, nw + p), k)
    d, se = mixer.drift(x + noise, nw, p)
    assert se == pytest.approx(sigma * np.sqrt(2 / p), rel=0.35)
    assert abs(d - 7e-3) < 4 * se
    with pytest.raises(mixer.MeasureError):
        mixer.drift(x[:-3], nw, p)                         # not whole periods
    with pytest.raises(mixer.MeasureError):
        mixer.drift(x[: (nw + 7) * k], nw, 7)              # fewer than 8 pairs
    assert mixer.drift_pairs(64, 40) == 13 and mixer.drift_pairs(64, 200) == 64
    with pytest.raises(mixer.MeasureError):
        mixer.drift_pairs(64, 23)                          # 7 pairs: too few


def test_too_short_a_settling_is_refused(tmp_path):
    make_run(tmp_path, *iq_plan(), kw=4, k3=2, k5=-1, settle_periods=10)
    res = run_cli(tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    assert "settling periods" in res.stderr


def test_no_residue_leaves_the_drift_unjudged(tmp_path):
    """No 5th residue: no window can be judged steady against it, and none is passed: either the
    measure stops (a residue under its floor) or drift_frac reads far above 0.1 for the row."""
    i = tones(T0, FC, NW, (A, 4, 0.1), (A * db_down(41), 2, 0.5))
    q = tones(T0, FC, NW, (A, 4, 0.1 + np.pi / 2), (A * db_down(43), 2, 0.9))
    make_run(tmp_path, i, q, kw=4, k3=2, k5=-1)
    res = run_cli(tmp_path)
    if res.returncode != 0:
        assert res.stdout == "" and "error" in res.stderr
    else:
        assert figures(res.stdout)["drift_frac"] > 0.1 and "the window drifts" in res.stderr


def test_printed_lines_keep_the_integers_and_six_digits():
    """The lines that the mixer's post and this command print, in the measure's order."""
    lines = mixer.figure_lines({"hr3_db": 41.23456789, "phase_order": 1, "imd_bin": 9,
                                "offset_i_mv": -0.0123456})
    assert lines == ["hr3_db = 41.2346", "phase_order = 1", "imd_bin = 9",
                     "offset_i_mv = -0.0123456"]
