"""Capacitors of the core read from the cells' netlist ($SIGNOFF_NETLIST).

The netlist holds apus_core_side either as the drawn block's extraction (flat, capacitance only:
cap_cmim instances on plate nets x{k}_b, x{k}_c and one C line per parasitic capacitance) or as the
schematic (hierarchical: apus_core_cell instances X0..X7 with plates B and C). Both are flattened
here, net names joined with '.' in lower case: the schematic's cells bring their plates out as
ports that the side names x{k}_b, x{k}_c, x{k}_d, as the drawn side's labels do (inside a cell
they would read 'x3.b'), and an extracted plate is 'x3_b'. For every net the reader lists the cap_cmim instances on it (w, l in um) and the sum of every
other capacitance that touches it (C lines and the kit's cparasitic wire loads, to any net): the
plate's total capacitance is the cmim at the corner plus that sum.

The share capacitor C_D of cell k (the architecture, Beyond the specification, Equal shares) is
found by its connections, not by its name, which an extraction need not keep: the one net that is
not a port, carries cap_cmim instances, and

    reaches the port DR through a MOS gated by Lk (the reset switch XRD, on the cell's sampling
    phase), and
    reaches a net X through a MOS gated by L((k+4) mod 8) (XTD, on the cell's transfer phase),
    where X reaches, through a MOS gated by the port EQ (the mode switch XED), the same history
    port that cell k's C_S plate reaches through its own transfer switch.

Anything else (no such net, two of them, a path to another history port) is an error. The MOS are
the kit's sg13_lv_nmos/pmos lines (d g s b model) at any depth of the hierarchy.

The top level (the architecture, Block diagram) connects side P's HIP HIN HQP HQN to IP IN QP QN and
side N's to IN IP QN QP; apus_hist puts one cmim on each of the four nodes.
"""

import re

SIDE_PORTS = ("HIP", "HIN", "HQP", "HQN")
# top-level history node each side's port lands on
TOP_OF_PORT = {
    "P": {"HIP": "IP", "HIN": "IN", "HQP": "QP", "HQN": "QN"},
    "N": {"HIP": "IN", "HIN": "IP", "HQP": "QN", "HQN": "QP"},
}
HIST_PORTS = {"HIP": "IP", "HIN": "IN", "HQP": "QP", "HQN": "QN"}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """The netlist lacks what the model reads, or holds something it cannot read."""


