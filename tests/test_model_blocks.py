"""model.blocks: the readers of the block benches' outputs and the figures made from them."""

import math
import os

import numpy as np
import pytest

from model import blocks

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as fh:
        return fh.read()


# ---------------------------------------------------------------- readers

def test_read_figures_known():
    fig = blocks.read_figures("x\nob_gain = 0.951988\n  ob_noise = 8.72954E-09\nother = 3\n",
                              ["ob_gain", "ob_noise"])
    assert fig == {"ob_gain": 0.951988, "ob_noise": 8.72954e-09}


@pytest.mark.parametrize("text", [
    "ob_gain = 0.95\n",                          # ob_noise missing
    "ob_gain = 0.95\nob_noise = $&nv\n",         # an echo of a vector that was never made
    "ob_gain = 0.95\nob_noise = nan\n",          # not finite
    "ob_gain = 0.95\nob_gain = 0.96\nob_noise = 1e-9\n",   # printed twice
    "ob_gain = \nob_noise = 1e-9\n",             # empty
])
def test_read_figures_garbled(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(text, ["ob_gain", "ob_noise"])


def test_read_table_known():
    t = blocks.read_table(case("model_table.dat"), ("frequency", "h_re", "h_im"))
    assert list(t["frequency"]) == [1e6, 1e7, 1e8]
    assert t["h_re"][1] == 0.5 and t["h_im"][1] == -0.25


def test_read_table_garbled_or_missing():
    with pytest.raises(blocks.BlockError):
        blocks.read_table(case("model_table_garbled.dat"), ("frequency", "h_re", "h_im"))
    with pytest.raises(blocks.BlockError):     # other columns than asked for
        blocks.read_table(case("model_table.dat"), ("frequency", "h_im", "h_re"))
    with pytest.raises(blocks.BlockError):
        blocks.read_table(case("model_no_such_file.dat"), ("frequency", "h_re", "h_im"))


# ---------------------------------------------------------------- figures

def test_fit_tau_one_pole():
    f = np.logspace(6, 11, 101)
    tau = 20e-12
    r = 1 / (1 + 2j * np.pi * f * tau)
    assert blocks.fit_tau(f, r) == pytest.approx(tau, rel=1e-9)
    # a pole on the other side of the plate (r = 1 + j w tau) has no positive tau
    with pytest.raises(blocks.BlockError):
        blocks.fit_tau(f, 1 + 2j * np.pi * f * tau)


class FakeRunner:
    """Stands in for blocks.Runner: returns a prepared log for a bench."""

    def __init__(self, text):
        self.text = text

    def bench(self, name, outputs=(), sets=None, params=None):
        self.sets = sets
        return self.text


def test_pgen_edges_from_log():
    pg = blocks.pgen(FakeRunner(read("model_pgen.log")))
    assert pg["fc"] == 400e6
    tf = np.array([2.83394e-10, 5.96708e-10, 9.09238e-10, 1.2215e-09, 1.53404e-09, 1.8467e-09,
                   2.1592e-09, 2.47062e-09])
    want = tf - np.arange(8) / (8 * 400e6)
    want -= want.mean()
    assert np.allclose(pg["edge"], want, atol=1e-16)
    assert abs(pg["edge"].mean()) < 1e-18
    assert pg["edge"][7] < 0 < pg["edge"][1]      # L7 falls early, L1 late, at tt
    assert pg["high"] == pytest.approx(2.8087e-10, rel=1e-3)
    fall = np.mean([2.6081e-11, 2.71929e-11, 2.72051e-11, 2.68899e-11, 2.69365e-11, 2.71741e-11,
                    2.71741e-11, 2.53513e-11])
    assert pg["slew"] == pytest.approx(0.8 * 1.2 / fall, rel=1e-9)


def test_pgen_garbled_log_fails():
    with pytest.raises(blocks.BlockError):
        blocks.pgen(FakeRunner(read("model_pgen_garbled.log")))


def core_log(vs, held, end, tau, d=(0.26, 0.35, 40e-12, 0.35, 0.255, 55e-12)):
    """A model_core log; d: C_D's (reset from, reset to, reset tau, held, share end, share tau)."""
    lines = ["co_vcm = 0.25"]
    for i in (0, 1):
        lines.append(f"co_vs_{i} = {vs[i]}")
        for c in ("b", "s"):
            lines += [f"co_held_{c}_{i} = {held[i]}", f"co_end_{c}_{i} = {end[i]}",
                      f"co_tau_{c}_{i} = {tau[i]}"]
    for name, v in zip(("co_rst0_d", "co_rst1_d", "co_taur_d", "co_held_d", "co_end_d",
                        "co_tau_d"), d):
        lines.append(f"{name} = {v}")
    return "\n".join(lines) + "\n"


def test_core_injection_known_answer():
    # held = vs + 0.03 (vs - 0.25) - 0.04: gain +0.03, offset -40 mV at VCM
    vs = (0.2, 0.3)
    held = [v + 0.03 * (v - 0.25) - 0.04 for v in vs]
    end = (0.25, 0.251)          # the first run's share moves the plate farther
    runner = FakeRunner(core_log(vs, held, end, (30e-12, 1e-12)))
    co = blocks.core(runner, NETS_X)
    assert runner.sets == {"plate_b": "xdut.x0_b", "plate_c": "xdut.x0_c", "plate_d": "xdut.a_0_d#"}
    for cap in ("B", "S"):
        assert co["gain"][cap] == pytest.approx(0.03, abs=1e-9)
        assert co["offset"][cap] == pytest.approx(-0.04, abs=1e-9)
        assert co["tau"][cap] == 30e-12
    assert co["tau"]["D"] == 55e-12 and co["tau_reset"] == 40e-12     # not swapped
    runner = FakeRunner(core_log(vs, held, end, (30e-12, 1e-12)))
    blocks.core(runner, {(0, "B"): "x0.b", (0, "S"): "x0.c", (0, "D"): "x0.d"})
    assert runner.sets == {"plate_b": "xdut.x0.b", "plate_c": "xdut.x0.c", "plate_d": "xdut.x0.d"}


def test_core_share_too_small_fails():
    vs = (0.2, 0.3)
    runner = FakeRunner(core_log(vs, (0.16, 0.26), (0.165, 0.255), (30e-12, 30e-12)))
    with pytest.raises(blocks.BlockError):
        blocks.core(runner, NETS_X)


@pytest.mark.parametrize("d, why", [
    ((0.34, 0.35, 40e-12, 0.35, 0.255, 55e-12), "reset"),      # C_D's reset moves it 10 mV
    ((0.26, 0.35, 40e-12, 0.35, 0.345, 55e-12), "share"),      # its share 5 mV
    ((0.26, 0.35, -4e-12, 0.35, 0.255, 55e-12), "reset"),      # a negative time constant
    ((0.26, 0.35, 40e-12, 0.35, 0.255, 2e-9), "share"),        # a share slower than the phase
])
def test_core_share_capacitor_figures_checked(d, why):
    vs = (0.2, 0.3)
    held = [v - 0.04 for v in vs]
    runner = FakeRunner(core_log(vs, held, (0.25, 0.251), (30e-12, 1e-12), d))
    with pytest.raises(blocks.BlockError, match=why):
        blocks.core(runner, NETS_X)


def test_core_share_capacitor_figure_missing_fails():
    text = core_log((0.2, 0.3), (0.16, 0.26), (0.25, 0.251), (30e-12, 1e-12))
    runner = FakeRunner("\n".join(ln for ln in text.splitlines() if "co_taur_d" not in ln))
    with pytest.raises(blocks.BlockError, match="co_taur_d"):
        blocks.core(runner, NETS_X)


def obuf_log(**over):
    fig = dict(ob_gain=0.95, ob_noise=5e-9, ob_noise_pin=8.6e-9, ob_current_ma=0.378,
               ob_vgs_v=0.51, ob_headroom_v=0.29)
    fig.update(over)
    return "".join(f"{k} = {v}\n" for k, v in fig.items() if v is not None)


def test_obuf_known_answer():
    runner = FakeRunner(obuf_log())
    ob = blocks.obuf(runner, 3.2e-12, 1.6e3)
    assert ob["gain"] == 0.95
    assert ob["noise"] == pytest.approx(25e-18) and ob["noise_pin"] == pytest.approx(73.96e-18)
    assert ob["current"] == pytest.approx(0.378e-3) and ob["headroom"] == 0.29


@pytest.mark.parametrize("over", [dict(ob_noise=None), dict(ob_noise=0.0), dict(ob_gain=-0.9),
                                  dict(ob_current_ma="nan")])
def test_obuf_garbled_fails(over):
    with pytest.raises(blocks.BlockError):
        blocks.obuf(FakeRunner(obuf_log(**over)), 3.2e-12, 1.6e3)


def test_skew_sigma_pelgrom():
    # 18u x 0.13u switch: 3.9 mV um / sqrt(2.34 um2) = 2.55 mV; driver NMOS 40u x 0.13u: 1.71 mV;
    # pre-driver PMOS 24u x 0.13u: 2.2 / sqrt(3.12) = 1.25 mV; in power 3.31 mV over 36 V/ns
    s = blocks.skew_sigma(36e9, blocks.SW_B)
    dv = math.sqrt((3.9e-3 / math.sqrt(18 * 0.13)) ** 2 + (3.9e-3 / math.sqrt(40 * 0.13)) ** 2
                   + (2.2e-3 / math.sqrt(24 * 0.13)) ** 2)
    assert s == pytest.approx(dv / 36e9, rel=1e-12)
    assert 0.08e-12 < s < 0.1e-12
    assert blocks.skew_sigma(36e9, blocks.SW_S) > s     # the narrower switch of C_S


NETS_X = {(0, "B"): "x0_b", (0, "S"): "x0_c", (0, "D"): "a_0_d#"}


def test_plate_nodes():
    assert blocks.plate_nodes(NETS_X)["plate_nc"] == "xcn.x0_c"
    nodes = blocks.plate_nodes({(0, "B"): "x0.b", (0, "S"): "x0.c", (0, "D"): "x0.d"})
    assert nodes == {"plate_pb": "xcp.x0.b", "plate_pc": "xcp.x0.c",
                     "plate_nb": "xcn.x0.b", "plate_nc": "xcn.x0.c"}
