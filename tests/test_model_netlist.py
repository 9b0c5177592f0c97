"""model.netlist: the core's capacitors read from the schematic and from an extracted netlist."""

import os

import pytest

from model import netlist as nl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# one cap_cmim of each size: made-up corner values, distinct so that a swap shows
CMIM = {(3.2, 3.2): 16e-15, (1.31, 1.31): 3e-15, (45.9, 45.9): 3.2e-12}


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
    assert nl.cmim_sizes(caps) == [(1.31, 1.31), (3.2, 3.2), (45.9, 45.9)]
    c_plate, c_hist = nl.capacitances(caps, CMIM)
    assert len(c_plate) == 32
    for side in ("P", "N"):
        for k in range(8):
            assert c_plate[(side, k, "B")] == pytest.approx(12 * 16e-15 + 3e-15)   # 12 units + trim
            assert c_plate[(side, k, "S")] == pytest.approx(5 * 16e-15)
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
