"""model.netlist: the core's capacitors read from the schematic and from an extracted netlist."""

import os

import pytest

from model import netlist as nl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# one cap_cmim of each size: made-up corner values, distinct so that a swap shows
CMIM = {(3.2, 3.2): 16e-15, (1.31, 1.31): 3e-15, (2.5, 2.5): 9e-15, (1.8, 1.8): 6e-15,
        (1.15, 1.15): 2.2e-15, (45.9, 45.9): 3.2e-12}


def schematic_text():
    text = ""
    for cell in ("apus_core_side", "apus_hist"):
        with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as fh:
            text += fh.read()
    return text


def test_spice_number():
    assert nl.spice_number("3.2u") == pytest.approx(3.2e-6)
    assert nl.spice_number("1.30017e-14") == pytest.approx(1.30017e-14)
    assert nl.spice_number("4.6f") == pytest.approx(4.6e-15)
    assert nl.spice_number("2meg") == pytest.approx(2e6)
    assert nl.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(nl.NetlistError):
        nl.spice_number("u3")


def test_schematic_known_answer():
    caps = nl.core_caps(schematic_text())
    assert caps["kind"] == "schematic"
    assert nl.cmim_sizes(caps) == [(3.2, 3.2), (45.9, 45.9)]
    c_plate, c_hist = nl.capacitances(caps, CMIM)
    assert len(c_plate) == 48
    for side in ("P", "N"):
        for k in range(8):
            assert c_plate[(side, k, "B")] == pytest.approx(12 * 16e-15)   # 12 units, no trim
            assert c_plate[(side, k, "S")] == pytest.approx(5 * 16e-15)
            assert c_plate[(side, k, "D")] == pytest.approx(7 * 16e-15)   # 7 units, no trim
    assert {k: n for (k, c), n in caps["nets"].items() if c == "D"} == {
        k: f"x{k}_d" for k in range(8)}
    assert caps["nets"][(5, "B")] == "x5_b" and caps["nets"][(5, "S")] == "x5_c"
    assert c_hist == pytest.approx({"IP": 3.2e-12, "IN": 3.2e-12, "QP": 3.2e-12, "QN": 3.2e-12})


def test_extracted_case():
    with open(os.path.join(CASES, "model_core_extracted.spice")) as fh:
        caps = nl.core_caps(fh.read())
    assert caps["kind"] == "extracted"
    c_plate, c_hist = nl.capacitances(caps, CMIM)
    # cell 0: C_B two units, a 2 fF wire to VSS and a 1 fF coupling to C_S; C_S one unit + that 1 fF
    assert c_plate[("P", 0, "B")] == pytest.approx(2 * 16e-15 + 2e-15 + 1e-15)
    assert c_plate[("N", 0, "S")] == pytest.approx(16e-15 + 1e-15)
    assert c_plate[("P", 5, "B")] == pytest.approx(16e-15 + 3e-15)
    # HIP carries 5 fF to VSS and 4 fF to HIN in one side; top node IP gets side P's HIP and
    # side N's HIN (4 fF coupling), IN gets side P's HIN (4 fF) and side N's HIP (9 fF)
    assert c_hist["IP"] == pytest.approx(3.2e-12 + 9e-15 + 4e-15)
    assert c_hist["IN"] == pytest.approx(3.2e-12 + 4e-15 + 9e-15)
    assert c_hist["QP"] == pytest.approx(3.2e-12)
    # C_D found by its switches on unlabelled nets: one 3.2 um unit and the 2.5 um trim each,
    # cell 3's with 1.5 fF of wiring
    assert {k: n for (k, c), n in caps["nets"].items() if c == "D"} == {
        k: f"a_{k}_d#" for k in range(8)}
    assert c_plate[("P", 0, "D")] == pytest.approx(16e-15 + 9e-15)
    assert c_plate[("N", 3, "D")] == pytest.approx(16e-15 + 9e-15 + 1.5e-15)


def extracted_text():
    with open(os.path.join(CASES, "model_core_extracted.spice")) as fh:
        return fh.read()


def test_share_capacitor_found_whatever_its_name():
    """Renaming cell 5's C_D net (schematic or extracted) changes nothing; the name is not read."""
    text = extracted_text().replace("a_5_d#", "zz9")
    caps = nl.core_caps(text)
    assert caps["nets"][(5, "D")] == "zz9"
    sch = nl.core_caps(schematic_text().replace(" x2_d ", " qq "))
    assert sch["nets"][(2, "D")] == "qq" and sch["kind"] == "schematic"


@pytest.mark.parametrize("garble, why", [
    # the old side: no DR and EQ ports, no share capacitors
    (lambda t: t.replace("HIP HIN HQP HQN DR EQ", "HIP HIN HQP HQN"), "DR and EQ"),
    # cell 2's mode switch lands on HQP, not on HIN where its C_S goes
    (lambda t: t.replace("X142 HIN EQ a_2_x#", "X142 HQP EQ a_2_x#"), "cell 2"),
    # cell 6's reset switch on the wrong phase line (L7): cell 6 has none, cell 7 two candidates
    (lambda t: t.replace("X126 a_6_d# L6 DR", "X126 a_6_d# L7 DR"), "cell 6"),
    # cell 4's C_D without its cmim: its net holds no capacitor
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith(("X104 ", "X114 "))),
     "cell 4"),
    # cell 1's share switch gated by its own sampling phase
    (lambda t: t.replace("X131 a_1_x# L5 a_1_d#", "X131 a_1_x# L1 a_1_d#"), "cell 1"),
])
def test_share_capacitor_miswired_fails(garble, why):
    with pytest.raises(nl.NetlistError, match=why):
        nl.core_caps(garble(extracted_text()))


def test_missing_plate_fails():
    with open(os.path.join(CASES, "model_core_extracted.spice")) as fh:
        text = fh.read()
    # drop cell 7's C_S plate
    text = "\n".join(ln for ln in text.splitlines() if "x7_c" not in ln)
    with pytest.raises(nl.NetlistError):
        nl.core_caps(text)


def test_garbled_fails():
    text = schematic_text()
    with pytest.raises(nl.NetlistError):          # a cap_cmim without its length
        nl.core_caps(text.replace("XS4 C VSS cap_cmim w=3.2u l=3.2u", "XS4 C VSS cap_cmim w=3.2u"))
    with pytest.raises(nl.NetlistError):          # apus_hist missing
        nl.core_caps(text.split(".subckt apus_hist")[0])
    with pytest.raises(nl.NetlistError):          # no value for a size
        nl.capacitances(nl.core_caps(text), {(3.2, 3.2): 16e-15})
