"""layout.node_balance: each history node's differential-mode wiring capacitance and the imbalance
at the top level, from an extracted core side."""

import os
import subprocess
import sys

import pytest

from layout import iq_coupling as iq
from layout import node_balance as nb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Known answers (fF): HIP 2 x 1.0 + 3.0 + 1.0 + 0.25 = 6.25, HIN 2 x 1.0 + 0.5 = 2.5,
# HQP 2 x 2.0 + 1.5 = 5.5, HQN 2 x 2.0 + 0.25 = 4.25; at the top level I 8.75, Q 9.75.
# Devices (a MIM unit, a switch on HIP) and a C element with both ends on one net do not count;
# one coupling is written in the other node order and one on a continuation line.
NET = """* apus_core_side, extracted by Magic
.subckt apus_core_side VSS S L0 HIP HIN HQP HQN DR EQ
X0 x0_b VSS cap_cmim l=3.2u w=3.2u
X1 HIP L0 x0_b VSS sg13_lv_nmos w=4u l=0.13u
Cw0 HIP HIN 1.0e-15
Cw1 HIP VSS 3.0f
Cw2 VSS HIN 0.5e-15
Cw3 HQN HQP 2.0e-15
Cw4 HQP L0
+ 1.5e-15
Cw5 HIP HQN 0.25e-15
Cw6 HIP VSS 1.0e-15
Cw7 HIN HIN 5.0e-15
.ends apus_core_side
"""


def figures(text):
    return dict(nb.balance(text.splitlines(True))[0])


def test_known_totals_and_top_level_sums():
    f = figures(NET)
    assert f["c_hip_ff"] == pytest.approx(6.25)
    assert f["c_hin_ff"] == pytest.approx(2.5)
    assert f["c_hqp_ff"] == pytest.approx(5.5)
    assert f["c_hqn_ff"] == pytest.approx(4.25)
    # side N swaps each pair: I+ is P's HIP with N's HIN, so each I node carries HIP + HIN
    assert f["c_i_top_ff"] == pytest.approx(8.75)
    assert f["c_q_top_ff"] == pytest.approx(9.75)
    assert f["hist_imbalance_ff"] == pytest.approx(1.0)


def test_own_pair_coupling_counts_twice_and_the_other_pair_once():
    only = ".subckt apus_core_side HIP HIN HQP HQN\nC0 HIP HIN 1.0e-15\n.ends\n"
    f = figures(only)
    assert (f["c_hip_ff"], f["c_hin_ff"]) == (pytest.approx(2.0), pytest.approx(2.0))
    assert (f["c_hqp_ff"], f["c_hqn_ff"]) == (0.0, 0.0)
    assert f["c_i_top_ff"] == pytest.approx(4.0)
    assert f["hist_imbalance_ff"] == pytest.approx(4.0)
    cross = ".subckt apus_core_side HIP HIN HQP HQN\nC0 HQP HIP 1.0e-15\n.ends\n"
    f = figures(cross)
    assert (f["c_hip_ff"], f["c_hqp_ff"]) == (pytest.approx(1.0), pytest.approx(1.0))
    assert (f["c_hin_ff"], f["c_hqn_ff"]) == (0.0, 0.0)
    assert f["hist_imbalance_ff"] == pytest.approx(0.0)


@pytest.mark.parametrize("extra, i_top, q_top, imbalance", [
    ("", 8.75, 9.75, 1.0),                            # Q heavier
    ("Cx9 HIN VSS 3.0e-15", 11.75, 9.75, 2.0),        # I heavier
    ("Cx9 HQN L0 1.0e-15", 8.75, 10.75, 2.0),         # Q heavier, by a node of the other side
    ("Cx9 L0 HIP 1.0e-15", 9.75, 9.75, 0.0),          # equal
])
def test_imbalance_in_either_order(extra, i_top, q_top, imbalance):
    f = figures(NET.replace(".ends", extra + "\n.ends") if extra else NET)
    assert f["c_i_top_ff"] == pytest.approx(i_top)
    assert f["c_q_top_ff"] == pytest.approx(q_top)
    assert f["hist_imbalance_ff"] == pytest.approx(imbalance)


def test_contributions_by_other_net():
    contrib = nb.balance(NET.splitlines(True))[1]
    assert contrib["HIP"] == pytest.approx({"HIN": 2.0, "VSS": 4.0, "HQN": 0.25})
    assert contrib["HIN"] == pytest.approx({"HIP": 2.0, "VSS": 0.5})
    assert contrib["HQP"] == pytest.approx({"HQN": 4.0, "L0": 1.5})
    assert contrib["HQN"] == pytest.approx({"HQP": 4.0, "HIP": 0.25})


def test_a_node_with_no_coupling_reads_zero_but_a_missing_node_fails():
    f = figures(NET.replace("Cw2 VSS HIN 0.5e-15\n", "").replace("Cw0 HIP HIN", "Cw0 HIP S"))
    assert f["c_hin_ff"] == 0.0
    gone = NET.replace(" HQN DR", " DR").replace("Cw3 HQN HQP", "Cw3 S HQP").replace(
        "Cw5 HIP HQN", "Cw5 HIP S")
    assert "HQN" not in gone
    with pytest.raises(iq.CouplingError, match="HQN"):
        figures(gone)


@pytest.mark.parametrize("line", ["Cw9 HIP HQP", "Cw9 HIP HIN 1.0x", "Cw9 HQP HQN abc",
                                  "Cw9 HIP VSS -1e-15"])
def test_garbled_c_line_fails(line):
    with pytest.raises(iq.CouplingError):
        figures(NET.replace(".ends", line + "\n.ends"))


def test_netlist_without_capacitors_fails():
    bare = "\n".join(ln for ln in NET.splitlines() if not ln.startswith(("C", "+")))
    with pytest.raises(iq.CouplingError, match="no C element"):
        figures(bare)


def run(path):
    return subprocess.run([sys.executable, "-m", "layout.node_balance", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures_then_contributions(tmp_path):
    src = tmp_path / "side.spice"
    src.write_text(NET)
    res = run(src)
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert lines[:7] == ["c_hip_ff = 6.2500", "c_hin_ff = 2.5000", "c_hqp_ff = 5.5000",
                         "c_hqn_ff = 4.2500", "c_i_top_ff = 8.7500", "c_q_top_ff = 9.7500",
                         "hist_imbalance_ff = 1.0000"]
    rest = lines[7:]
    assert not any("=" in ln for ln in rest)
    assert rest[1:4] == ["HIP  VSS  4.000", "HIP  HIN  2.000", "HIP  HQN  0.250"]
    assert "HQP  HQN  4.000" in rest


@pytest.mark.parametrize("text", [None, NET.replace("Cw1 HIP VSS 3.0f", "Cw1 HIP VSS 3.0q"),
                                  NET.replace(" HIN HQP", " HQP").replace("HIN", "S"),
                                  "\n".join(ln for ln in NET.splitlines()
                                            if not ln.startswith(("C", "+")))])
def test_command_fails_on_missing_or_unreadable_input(tmp_path, text):
    src = tmp_path / "side.spice"
    if text is not None:
        src.write_text(text)
    res = run(src)
    assert res.returncode == 1
    assert "node_balance: error" in res.stderr and res.stdout == ""
