"""layout.iq_coupling: the differential I-to-Q coupling from an extracted core side."""

import os
import subprocess
import sys

import pytest

from layout import iq_coupling as iq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# unequal couplings, one pair split over two elements and written in the other node order, one
# on a continuation line, and couplings to other nodes that must not count
NET = """* apus_core_side, extracted by Magic
.subckt apus_core_side VSS S L0 HIP HIN HQP HQN DR EQ
X0 x0_b VSS cap_cmim l=3.2u w=3.2u
Cw0 HIP HQP 1.0e-15
Cw1 HQN HIN 2.0f
Cw2 HIP HQN 0.25e-15
Cw3 HIN HQP 4.0e-15
Cw4 HQP HIN
+ 0.5e-15
Cw5 HIN HIP 9.0e-15
Cw6 HQP L0 3.0e-15
Cw7 HIP VSS 5.0e-15
.ends apus_core_side
"""


def terms(text):
    return {name: c for name, c, _ in iq.iq_terms(text.splitlines(True))}


def test_known_couplings_and_their_signs():
    t = terms(NET)
    assert t["c_ip_qp_ff"] == pytest.approx(1.0)
    assert t["c_in_qn_ff"] == pytest.approx(2.0)       # written HQN HIN, with a unit suffix
    assert t["c_ip_qn_ff"] == pytest.approx(0.25)
    assert t["c_in_qp_ff"] == pytest.approx(4.5)       # two elements, one continued
    assert t["iq_diff_ff"] == pytest.approx(1.0 + 2.0 - 0.25 - 4.5)


@pytest.mark.parametrize("pair, sign", [(("HIP", "HQP"), +1), (("HIN", "HQN"), +1),
                                        (("HIP", "HQN"), -1), (("HIN", "HQP"), -1)])
def test_each_term_moves_the_difference_with_its_sign(pair, sign):
    base = terms(NET)["iq_diff_ff"]
    more = NET.replace(".ends", f"Cx9 {pair[1]} {pair[0]} 1.5e-15\n.ends")
    assert terms(more)["iq_diff_ff"] - base == pytest.approx(sign * 1.5)


def test_same_pair_and_other_nodes_do_not_count():
    t = terms(NET)
    # HIN-HIP (9 fF), HQP-L0 and HIP-VSS are no I-to-Q terms
    assert sum(c for n, c in t.items() if n != "iq_diff_ff") == pytest.approx(7.75)


def test_a_port_with_no_coupling_reads_zero_but_a_missing_port_fails():
    t = terms(NET.replace("Cw2 HIP HQN 0.25e-15\n", ""))
    assert t["c_ip_qn_ff"] == 0.0
    gone = "\n".join(ln.replace(" HQN DR", " DR") for ln in NET.splitlines()
                     if not ln.startswith(("Cw1 ", "Cw2 ")))
    assert "HQN" not in gone
    with pytest.raises(iq.CouplingError, match="HQN"):
        terms(gone)


@pytest.mark.parametrize("line", ["Cw9 HIP HQP", "Cw9 HIP HQP 1.0x", "Cw9 HIP HQP abc",
                                  "Cw9 HIP HQP -1e-15"])
def test_garbled_c_line_fails(line):
    with pytest.raises(iq.CouplingError):
        terms(NET.replace(".ends", line + "\n.ends"))


def test_netlist_without_capacitors_fails():
    bare = "\n".join(ln for ln in NET.splitlines() if not ln.startswith(("C", "+")))
    with pytest.raises(iq.CouplingError):
        terms(bare)


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    src = tmp_path / "side.spice"
    src.write_text(NET)
    res = subprocess.run([sys.executable, "-m", "layout.iq_coupling", str(src)], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert "iq_diff_ff = -1.7500" in res.stdout
    res = subprocess.run([sys.executable, "-m", "layout.iq_coupling", str(tmp_path / "none")],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 1 and "error" in res.stderr
