"""The weight table of the core (the architecture, Clock and weight plan) as data.

Cell k (k = 0..7) tracks the RF node during phase Lk, samples at its falling edge (time k/(8 fc)
within a carrier period) and transfers on phase L((k+4) mod 8), half a period later. Its weight
angle is 22.5 + 45k degrees: I weight cos, Q weight sin. C_B (12 units) carries the larger
magnitude, C_S (5 units) the smaller; 12:5 stands in for (1 + sqrt 2):1.

TABLE_P[k] = (target of C_B, target of C_S) for side P (RF+); a target is (output, polarity).
Side N sends each capacitor to the opposite polarity, so on the differential outputs both sides add.
"""

import numpy as np

NCELLS = 8
B_UNITS = 12
S_UNITS = 5

TABLE_P = (
    (("I", +1), ("Q", +1)),   # k = 0,  22.5 deg
    (("Q", +1), ("I", +1)),   # k = 1,  67.5 deg
    (("Q", +1), ("I", -1)),   # k = 2, 112.5 deg
    (("I", -1), ("Q", +1)),   # k = 3, 157.5 deg
    (("I", -1), ("Q", -1)),   # k = 4, 202.5 deg
    (("Q", -1), ("I", -1)),   # k = 5, 247.5 deg
    (("Q", -1), ("I", +1)),   # k = 6, 292.5 deg
    (("I", +1), ("Q", -1)),   # k = 7, 337.5 deg
)


def angle_deg(k):
    return 22.5 + 45.0 * k


def transfer_phase(k):
    """Phase line on which cell k shares its charge with the history capacitor."""
    return (k + 4) % NCELLS


def target(k, cap, side="P"):
    """(output, polarity) that capacitor cap ('B' or 'S') of cell k goes to on side 'P' or 'N'."""
    out, pol = TABLE_P[k][0 if cap == "B" else 1]
    return out, pol if side == "P" else -pol


def cap_to(output, k):
    """(cap, polarity) of the capacitor of cell k that side P sends to output 'I' or 'Q'."""
    for cap in ("B", "S"):
        out, pol = target(k, cap, "P")
        if out == output:
            return cap, pol
    raise ValueError(f"cell {k} sends nothing to {output}")


def weights(output, b_units=B_UNITS, s_units=S_UNITS):
    """Signed weight (units) of each cell's sample on the differential output 'I' or 'Q'."""
    size = {"B": b_units, "S": s_units}
    return np.array([pol * size[cap] for cap, pol in (cap_to(output, k) for k in range(NCELLS))],
                    dtype=float)


def sideband_sign(order=None):
    """+1 if a tone at fc + d comes out at +d of I - jQ, -1 if at -d, from the table.

    order[k] is the slot (0..7, in eighths of a period) at which cell k samples; by default the
    phases run in time order L0..L7. Ideal sampling of exp(j 2 pi (fc + d) t) gives, on I - jQ,
    exp(j 2 pi d t) sum_k (wI - j wQ)_k exp(j 2 pi slot_k / 8) (the +d term); the conjugate half of
    a real tone gives the -d term with exp(-j 2 pi slot_k / 8).
    """
    slots = np.arange(NCELLS) if order is None else np.asarray(order)
    z = weights("I") - 1j * weights("Q")
    plus = abs(np.sum(z * np.exp(2j * np.pi * slots / NCELLS)))
    minus = abs(np.sum(z * np.exp(-2j * np.pi * slots / NCELLS)))
    if np.isclose(plus, minus):
        raise ValueError("the table gives no sideband: I and Q are not in quadrature")
    return 1 if plus > minus else -1
