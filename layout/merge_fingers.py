"""Merge the fingers of each extracted MOS switch into one device, as the schematic draws it.

Magic extracts the kit's multi-finger MOS finger by finger: the drawn core side comes out with 272
devices a side where the schematic has 32 (sampling and transfer switches of 12 and 5 fingers). The
fingers of one switch are parallel devices (same gate, bulk, length and model, the same two
diffusion nets), and the kit's MOS subcircuit takes ng with total junction areas and perimeters
("if as is given externally, no adjustment for ng is done", sg13g2_moslv_mod.lib). One device a
switch is the same circuit, at about a sixth of the core's simulation time:

    w = sum of the fingers' w,  ng = sum of their ng,
    ad, as, pd, ps = sums, each finger's drain and source taken in the merged device's orientation
    (a finger drawn the other way round has its ad/as and pd/ps exchanged).

Every other line (capacitors, coupling capacitances, the subcircuit's lines) is copied unchanged.
A MOS line that does not parse, or a finger that differs in length, model or pre_layout from its
group, is an error: nothing is written then.

    python3 -m layout.merge_fingers IN.spice OUT.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(ValueError):
    """An extracted netlist that can't be merged."""


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an X line whose model is a kit MOS, else None."""
    tokens = line.split()
    models = [t for t in tokens if t in MOS_MODELS]
    if not models:
        if any(m in line for m in MOS_MODELS):
            raise MergeError(f"a MOS line that does not parse: {line.strip()}")
        return None
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        raise MergeError(f"a MOS line that does not parse: {line.strip()}")
    params = {}
    for tok in tokens[6:]:
        key, sep, val = tok.partition("=")
        if not sep:
            raise MergeError(f"garbled parameter {tok!r} in: {line.strip()}")
        params[key.lower()] = val
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line.strip()}")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(lines):
    """(the merged netlist's lines, fingers read, devices written), the MOS devices in the order
    of their first finger."""
    groups, order, out = {}, [], []
    fingers = 0
    for line in lines:
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, p = mos
        fingers += 1
        key = (model, g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "l": p["l"], "pre": p.get("pre_layout"), "ng": 0,
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        grp = groups[key]
        if p["l"] != grp["l"] or p.get("pre_layout") != grp["pre"]:
            raise MergeError(f"{name} differs in l or pre_layout from {grp['name']}")
        flipped = d != grp["d"]
        grp["ng"] += int(value(p.get("ng", "1")))
        grp["w"] += value(p["w"])
        for k, kf in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            grp[k] += value(p.get(kf if flipped else k, "0"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            grp = groups[item]
            extra = f" pre_layout={grp['pre']}" if grp["pre"] is not None else ""
            text.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} "
                        f"w={grp['w']:.6g} l={grp['l']} ng={grp['ng']} ad={grp['ad']:.6g} "
                        f"as={grp['as']:.6g} pd={grp['pd']:.6g} ps={grp['ps']:.6g}{extra}")
        else:
            text.append(item)
    return text, fingers, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m layout.merge_fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            lines = fh.readlines()
        text, fingers, devices = merge(lines)
    except (OSError, MergeError) as exc:
        print(f"merge_fingers: error: {exc}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: error: no MOS device in {argv[0]}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as fh:
        fh.write("* merged finger by finger into one device a switch by layout/merge_fingers.py "
                 "(generated; do not edit)\n")
        fh.write("\n".join(text) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
