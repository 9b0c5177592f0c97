"""The I-to-Q coupling of the history tracks in the extracted core side (the design review, M4).

Each history node of one side couples to the other pair's nodes through its tracks. Side N's ports
are the same tracks with each output pair swapped, so at the top level both sides add the same
differential term, which leaks I into Q as a fraction of the history capacitance:

    iq_diff = C(I+,Q+) + C(I-,Q-) - C(I+,Q-) - C(I-,Q+)

(0.42 % of the 3.3 pF history nodes, 13.7 fF on one pair, took image rejection to 47.6 dB).
The common part of the four terms couples I's common mode to Q's and goes.

Reads the capacitance-only extraction of apus_core_side (C lines "Cname n1 n2 value", as Magic
writes them, continuation lines joined); sums every C element between each pair of the four
ports HIP HIN HQP HQN, in either order. A C line that does not parse, a port that appears nowhere
in the netlist, or a netlist with no C element is an error (exit 1): a reading that can't be
made is never a zero.

    python3 -m layout.iq_coupling build/extracted/apus_core_side.merged.spice
"""

import re
import sys

PORTS = ("HIP", "HIN", "HQP", "HQN")
TERMS = (("c_ip_qp_ff", "HIP", "HQP", +1), ("c_in_qn_ff", "HIN", "HQN", +1),
         ("c_ip_qn_ff", "HIP", "HQN", -1), ("c_in_qp_ff", "HIN", "HQP", -1))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?f?$",
                    re.IGNORECASE)


class CouplingError(ValueError):
    """An extracted netlist that can't be read."""


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise CouplingError(f"not a capacitance: {text!r}")
    unit = (m.group(2) or "").lower()
    return float(m.group(1)) * (1e6 if unit == "meg" else SCALE[unit])


def logical_lines(lines):
    """The netlist's lines with '+' continuations joined onto the line before."""
    out = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not out:
                raise CouplingError("a continuation line with nothing before it")
            out[-1] += " " + text[1:]
        else:
            out.append(text)
    return out


def couplings(lines):
    """{frozenset((a, b)): farads} over every C element between two of PORTS, and the set of
    nodes the netlist names. Raises CouplingError on a C line that does not parse."""
    pairs, nodes, n_cap = {}, set(), 0
    for text in logical_lines(lines):
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            nodes.update(tokens[2:])
            continue
        if head.startswith("."):
            continue
        if head[0] == "c":
            if len(tokens) < 4:
                raise CouplingError(f"a C line that does not parse: {text.strip()}")
            a, b = tokens[1], tokens[2]
            c = value(tokens[3])
            if c < 0:
                raise CouplingError(f"a negative capacitance: {text.strip()}")
            n_cap += 1
            nodes.update((a, b))
            if a in PORTS and b in PORTS and a != b:
                key = frozenset((a, b))
                pairs[key] = pairs.get(key, 0.0) + c
        else:
            nodes.update(t for t in tokens[1:] if "=" not in t)
    if n_cap == 0:
        raise CouplingError("no C element: not a capacitance extraction")
    missing = [p for p in PORTS if p not in nodes]
    if missing:
        raise CouplingError(f"history node(s) {', '.join(missing)} not in the netlist")
    return pairs


def iq_terms(lines):
    """[(name, femtofarads, sign)] for the four terms, then ('iq_diff_ff', sum, 0)."""
    pairs = couplings(lines)
    terms = [(name, 1e15 * pairs.get(frozenset((a, b)), 0.0), sign)
             for name, a, b, sign in TERMS]
    diff = sum(sign * c for _, c, sign in terms)
    return terms + [("iq_diff_ff", diff, 0)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m layout.iq_coupling EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            terms = iq_terms(fh.readlines())
    except (OSError, CouplingError) as exc:
        print(f"iq_coupling: error: {exc}", file=sys.stderr)
        return 1
    for name, c, _ in terms:
        print(f"{name} = {c:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
