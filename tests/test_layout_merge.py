"""layout.merge_fingers: parallel fingers of an extracted switch become one device."""

import os
import subprocess
import sys

import pytest

from layout import merge_fingers as mf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NET = """* test netlist
.subckt side VSS S L0 HIP
X1 S L0 b0 VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X2 b0 VSS cap_cmim l=3.2u w=3.2u
X3 b0 L0 S VSS sg13_lv_nmos ad=0.3p pd=2u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X4 HIP L0 b0 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.67u l=0.13u pre_layout=0
Cw0 S b0 1.5e-15
.ends side
"""


def merged(text):
    lines, fingers, devices = mf.merge(text.splitlines(True))
    assert fingers == sum(1 for ln in text.splitlines() if "sg13_lv_" in ln and ln[:1] in "Xx")
    return lines, devices


def mos(lines, name):
    line = next(ln for ln in lines if ln.startswith(name + " "))
    tokens = line.split()
    return tokens[1:5], {k: v for k, _, v in (t.partition("=") for t in tokens[6:])}


def test_two_fingers_one_flipped_known_answer():
    lines, devices = merged(NET)
    assert devices == 2                      # X1 + X3 (parallel, one flipped), X4 apart
    nets, p = mos(lines, "X1")
    assert nets == ["S", "L0", "b0", "VSS"]
    assert float(p["w"]) == pytest.approx(3.0e-6)
    assert p["ng"] == "2"
    # X3 is drawn b0 -> S: its as (0.285p) is on S, the merged drain; its ad (0.3p) on b0
    assert float(p["ad"]) == pytest.approx(0.285e-12 + 0.285e-12)
    assert float(p["as"]) == pytest.approx(0.51e-12 + 0.3e-12)
    assert float(p["pd"]) == pytest.approx(1.88e-6 + 1.88e-6)
    assert float(p["ps"]) == pytest.approx(3.68e-6 + 2e-6)
    assert p["l"] == "0.13u" and p["pre_layout"] == "0"
    assert not any(ln.startswith("X3 ") for ln in lines)


def test_other_lines_are_kept_in_place():
    lines, _ = merged(NET)
    assert "X2 b0 VSS cap_cmim l=3.2u w=3.2u" in lines
    assert "Cw0 S b0 1.5e-15" in lines
    assert lines[0] == "* test netlist" and lines[-1] == ".ends side"
    assert mos(lines, "X4")[1]["w"] == "6.7e-07"


def test_different_length_in_a_group_fails():
    bad = NET.replace("X3 b0 L0 S VSS sg13_lv_nmos ad=0.3p pd=2u as=0.285p ps=1.88u w=1.5u l=0.13u",
                      "X3 b0 L0 S VSS sg13_lv_nmos ad=0.3p pd=2u as=0.285p ps=1.88u w=1.5u l=0.26u")
    with pytest.raises(mf.MergeError):
        merged(bad)


@pytest.mark.parametrize("line", ["X9 S L0 b0 sg13_lv_nmos w=1u l=0.13u",
                                  "X9 S L0 b0 VSS sg13_lv_nmos w=1x l=0.13u",
                                  "X9 S L0 b0 VSS sg13_lv_nmos w=1u l=0.13u junk",
                                  "X9 S L0 b0 VSS sg13_lv_nmos l=0.13u"])
def test_garbled_mos_line_fails(line):
    with pytest.raises(mf.MergeError):
        merged(NET.replace(".ends side", line + "\n.ends side"))


def test_command_fails_on_a_missing_file_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    res = subprocess.run([sys.executable, "-m", "layout.merge_fingers", str(tmp_path / "none"),
                          str(out)], cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0 and "error" in res.stderr
    assert not out.exists()


def test_command_fails_on_a_netlist_without_mos(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(".subckt a VSS\nX2 b0 VSS cap_cmim l=3.2u w=3.2u\n.ends a\n")
    res = subprocess.run([sys.executable, "-m", "layout.merge_fingers", str(src),
                          str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0


def test_command_writes_a_marked_file(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(NET)
    out = tmp_path / "out.spice"
    res = subprocess.run([sys.executable, "-m", "layout.merge_fingers", str(src), str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert "3 fingers into 2 devices" in res.stdout
    assert out.read_text().startswith("* merged")


# one cell's share path as Magic extracts it: C_D's reset RD (D to DR on L0), its share switch TD
# (D to X on L4) and the mode switch ED (X to HS on EQ), two fingers each; TD and RD share the
# plate D, TD and ED the node X, ED and the C_S transfer switch TS the history node
SHARE = """* share path
.subckt side VSS L0 L4 EQ HQP DR
X1 x0_d L0 DR VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.67u l=0.13u pre_layout=0
X2 DR L0 x0_d VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.67u l=0.13u pre_layout=0
X3 x0_d L4 x0_x VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.67u l=0.13u pre_layout=0
X4 x0_d L4 x0_x VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.67u l=0.13u pre_layout=0
X5 x0_x EQ HQP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.67u l=0.13u pre_layout=0
X6 HQP EQ x0_x VSS sg13_lv_nmos ad=0.3p pd=3u as=0.1p ps=1u w=0.67u l=0.13u pre_layout=0
X7 x0_c L4 HQP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.67u l=0.13u pre_layout=0
.ends side
"""


def test_share_path_devices_stay_apart():
    lines, devices = merged(SHARE)
    assert devices == 4                      # RD, TD, ED, TS: none merged into another
    rd_nets, rd = mos(lines, "X1")
    assert rd_nets == ["x0_d", "L0", "DR", "VSS"] and rd["ng"] == "2"
    assert float(rd["w"]) == pytest.approx(1.34e-6)
    td_nets, td = mos(lines, "X3")
    assert td_nets == ["x0_d", "L4", "x0_x", "VSS"] and td["ng"] == "2"
    ed_nets, ed = mos(lines, "X5")
    assert ed_nets == ["x0_x", "EQ", "HQP", "VSS"] and ed["ng"] == "2"
    # X6 is drawn HQP -> x0_x: its as (0.1p) lies on x0_x, the merged drain
    assert float(ed["ad"]) == pytest.approx(0.2e-12)
    assert float(ed["as"]) == pytest.approx(0.4e-12)
    assert mos(lines, "X7")[0] == ["x0_c", "L4", "HQP", "VSS"]
