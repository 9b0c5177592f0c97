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


def core_log(vs, held, end, tau):
    lines = ["co_vcm = 0.25"]
    for i in (0, 1):
        lines.append(f"co_vs_{i} = {vs[i]}")
        for c in ("b", "s"):
            lines += [f"co_held_{c}_{i} = {held[i]}", f"co_end_{c}_{i} = {end[i]}",
                      f"co_tau_{c}_{i} = {tau[i]}"]
    return "\n".join(lines) + "\n"


def test_core_injection_known_answer():
    # held = vs + 0.03 (vs - 0.25) - 0.04: gain +0.03, offset -40 mV at VCM
    vs = (0.2, 0.3)
    held = [v + 0.03 * (v - 0.25) - 0.04 for v in vs]
    end = (0.25, 0.251)          # the first run's share moves the plate farther
    runner = FakeRunner(core_log(vs, held, end, (30e-12, 1e-12)))
    co = blocks.core(runner, "extracted")
    assert runner.sets == {"plate_b": "xdut.x0_b", "plate_c": "xdut.x0_c"}
    for cap in ("B", "S"):
        assert co["gain"][cap] == pytest.approx(0.03, abs=1e-9)
        assert co["offset"][cap] == pytest.approx(-0.04, abs=1e-9)
        assert co["tau"][cap] == 30e-12
    runner = FakeRunner(core_log(vs, held, end, (30e-12, 1e-12)))
    blocks.core(runner, "schematic")
    assert runner.sets == {"plate_b": "xdut.x0.b", "plate_c": "xdut.x0.c"}


def test_core_share_too_small_fails():
    vs = (0.2, 0.3)
    runner = FakeRunner(core_log(vs, (0.16, 0.26), (0.165, 0.255), (30e-12, 30e-12)))
    with pytest.raises(blocks.BlockError):
        blocks.core(runner, "extracted")


def test_skew_sigma_pelgrom():
    # 18u x 0.13u switch: 3.9 mV um / sqrt(2.34 um2) = 2.55 mV; driver NMOS 40u x 0.13u: 1.71 mV;
    # pre-driver PMOS 24u x 0.13u: 2.2 / sqrt(3.12) = 1.25 mV; in power 3.31 mV over 36 V/ns
    s = blocks.skew_sigma(36e9, blocks.SW_B)
    dv = math.sqrt((3.9e-3 / math.sqrt(18 * 0.13)) ** 2 + (3.9e-3 / math.sqrt(40 * 0.13)) ** 2
                   + (2.2e-3 / math.sqrt(24 * 0.13)) ** 2)
    assert s == pytest.approx(dv / 36e9, rel=1e-12)
    assert 0.08e-12 < s < 0.1e-12
    assert blocks.skew_sigma(36e9, blocks.SW_S) > s     # the narrower switch of C_S


def test_plate_nodes():
    assert blocks.plate_nodes("extracted")["plate_nc"] == "xcn.x0_c"
    assert blocks.plate_nodes("schematic")["plate_pb"] == "xcp.x0.b"
