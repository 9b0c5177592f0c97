"""The differential-mode wiring capacitance of each history node in the extracted core side, and
the imbalance between them at the top level (the design review, N1).

Each history node's capacitance sets its pole; the I and Q poles must be equal, or the wanted
signal gets a gain and phase error between I and Q and leaks into the image. In differential mode a
node X moves against its own pair's other node X' (HIP against HIN, HQP against HQN) and every
other net is counted as still, so its wiring capacitance is

    c(X) = sum of C(X, Y) over every other net Y  +  C(X, X')

(the coupling to X' counted twice: the voltage across it is twice X's swing). Side N is the same
drawn side with each output pair swapped, so at the top level I+ is side P's HIP with side N's
HIN, and so on:

    c(I+) = c(I-) = c(HIP) + c(HIN)        c(Q+) = c(Q-) = c(HQP) + c(HQN)
    hist_imbalance = max - min of the four top-level node totals

About 0.3 % between the I and Q nodes' 3.3 pF (10.7 fF) held image rejection near 59 dB; 1 fF,
0.03 %, is near 70 dB.

Reads the capacitance-only extraction of apus_core_side (C lines "Cname n1 n2 value", continuation
lines joined) with layout.iq_coupling's reader and under its rules: a C line that does not parse, a
history node that appears nowhere in the netlist, or a netlist with no C element is an error (exit
1): a reading that can't be made is never a zero. C elements only: the MIM units and the switches'
junctions are devices, not wiring. After the figures, each node's five largest contributions by
the other net's name (as counted in the node's total, so the own pair's coupling doubled), so that
a layout change can be aimed.

    python3 -m layout.node_balance build/extracted/apus_core_side.merged.spice
"""

import sys

from layout.iq_coupling import PORTS, CouplingError, couplings, logical_lines, value

# each history node's own pair's other node: it moves opposite in differential mode
PARTNER = {"HIP": "HIN", "HIN": "HIP", "HQP": "HQN", "HQN": "HQP"}
# the top-level node that each side's port lands on (side N is drawn side P with each pair swapped)
TOP_OF_PORT = {"P": {"HIP": "IP", "HIN": "IN", "HQP": "QP", "HQN": "QN"},
               "N": {"HIP": "IN", "HIN": "IP", "HQP": "QN", "HQN": "QP"}}
TOP_NODES = ("IP", "IN", "QP", "QN")
SHOWN = 5


def contributions(lines):
    """{port: {other net: farads as counted in the port's total}} for the four history nodes.
    The netlist is first read by layout.iq_coupling.couplings, which raises CouplingError on a C
    line that does not parse, a history node missing, or no C element."""
    couplings(lines)
    out = {p: {} for p in PORTS}
    for text in logical_lines(lines):
        tokens = text.split()
        if not tokens or tokens[0].startswith("*") or tokens[0][0].lower() != "c":
            continue
        a, b, c = tokens[1], tokens[2], value(tokens[3])
        if a == b:
            continue                              # both plates on one net: no charge moves
        for x, y in ((a, b), (b, a)):
            if x in out:
                weight = 2.0 if PARTNER[x] == y else 1.0
                out[x][y] = out[x].get(y, 0.0) + weight * c
    return out


def balance(lines):
    """(figures, contributions): figures is [(name, femtofarads)] for the four side nodes, the
    top-level I and Q nodes and the imbalance; contributions as contributions(), in fF."""
    contrib = {p: {y: 1e15 * c for y, c in d.items()} for p, d in contributions(lines).items()}
    side = {p: sum(contrib[p].values()) for p in PORTS}
    top = {n: 0.0 for n in TOP_NODES}
    for ports in TOP_OF_PORT.values():
        for p, n in ports.items():
            top[n] += side[p]
    figures = [("c_hip_ff", side["HIP"]), ("c_hin_ff", side["HIN"]),
               ("c_hqp_ff", side["HQP"]), ("c_hqn_ff", side["HQN"]),
               ("c_i_top_ff", top["IP"]), ("c_q_top_ff", top["QP"]),
               ("hist_imbalance_ff", max(top.values()) - min(top.values()))]
    return figures, contrib


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m layout.node_balance EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            figures, contrib = balance(fh.readlines())
    except (OSError, CouplingError) as exc:
        print(f"node_balance: error: {exc}", file=sys.stderr)
        return 1
    for name, c in figures:
        print(f"{name} = {c:.4f}")
    print("largest contributions (fF; the own pair's coupling counted twice):")
    for p in PORTS:
        ranked = sorted(contrib[p].items(), key=lambda kv: (-kv[1], kv[0]))[:SHOWN]
        for net, c in ranked:
            print(f"{p}  {net}  {c:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