def spice_number(text):
    """'3.2u' -> 3.2e-6, '1.3e-14' -> 1.3e-14, '4.6f' -> 4.6e-15 (SPICE scale suffixes)."""
    m = _NUM.match(text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw or "\t$" in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_subckts(text):
    """{name (lower case): (ports, element lines)} of every .subckt in the text."""
    subs = {}
    cur = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"nested .subckt in {cur[0]}")
            f = line.split()
            if len(f) < 2:
                raise NetlistError("a .subckt line with no name")
            ports = [p.lower() for p in f[2:] if "=" not in p]
            cur = (f[1].lower(), ports, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise NetlistError(".ends with no .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(line)
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return subs


def _params(fields):
    out = {}
    for f in fields:
        if "=" in f:
            k, v = f.split("=", 1)
            out[k.lower()] = v
    return out


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def flatten_caps(subs, name, vss="vss"):
    """Flatten subckt `name`. Returns (cmim, cpar): cmim = {net: [(w_um, l_um), ...]} for every
    cap_cmim terminal that is not the ground net, cpar = {net: F} the other capacitances touching
    each net. Ground is the subckt's port `vss` and everything tied to it."""
    cmim, cpar, _, _ = flatten(subs, name, vss)
    return cmim, cpar


def flatten(subs, name, vss="vss"):
    """flatten_caps' (cmim, cpar) and mos: [(instance, d, g, s)] of every kit MOS, nets flat. A
    fourth item, hier, is True when `name` holds instances of the netlist's own subcircuits."""
    if name not in subs:
        raise NetlistError(f"no .subckt {name} in the netlist")
    cmim, cpar, mos = {}, {}, []
    hier = []

    def add_par(net, c):
        cpar[net] = cpar.get(net, 0.0) + c

    def walk(sub, netmap, prefix, depth):
        if depth > 8:
            raise NetlistError("subcircuits nested too deep")
        ports, lines = subs[sub]

        def net(n):
            n = n.lower()
            return netmap.get(n, prefix + n)

        for line in lines:
            f = line.split()
            kind = f[0][0].lower()
            if kind == "c":
                if len(f) < 4:
                    raise NetlistError(f"garbled capacitor line: {line!r}")
                c = spice_number(f[3].replace("c=", ""))
                for n in (net(f[1]), net(f[2])):
                    add_par(n, c)
            elif kind == "x":
                nodes = [t for t in f[1:] if "=" not in t]
                model = nodes[-1].lower()
                pins = [net(n) for n in nodes[:-1]]
                par = _params(f[1:])
                if model == "cap_cmim":
                    if len(pins) != 2 or "w" not in par or "l" not in par:
                        raise NetlistError(f"garbled cap_cmim line: {line!r}")
                    wl = (round(spice_number(par["w"]) * 1e6, 4), round(spice_number(par["l"]) * 1e6, 4))
                    for n in pins:
                        cmim.setdefault(n, []).append(wl)
                elif model == "cparasitic":
                    if "c" not in par:
                        raise NetlistError(f"cparasitic with no c: {line!r}")
                    c = spice_number(par["c"])
                    for n in pins:
                        add_par(n, c)
                elif model in MOS_MODELS:
                    if len(pins) != 4:
                        raise NetlistError(f"garbled MOS line: {line!r}")
                    mos.append((prefix + f[0].lower(), pins[0], pins[1], pins[2]))
                elif model in subs:
                    cports = subs[model][0]
                    if len(cports) != len(pins):
                        raise NetlistError(f"{f[0]}: {len(pins)} pins for {model}'s {len(cports)}")
                    hier.append(model)
                    walk(model, dict(zip(cports, pins)), prefix + f[0].lower() + ".", depth + 1)
                # other subcircuits (the kit's MOS) carry no capacitor the model reads
    top_ports = subs[name][0]
    walk(name, {p: p for p in top_ports}, "", 0)
    ground = vss.lower()
    cmim.pop(ground, None)
    cpar.pop(ground, None)
    return cmim, cpar, mos, bool(hier)


_PLATE = re.compile(r"^x(\d)[._]([bc])$")


def _through(mos, net, gate):
    """Nets that `net` reaches through one MOS whose gate is `gate`."""
    out = []
    for _, d, g, s in mos:
        if g == gate and net in (d, s):
            out.append(s if d == net else d)
    return out


def share_nets(cmim, mos, ports, s_plates):
    """{k: net} of each cell's share capacitor C_D, found by its connections (the module's text).
    s_plates: {k: net of cell k's C_S plate}; ports: apus_core_side's ports (lower case)."""
    ports = set(ports)
    if not {"dr", "eq"} <= ports:
        raise NetlistError("apus_core_side has no DR and EQ ports: not the equal-share core "
                           "(a side drawn before the share capacitors?)")
    hports = {p.lower() for p in SIDE_PORTS}
    found = {}
    for k in range(8):
        ls, lt = f"l{k}", f"l{(k + 4) % 8}"
        hs = set(_through(mos, s_plates[k], lt)) & hports
        if len(hs) != 1:
            raise NetlistError(f"cell {k}: C_S plate {s_plates[k]} reaches history ports "
                               f"{sorted(hs)} through {lt.upper()}; want one")
        hs = hs.pop()
        cands = sorted({n for n in _through(mos, "dr", ls) if n not in ports and cmim.get(n)})
        good = [n for n in cands
                if any(hs in _through(mos, x, "eq") for x in _through(mos, n, lt) if x not in ports)]
        if len(good) != 1:
            raise NetlistError(f"cell {k}: {len(good)} share capacitors (a cmim net reset to DR on "
                               f"{ls.upper()} and shared through {lt.upper()} and EQ onto {hs.upper()}, "
                               f"C_S's port); candidates reset on {ls.upper()}: {cands}")
        found[k] = good[0]
    if len(set(found.values())) != 8:
        raise NetlistError(f"two cells share one C_D net: {found}")
    return found


def core_caps(text):
    """Read apus_core_side and apus_hist from a netlist's text.

    Returns a dict: kind ("schematic" if apus_core_side is built of the netlist's own cells,
    "extracted" if it is flat), plates {(k, "B"|"S"|"D"): (cmim list, parasitic F)}, nets
    {(k, "B"|"S"|"D"): flat net name, as a deck probes it inside an instance of the side} (C_B's
    and C_S's by their names x{k}_b, x{k}_c, or x{k}.b, x{k}.c inside a cell; C_D's as found by
    its connections), ports {port: (cmim list, parasitic F)} for HIP HIN HQP HQN of one side,
    hist {top node: cmim list}."""
    subs = read_subckts(text)
    cmim, cpar, mos, hier = flatten(subs, "apus_core_side")
    plates, nets = {}, {}
    for n in sorted(set(cmim) | set(cpar)):
        m = _PLATE.match(n)
        if m:
            k, which = int(m.group(1)), m.group(2)
            key = (k, "B" if which == "b" else "S")
            if key in nets:
                raise NetlistError(f"two nets for plate {key}: {nets[key]} and {n}")
            plates[key] = (cmim.get(n, []), cpar.get(n, 0.0))
            nets[key] = n
    want = {(k, c) for k in range(8) for c in ("B", "S")}
    if set(plates) != want:
        raise NetlistError(f"plate nets found: {sorted(plates)}; want cells 0..7, B and S")
    d_nets = share_nets(cmim, mos, subs["apus_core_side"][0], {k: nets[(k, "S")] for k in range(8)})
    for k, n in d_nets.items():
        plates[(k, "D")] = (cmim[n], cpar.get(n, 0.0))
        nets[(k, "D")] = n
    for key, (caps, _) in plates.items():
        if not caps:
            raise NetlistError(f"plate {key} has no cap_cmim")
    ports = {p: (cmim.get(p.lower(), []), cpar.get(p.lower(), 0.0)) for p in SIDE_PORTS}
    hcmim, hpar = flatten_caps(subs, "apus_hist")
    hist = {}
    for p, node in HIST_PORTS.items():
        if not hcmim.get(p.lower()):
            raise NetlistError(f"apus_hist has no cap_cmim on {p}")
        hist[node] = hcmim[p.lower()]
        if hpar.get(p.lower()):
            ports_par = hpar[p.lower()]
            hist[node] = hist[node] + [("par", ports_par)]
    return {"kind": "schematic" if hier else "extracted", "plates": plates, "nets": nets,
            "ports": ports, "hist": hist}


def cmim_sizes(caps):
    """Every distinct (w_um, l_um) of cap_cmim that the plates and history nodes use."""
    sizes = set()
    for caps_, _ in list(caps["plates"].values()) + list(caps["ports"].values()):
        sizes.update(caps_)
    for lst in caps["hist"].values():
        sizes.update(x for x in lst if x[0] != "par")
    return sorted(sizes)


def capacitances(caps, cmim_f):
    """Totals in F: (c_plate {(side, k, cap): F}, c_hist {node: F}). cmim_f: {(w_um, l_um): F} of
    one cap_cmim of each size at the corner. The two sides are one block, so side N's plates equal
    side P's; each history node adds both sides' parasitics on the ports that land on it."""

    def cm(lst):
        total = 0.0
        for x in lst:
            if x[0] == "par":
                total += x[1]
                continue
            if x not in cmim_f:
                raise NetlistError(f"no corner value for cap_cmim {x}")
            total += cmim_f[x]
        return total

    c_plate = {}
    for (k, c), (lst, par) in caps["plates"].items():
        for side in ("P", "N"):
            c_plate[(side, k, c)] = cm(lst) + par
    c_hist = {node: cm(lst) for node, lst in caps["hist"].items()}
    for side in ("P", "N"):
        for port, (lst, par) in caps["ports"].items():
            c_hist[TOP_OF_PORT[side][port]] += cm(lst) + par
    return c_plate, c_hist
