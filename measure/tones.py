"""The tone plan of the mixer and ideal-phase core benches, and the products of its tones.

The bench applies the wanted at fc + kw bins, the 3rd-harmonic tone at 3 fc + k3 bins and the 5th at
5 fc + k5 bins (a bin is fc/Nw; k3 and k5 signed). A product n1 fw + n3 f3 + n5 f5 lies at

    m fc + b bins,   m = n1 + 3 n3 + 5 n5,   b = n1 kw + n3 k3 + n5 k5,

of order |n1| + |n3| + |n5|. One with m = +/-1 comes down through the mixer's fundamental, as the
wanted does, onto output bin |b| of I and of Q. A plan is clean when no such product of order 2 to
ORDER lands on bin 0, on a residue's bin (|k3|, |k5|) or on the wanted's (kw): otherwise the figures
read the RF amplifier's distortion, not the rejection (the design review, L1). The products that the
eight phases pass through their 7th and 9th harmonics (m = 8j +/- 1) are listed by
products(..., harmonics=...) for a reader, not counted: they come through the tracking pole and the
RF amplifier at 7 and 9 fc.

    python3 -m measure.tones KW K3 K5 [--nw NW]   prints the plan's collisions; exit 1 if any
"""

import argparse
import itertools
import re
import sys

ORDER = 7


class PlanError(ValueError):
    """A tone plan that the mixer bench can't measure."""


def check_plan(kw, k3, k5, nw):
    """The wanted on the highest bin; three different non-zero bins below nw/2."""
    bins = (abs(kw), abs(k3), abs(k5))
    if kw <= 0 or 0 in bins or len(set(bins)) != 3 or max(bins) >= nw // 2:
        raise PlanError(f"bins kw, k3, k5 = {kw}, {k3}, {k5} must be different, non-zero, kw "
                        f"positive, all below nw/2 = {nw // 2}")
    if kw != max(bins):
        raise PlanError(f"the wanted (bin {kw}) must sit on the highest of the three bins, so that "
                        "IIR droop makes HR pessimistic")


def products(kw, k3, k5, order=ORDER, harmonics=(1,)):
    """Every product of order 2..order that comes down through a harmonic m in +/-harmonics:
    a list of (order, (n1, n3, n5), m, b), sorted by order then |b|."""
    out = []
    span = range(-order, order + 1)
    for n in itertools.product(span, repeat=3):
        o = sum(abs(x) for x in n)
        if not 2 <= o <= order:
            continue
        m = n[0] + 3 * n[1] + 5 * n[2]
        if abs(m) not in harmonics:
            continue
        b = n[0] * kw + n[1] * k3 + n[2] * k5
        out.append((o, n, m, b))
    return sorted(out, key=lambda p: (p[0], abs(p[3]), p[1]))


def collisions(kw, k3, k5, order=ORDER):
    """Products through the fundamental on bin 0, a residue's bin or the wanted's."""
    guarded = {0, abs(k3), abs(k5), abs(kw)}
    return [p for p in products(kw, k3, k5, order) if abs(p[3]) in guarded]


def product_bins(kw, k3, k5, nw, order=ORDER):
    """Output bins (0 < bin < nw/2) that carry a product through the fundamental and no tone."""
    signal = {abs(kw), abs(k3), abs(k5)}
    return sorted({abs(p[3]) for p in products(kw, k3, k5, order)
                   if 0 < abs(p[3]) < nw // 2 and abs(p[3]) not in signal})


def describe(product):
    order, (n1, n3, n5), m, b = product
    terms = [f"{c:+d} {name}" for c, name in ((n1, "fw"), (n3, "f3"), (n5, "f5")) if c]
    return f"order {order}: {' '.join(terms)} = {m:+d} fc {b:+d} bins -> bin {abs(b)}"


def bench_plan(deck_text):
    """(kw, k3, k5, nw) from a deck's .param lines (kw= k3= k5= nw=); missing ones fail."""
    found = {}
    for line in deck_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*([-+]?\d+)(?![\w.])", line):
            if key.lower() in ("kw", "k3", "k5", "nw"):
                found[key.lower()] = int(value)
    missing = [k for k in ("kw", "k3", "k5", "nw") if k not in found]
    if missing:
        raise PlanError(f"the deck sets no {', '.join(missing)}")
    return found["kw"], found["k3"], found["k5"], found["nw"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="measure.tones", description=__doc__.splitlines()[0])
    ap.add_argument("kw", type=int)
    ap.add_argument("k3", type=int)
    ap.add_argument("k5", type=int)
    ap.add_argument("--nw", type=int, default=96)
    args = ap.parse_args(argv)
    try:
        check_plan(args.kw, args.k3, args.k5, args.nw)
    except PlanError as exc:
        print(f"tones: error: {exc}", file=sys.stderr)
        return 2
    hits = collisions(args.kw, args.k3, args.k5)
    for p in hits:
        print(f"collision, {describe(p)}")
    print(f"collisions = {len(hits)}")
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main())
